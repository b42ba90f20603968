Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in
hand. They worked concrete cases through it by hand. Each finding below is fixed in the plan and
carried by a bench or a run.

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
     - The hybrid is DC-isolated. Its VGA ports have their own blocking capacitors, H4 returns to VSS
       through its termination, and H3 is blocked at the buffer's input, which returns it to VSS
       through the buffer's 80 ohm input termination. Each VGA output has its own load to VDD.
     - ``benches/op_states.sp`` prints each selected VGA transistor's VCE, the buffer base voltage and
       current and the termination's DC current in all 32 states.
   * - R2
     - With open-collector drive the Q port sees the H4 resistor and the I port does not, which
       leaves 1 to 2.3 dB of imbalance and sends both searches to a rail.
     - serious
     - Each VGA output is loaded by a coil and an rppd to VDD that present about 50 ohm, so the hybrid
       sees equal ports. Degeneration keeps gm·RE at 0.5 or less.
     - The trim bench prints the I-only to Q-only ratio and quadrature at mid word, the reach at
       words 0 and 31, and the word that the search returns at every corner and mismatch sample.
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
     - ``scripts/phase_table.py`` prints the quantisation RMS of the table against the law, and the
       trim bench prints it against the law it fits at every corner (row ``trim_quantisation``).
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
     - The CI log records each bench's CPU time. ``make sar-timing`` runs 3 ns of the tone deck in
       state 0 with and without the search's 332 cells on transistors. At typ_1p20V_27C (commit
       792c1bc) the analysis took 41.8 s without them and 215.9 s with them.
   * - R7
     - After a long standby, cut bias nodes and DAC gate lines recharge from a rail and the thermal
       tail adds more, so wake-up has no margin.
     - serious
     - Output devices are cut at their bases while references and gate lines keep a trickle of about
       5 %. The buffer is degenerated.
     - The wake bench at every corner in the search's states 0 and 8, state 20 (third quadrant,
       45 deg) and every state with a path at code 3 or less, against a run of the same state held
       active from its operating point, printing the reference and gate-line voltages. ``make
       wake-selft`` runs state 16, the furthest off, with and without self-heating in all 48 HBTs:
       8.28 and 8.44 deg off 20 ns after STBY at slow_1p08V_m40C (commit 594faf0), so the thermal tail
       does not set the wake time.
   * - R7a
     - After standby, switched slices kick both DAC gate lines 42 to 83 mV high for 1 us, so gain
       reads 1.4 to 2.2 dB high at 20 ns.
     - serious
     - 1 um lines, stronger diodes.
     - ``wake`` against a settled run.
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
     - The logic bench runs with no tone, with STBY during the second search, with ±2.5 dB of
       imbalance, with a comparator offset of each sign and with BAL_WR during and after a search,
       and prints ``bench_failures`` (row ``logic_bench``).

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
     - ``scripts/decision_bench.py`` at every corner: the four decisions at words 0 and 31 in both
       orders against the model's (row ``decision_agreement``). In the CI run of commit 1edc882 it
       found this very case, a sample switch that falls short at 1.08 V and -40 C (open).
   * - S2
     - Waking into a state whose code is the smallest nonzero one, the base line is fed by a small
       DAC current and recharges in about 13 ns.
     - serious
     - The bases of both pairs now stay on the base line and the pairs are switched at their
       emitters (see the changes below), and a code-0 path holds its line from ibf. A sixth of the
       regulator stays on in standby, and a standby current feeds the reference.
     - The wake bench runs every state with a path at code 3 or less, printing each base line; all
       wake within 18.1 ns at every corner (clean-clone CI run of commit bd4ab1e).
   * - S3
     - A comparator offset of 4 mV moves the two searches 9 codes apart, so TRIM_OK rejects a good
       part, and the trim bench ignores TRIM_OK.
     - moderate
     - Total offset and hold error are budgeted at 3 mV over corners and mismatch, and the trim bench
       fails whenever the search returns TRIM_OK = 0.
     - The decision bench prints offset and hold error together at every corner and mismatch sample
       (rows ``decision_error`` and ``decision_error_mismatch``), and the trim bench fails whenever
       the search returns TRIM_OK = 0. On the model with the typical parameters, ``make
       record-offset`` ends the two searches 6 codes apart at ±10 mV of offset, with TRIM_OK high.

