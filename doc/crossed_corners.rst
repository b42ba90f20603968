Crossed corners
===============

The locked corners move process, supply, temperature and the passives and bipolars together. The
specification's ranges also allow them to cross, so every block's shortest testbench and the macro's
``states`` testbench were run once at the seven crossings below with ``make crossed`` on commit
0fe4fe2 (2026-12-21), with the drawn ``vga`` and ``dac4`` from their extracted netlists and every
other cell from its schematic. The bias cell was redrawn after that run with its netlist unchanged.
The macro's ``standby`` testbench ran at the two hot crossings with fast MOS. The macro's ``match``
and ``trim`` testbenches were not run at the crossings. The VGA's base-line loop was mended after
this run (commit 7d53ba1: wider line driver, faster hold handoff, new wiring gaps), and the
crossings have not been rerun with it.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 8 10 40

   * - Crossing
     - MOS
     - Supply
     - Temp
     - res, cap, hbt
     - Testbenches run
   * - slow_1p32V_m40C
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - eight block, states
   * - fast_1p08V_85C
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - eight block, states
   * - ssbcs_1p08V_85C
     - ss
     - 1.08 V
     - 85 C
     - bcs
     - eight block, states
   * - ssbcs_1p08V_m40C
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - eight block, states
   * - ffwcs_1p08V_m40C
     - ff
     - 1.08 V
     - -40 C
     - wcs
     - eight block, states
   * - ffwcs_1p32V_85C
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - eight block, states, standby
   * - fast_1p32V_85C
     - ff
     - 1.32 V
     - 85 C
     - bcs
     - eight block, states, standby

The block testbenches are ``balun_ac``, ``vga_gainlaw``, ``dac4_steps``, ``hybrid_ac``,
``buffer_ac``, ``bias_dc``, ``detector_slope`` and ``comparator_decide``. ``dac4_steps`` stands in
for ``dac4_headroom``, which probes the schematic's device names and cannot run on the extracted
DAC, so the slice headroom was not read at the crossings.

Results
-------

Nothing failed at the crossings on this run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Range over the seven crossings
     - Worst crossing
   * - states_in_order (macro)
     - 32 at every crossing
     -
   * - Untrimmed worst-state gain (macro, dB)
     - 2.32 to 8.92
     - ffwcs_1p08V_m40C
   * - Untrimmed RMS phase error (macro, deg)
     - 3.33 to 3.91
     - fast_1p32V_85C
   * - Balun S11 active, standby (dB)
     - -17.9 to -22.3, -18.9 to -31.2
     - ssbcs_1p08V_85C
   * - Balun output imbalance
     - 0.27 dB, 1.05 deg or less
     - fast_1p32V_85C, ffwcs_1p32V_85C
   * - VGA gain at code 15, both signs (dB)
     - -1.33 to +2.45
     - ffwcs_1p32V_85C
   * - VGA phase spread over codes (deg)
     - 5.73 or less
     - ssbcs_1p08V_m40C
   * - Hybrid imbalance, quadrature
     - 0.03 dB, -86.8 to -91.7 deg
     -
   * - Buffer gain, S11 (dB)
     - 8.8 to 11.6, -12.4 or better
     - ffwcs_1p32V_85C (gain), ssbcs_1p08V_m40C (S11)
   * - Comparator decision errors
     - 0 at every crossing
     -
   * - Standby current at 85 C (macro, mA)
     - 0.937 and 0.976, at the two crossings run
     - ffwcs_1p32V_85C

The standby current at ffwcs_1p32V_85C leaves 24 uA to the 1 mA limit, less than at any locked
corner. The hybrid's I port reads -8.6 dB of return loss at the crossings with wcs capacitors, as at the
locked slow corners, because its capacitors move with the cap corner and its coils do not.

Earlier runs
------------

- On the first circuit (commit ad6b8e1) the comparator made 3 wrong decisions with ss MOS and bcs
  passives (ssbcs_1p08V_85C and ssbcs_1p08V_m40C). Its latch loaded the decision nodes by an amount
  that depended on the decision it held. It was mended (``doc/failures.rst``), and ``comparator_decide``
  has counted no error at the locked corners and the crossings since. The case is kept in
  ``make crossed`` outside CI, because a row at a crossing would run every row of the macro there,
  and it is listed in ``signoff/pending``. With an input common mode of
  0.7 V (ssbcs_1p08V_m40C) or 0.8 V (ssbcs_1p08V_85C) it still decides wrongly at 1 mV, which the
  testbench does not cover.
- The balun's standby hold step (``balun_hold``) spans -28.4 to +17.2 mV over the seven crossings
  with its hold resistor in rsil, from operating-point decks outside ``make crossed``.
