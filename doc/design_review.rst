Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in
hand. They worked concrete cases through it by hand. Each finding below is fixed in the plan and
carried by a bench or a run. Runs marked *to come* belong to parts that are not built yet and stand
in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Branch-line coils tie the VGA collectors, the buffer base and the H4 termination together in
       DC near 80 mV, so the VGAs saturate and the buffer is off.
     - serious
     - The hybrid is DC-isolated. Its ports have their own blocking capacitors and H4 returns to VSS
       through its termination. Each VGA output has its own load to VDD.
     - ``benches/op_states.sp`` prints each selected VGA transistor's VCE, the buffer base voltage and
       current and the termination's DC current in all 32 states.
   * - R2
     - With open-collector drive the Q port sees the H4 resistor and the I port does not, which
       leaves 1 to 2.3 dB of imbalance and sends both searches to a rail.
     - serious
     - Each VGA output is loaded by a coil and an rppd to VDD that present about 50 ohm, so the hybrid
       sees equal ports. Degeneration keeps gm·RE at 0.5 or less.
     - The trim bench prints the I-only to Q-only ratio and quadrature at mid word and the reach at
       words 0 and 31. The search codes at fast_1p32V_m40C are *to come* with the trim logic.
   * - R3
     - State 1 after state 0 lags by 11.25 deg, so a count of leads would be 0 of 32.
     - serious
     - State k lags state 0 by k x 11.25 deg, and a step counts when the lag grows by more than 0 and
       at most 22.5 deg.
     - ``tests/test_phase.py`` counts 32 on a lagging ladder and 0 on a leading one. The states and
       tone benches print the signed steps from 0 to 1 and from 31 to 0.
   * - R4
     - With gm·RE = 1 the lowest gain levels bracket the state next to each axis and quantisation
       alone gives 1.1 to 1.6 deg RMS.
     - moderate
     - gm·RE of 0.5 or less, and the decoder table is picked from the simulated gain law.
     - ``scripts/phase_table.py`` prints the quantisation RMS of the table against the law. The
       model's print at every corner is *to come*.
   * - R5
     - At 0.75 mA per signal transistor in the 45 deg state the VGA cannot give its gain and output
       compression falls to -12 to -16 dBm.
     - moderate
     - 1.5 mA per output transistor at full code, and the buffer carries the gain.
     - The VGA gain-law bench prints gain and collector current per code. The compression bench runs
       states 0 and 4.
   * - R6
     - The tone deck with every logic cell as transistors would take 19 to 37 CPU-minutes.
     - serious
     - Decks load only the decoder's cells, the SAR runs against the model, and the balance word is
       driven from the testbench.
     - The CI log records each bench's CPU time. The timing with and without the SAR cells is *to
       come* with the SAR.
   * - R7
     - After a long standby, cut bias nodes and DAC gate lines recharge from a rail and the thermal
       tail adds more, so wake-up has no margin.
     - serious
     - Output devices are cut at their bases while references and gate lines keep a trickle of about
       5 %. The buffer is degenerated.
     - The wake bench at every corner in states 20 (third quadrant, 45 deg), 1, 17, 7 and 9, printing
       the reference and gate-line voltages. The diagnostic rerun with selft = 0 is *to come*.
   * - R8
     - At 1 mA per emitter stripe the PMOS slices of the Q DAC leave saturation at slow_1p08V_m40C
       with the balance word at 31.
     - moderate
     - Output devices at about 0.3 mA per stripe, and every slice keeps |VDS| - VDSAT of 50 mV or more.
     - ``benches/blocks/dac4_headroom.sp`` prints each slice's margin and the current ratios.
   * - R9
     - With no tone, or STBY raised during a search, both searches end on a rail and the mean looks
       valid.
     - moderate
     - TRIM_OK is cleared on a rail, on codes more than 8 apart, or on a STBY abort.
     - *To come* with the trim logic: the logic bench runs with no tone, with STBY during the second
       search and with ±2.5 dB of imbalance.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - No bench runs the detector, hold and comparator together on transistors, so a swapped
       comparator input or a sample switch that fails at 1.08 V and -40 C passes every row.
     - serious
     - A transistor transient holds one amplitude and strobes against the other, at words 0 and 31
       and in both orders, and its decisions must match the model's.
     - *To come* with the model and the SAR (listed in ``signoff/pending``).
   * - S2
     - Waking into a state whose code is the smallest nonzero one, the base line is fed by a small
       DAC current and recharges in about 13 ns.
     - serious
     - The cut bases are held from a source that does not depend on the code.
     - The wake bench includes states 1 and 17 (smallest Q code, both signs) and 7 and 9 (smallest
       I code, both signs).
   * - S3
     - A comparator offset of 4 mV moves the two searches 9 codes apart, so TRIM_OK rejects a good
       part, and the trim bench ignores TRIM_OK.
     - moderate
     - Total offset and hold error are budgeted at 3 mV over corners and mismatch, and the trim bench
       fails whenever the search returns TRIM_OK = 0.
     - *To come* with the SAR and the model (listed in ``signoff/pending``).