Changes to the plan since the reviews
-------------------------------------

- **VGA pair selection.** The plan turns the unselected pair off by pulling its bases down. In the
  first cut a sign change at code 2 did not settle within 10 ns, and after every state in which a
  VGA went to code 0 the tone testbench still saw the phase drift 10 to 15 deg at the end of its 5 ns
  dwell. Both bases of both pairs now stay on the base line, and each output transistor's emitter
  returns to VSS through its own NMOS switch. The decoder gives each VGA an enable that is low at
  code 0, and standby opens every switch, so the bases keep their bias through standby. The change
  had its own review, below.
- **Decoder ports.** The decoder has two more outputs, en_i and en_q (code nonzero).
- **VGA helper bias.** The VGA does not use the bias cell's ibf outputs, because an npn follower on
  the base line does not fit at 1.08 V. The base line is regulated by a PMOS driver instead.

Review of the VGA change
------------------------

A reviewer outside the design read the specification, the plan and the change, and worked cases by
hand. No circuit was simulated for the review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - At code 0 the DAC feeds no current, so the base line loses its set point and drains (44 mV in
       5 ns, 176 mV in 1 us). Leaving a long hold at state 0, 8, 16 or 24 needs 0.46 pC back at
       about 50 uA, 8 to 10 ns of slew.
     - serious
     - While its enable is low the VGA steers a hold current of 42 uA, made from the bias cell's ibf
       output, into its reference, so the line stays at its code-2 level. (Holding the DAC at a
       nonzero code as well was tried and left the line too high, which the tone testbench showed as a
       5 deg drift after states 8 and 16.)
     - ``benches/blocks/vga_code.sp`` times 0 to 2 and 0 to 15. The tone testbench steps through
       states 8, 16 and 24.
   * - V2
     - The line driver carries only base current, so the line loop's pole sits at 5 to 24 MHz on
       2.6 pF, and settling to 0.5 dB would take 39 to 195 ns after a disturbance.
     - serious
     - A standing current in the line driver that does not depend on base current.
     - Loop step of the line at codes 3 and 15, and the wake testbench in the code-1 states at every
       corner.
   * - V3
     - The 5 % trickle leaves the line 73 to 105 mV low in standby, which takes 4 to 5.7 ns to restore
       at a code-3 current.
     - moderate
     - In standby, cut the reference to a 1/20 slice so its current density and the line stay put.
     - Wake testbench in the code-1 states, printing the line as STBY falls, 20 ns later and settled.
   * - V4
     - The reference npn's collector sits near 0.3 V, so its VCE is under the model's 0.4 V floor
       except at 1.08 V and -40 C.
     - moderate
     - Level-shift the sense so the collector stays at 0.5 V or more at ff and 85 C.
     - DC sweep at every corner printing the reference VCE.
   * - V5
     - The switch's Ron x C (about 1.1 ps) moves the VGA phase 0.7 deg (typ) to 1.6 deg (ss, 85 C)
       between codes 15 and 3.
     - minor
     - Keep the switch at 0.3 of the degeneration or less, and carry the line in the phase budget.
     - Gain law at every corner (``gainlaw`` testbench, ``table_quantisation`` row).
   * - V6
     - A reference switch of the same width as an output switch biases the mirror by -2 to -7 %.
     - minor
     - Scale the reference switch by the mirror ratio.
     - DC ratio of output to DAC current at codes 3 and 15.
   * - V7
     - The off devices idle at pA to nA, where the npn13G2 self-heating can stall convergence in the
       cold.
     - minor
     - A keep-alive of about 1 uA on each emitter node.
     - Operating point in standby at -40 C.

The reviewer found these sound: the off pair's junction voltages, RF leakage through the off pair at
28 GHz (-44 dB of full scale or better), the switch resistance over corners against gm·RE, settling
after a sign change with the enable high (about 1 ns), glitches when sign and enable change
together, standby current (0.78 mA or less at 85 C), headroom at 1.08 V and -40 C, and the thermal
tail.

Review of the first circuit
---------------------------

The netlists, testbenches, CI outputs and wake waveform of the first circuit were read as a designer
would. Figures in the failing cases come from that circuit's clean CI run. The runs named in the
last column are those of ``signoff/vecmod.toml`` unless a make target is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Untrimmed worst state of 13.2 dB at fast_1p32V_m40C and -3.3 dB at slow_1p08V_85C. Every
       stage is gm-limited at a current that does not follow temperature, and the VGA's degeneration
       is mostly the HBT's own emitter resistance and the switch, which follow process.
     - serious
     - The DAC unit currents, the VGA hold currents and the buffer reference now follow absolute
       temperature over an rppd resistance (two delta-VBE stages fed from IREF). The VGA's split
       output devices have rsil emitter resistors, RF-bypassed to VSS, and the balun's emitter
       resistors are rppd with rsil loads, so its gain rises at the slow corner and hot. The untrimmed
       worst state is now 5.93, 1.25, 0.37 and 10.01 dB at the four locked corners (CI run of commit
       8cabf54). Open: 9.6 dB of spread against the aim of 6 dB (``gain_spread`` in
       ``signoff/pending``).
     - ``trim`` prints ``gain_worst_untrimmed_db`` at every corner (stretch row
       ``gain_worst_untrimmed``), and ``make crossed`` at the crossed corners.
   * - C2
     - Mismatch samples 5 and 6 need -2.1 dB of balance, and the word reaches -1.1 dB of gain.
     - serious
     - The balance DAC spans about -4 to +3.7 dB of Q unit current in two segments, monotonic at
       every corner, and moves the gain by -2.78/+2.17 dB at typical on the drawn VGA. With the
       split VGA and balun devices the eight samples need at most 0.94 dB, and the least reach over
       need is 2.76 (CI run of commit 8cabf54).
     - ``balance_reach`` at every corner and ``balance_reach_mismatch`` on eight samples, each
       against its own imbalance.
   * - C3
     - Sample 4 has 6.9 deg of untrimmed phase error with only 0.64 dB of I/Q imbalance, from the
       sign pairs and the balun (Q-/Q+ at 3.1 dB), because bipolar mirrors are not degenerated and the
       DAC units are 0.18 um2.
     - serious
     - The balun's devices are split into two degenerated Nx=2 instances each (0.16 dB and 1.1 deg
       sigma of imbalance over eight samples, was 1.26 dB). Each VGA output transistor is six Nx=1
       devices on their own 77 ohm rsil, with a reference of the same unit device, which gives
       0.26 dB RMS between the signs at code 15 and 0.37 dB at code 2 (``vga_match``, eight
       samples). The DAC has fifteen 8/1 um units, one a LSB, and a reference of four units.
     - ``trim`` prints the bisected figures on every sample (stretch rows ``*_bisect_mismatch``).
   * - C4
     - Wake of 21.3 ns at typical: the buffer's base network, with 3.6 pF on it, sits at VSS in
       standby and recharges from 100 uA.
     - serious
     - The buffer is cut at its emitters and its base network stays biased through standby. The
       hybrid's output block is folded into the buffer's input network. The balun's common-emitter
       half is cut at its emitters too.
     - ``wake`` at every corner, against a run of the same state held active from its operating
       point.
   * - C5
     - The least mu lies at 0.1 GHz, only two sweep points fall in band, and the VGA base-line loop
       was shown at two corners.
     - serious
     - ngspice's S-parameter analysis on 250 points a decade (0.46 GHz or finer up to 50 GHz),
       with the in-band least mu printed. The loop of each VGA is broken at its driver's drain by a
       two-injection probe at every code the decoder uses and at balance words 0 and 31. On the drawn
       VGA the driver's diode and sense NMOS have four fingers each, because the drawn drive node
       took the margin under 45 deg at fast_1p32V_m40C.
     - ``stability`` and ``loop`` (row ``loop_stability``) at every corner.
   * - C6
     - A 1 Tohm shunt on every node stands in for keep-alives on the switched emitters.
     - moderate
     - Every switched emitter (buffer, balun, VGA) has a keep-alive. Without the shunt the states
       and stability testbenches converge at slow_1p08V_m40C on the drawn cells. The other
       testbenches have not run without it, so it stays (``shunt_removal`` in
       ``signoff/pending``).
     - ``states`` and ``stability`` at slow_1p08V_m40C without the shunt, run once outside CI.
   * - C7
     - The compression testbench ramps the input at 3.2 dB/ns, faster than bias and self-heating
       follow.
     - moderate
     - The input steps by 1 dB and dwells 2 ns a level. The output's drift over the last two
       0.6 ns windows of each level is printed up to the compressed level.
     - ``compression`` (``settle_drift_state*_db``).
   * - C8
     - The tone testbench never makes the 31 to 0 step.
     - moderate
     - The word steps 0 to 16 in one transient and 16 to 31 and back to 0 in a second, run side by
       side.
     - ``tone`` (``steps_made`` = 32, ``step_31_to_0_deg``). On the first drawn cells the same testbench
       counted 31 steps in order, because a code change took 8 to 10 ns to settle through the VGA's
       base-line regulator. The hold handoff and the loop were mended (``doc/failures.rst``).
   * - C9
     - The README's table mixes two runs and leaves out the mismatch samples.
     - moderate
     - The README's figures come from one named run and list the samples.
     - README.

Review of the architecture changes
----------------------------------

The changes made for the review above (the bias cell's currents that follow absolute temperature,
the wider balance DAC, the buffer and balun cut at their emitters, the hybrid's output block moved
into the buffer, the split and degenerated balun devices) were read by a reviewer outside the design
with the specification, the plan and the new netlists in hand. The reviewer simulated the changed
cells and the macro at the four locked corners, and the figures below come from those runs. S11,
the stability sweep, the macro's wake at fast_1p32V_m40C and the mismatch samples were not part of
this review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The balance word moves the Q-only to I-only gain ratio by -2.24/+1.60 dB at typ_1p20V_27C and
       by no more than -2.28/+1.86 dB at any corner, although the Q current spans -4.1/+3.7 dB. The
       28 GHz gain moves only 0.45 to 0.55 dB per dB of current.
     - serious
     - Open. Let the word pull the I unit current down as it pushes Q up, or widen the current span
       to about +/-5.5 dB once headroom at slow_1p08V_m40C allows it.
     - ``balance_reach_mismatch`` (listed in ``signoff/pending``).
   * - A2
     - The I-only state at full code spans 12.5 dB over the corners (10.97 dB at fast_1p32V_m40C,
       -1.51 dB at slow_1p08V_85C). At typical, hbt wcs alone costs 3.2 dB and temperature 2.6 dB,
       1.8 dB of which is the balun on its flat current.
     - serious
     - Open. Bias the balun from the temperature-following line with its input match checked, and
       add current or gain that follows the HBT corner rather than the rppd sheet.
     - ``trim`` (``gain_worst_untrimmed``) at every corner and ``make crossed``.
   * - A3
     - The buffer's collector current over its reference is 35.8 at slow_1p08V_m40C and 55.8 at
       ff, 1.32 V and 85 C, because the reference drops about 80 mV on rsil and the output emitters
       about 7 mV.
     - moderate
     - Open. Give the output devices the reference's emitter drop, or feed the reference without
       the rsil drop.
     - Buffer current over its reference at every corner, within 10 %.
   * - A4
     - Standby current at 85 C is run only at the locked corners, and ff at 1.32 V and 85 C is
       estimated at about 1.04 mA from the measured temperature step.
     - moderate
     - Open. Recover about 60 uA (the dump diodes and the buffer line in standby) and run the
       standby testbench at that crossing.
     - ``make crossed`` with a standby run at ff, 1.32 V and 85 C.
   * - A5
     - The balun's standby hold is 58 mV high at fast_1p32V_m40C, so at wake the common-emitter
       current overshoots to 1.63 times its final value and the in- path starts about 4 dB hot.
     - minor
     - Open. Let the hold drop track the reference's rsil drop.
     - ``balun_hold`` at every corner, and ``wake`` at fast_1p32V_m40C.
   * - A6
     - At slow_1p08V_m40C and reltol 1e-4 the macro's operating point fails in standby and in some
       states, with trouble at the first delta-VBE diode.
     - minor
     - Every macro testbench sets the core's diode nodes to their usual levels, and every simulation
       runs at reltol 1e-3. A start-up leak in the cell is still open.
     - ``states``, ``match`` and ``trim`` at slow_1p08V_m40C.

The reviewer found these sound: the delta-VBE stages have a single operating point and no loop, the
balance law is monotonic with the step from word 15 to 16 at +0.13 dB of gain, the balun and buffer
wake well within 20 ns at three corners, the balun's mismatch figure agrees with its reference's
base error, and the buffer blocks DC correctly now that the hybrid's output capacitor is gone.
