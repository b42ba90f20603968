Crossed corners
===============

The locked corners move process, supply, temperature and the passives and bipolars together. The
specification's ranges also allow them to cross, so every block's shortest testbench was run once at
the crossings below with ``make crossed CROSSED_JOBS=1 CROSSED_BENCHES="balun_ac vga_gainlaw
dac4_headroom hybrid_ac buffer_ac bias_dc detector_slope comparator_decide"`` on commit ad6b8e1
(2026-12-21), on the schematic. The macro's states, match, standby and trim testbenches at the
crossings were not run in that session, and neither were the block testbenches at ffwcs_1p32V_85C and
fast_1p32V_85C, because the run was stopped to leave the machine to a whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 8 10 40

   * - Crossing
     - MOS
     - Supply
     - Temp
     - res, cap, hbt
     - Block testbenches run
   * - slow_1p32V_m40C
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - all eight
   * - fast_1p08V_85C
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - all eight
   * - ssbcs_1p08V_85C
     - ss
     - 1.08 V
     - 85 C
     - bcs
     - all eight
   * - ssbcs_1p08V_m40C
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - all eight
   * - ffwcs_1p08V_m40C
     - ff
     - 1.08 V
     - -40 C
     - wcs
     - all but the detector's, which was stopped
   * - ffwcs_1p32V_85C, fast_1p32V_85C
     - ff
     - 1.32 V
     - 85 C
     - wcs, bcs
     - none

What failed:

- **The comparator decided wrongly with ss MOS and bcs passives.** ``comparator_decide`` counted 3
  decision errors at ssbcs_1p08V_85C and at ssbcs_1p08V_m40C, and none at the other crossings or the
  locked corners. Its latch loaded the decision nodes by an amount that depended on the decision it
  held. After the mend (``doc/failures.rst``) the same testbench counts no error at the four locked
  corners and at all seven crossings, with the input common mode up to 0.6 V. At 0.7 V (ssbcs_1p08V_m40C)
  and 0.8 V (ssbcs_1p08V_85C) it still decides wrongly at 1 mV, which the testbench does not cover.

Runs after that session:

- The macro's ``standby`` testbench at ffwcs_1p32V_85C and fast_1p32V_85C read 0.921 and 0.918 mA
  on the schematic before the VGA and DAC redesign. The redesign's standby current was then mended
  at the locked corners (0.937 mA at fast_1p32V_m40C and 85 C), and the crossings were not rerun.
- The balun's standby hold step (``balun_hold``) spans -28.4 to +17.2 mV over the seven crossings
  after its hold resistor moved to rsil (-56 to +43 mV before), from operating-point decks outside
  ``make crossed``.
- The block figures below were taken on the first circuit's VGA and DAC. The redrawn VGA and DAC,
  the balun's new resistors and the macro testbenches have not run at the crossings, which stays in
  ``signoff/pending`` (``crossed_corners``).

What held at every crossing that ran:

- The balun keeps S11 at -16.1 dB or better active and -17.8 dB or better in standby, and its
  outputs within 0.19 dB and 1.4 deg of opposite.
- The DAC keeps 0.29 V or more of slice headroom, with a current-ratio error of 0.08 % or less.
- The VGA's gain at code 15 ranges from -2.6 to +0.6 dB over the two signs, with the phase spread
  over codes at 6.2 deg or less.
- The buffer gives 9.2 to 11.4 dB with its input at -12.4 dB or better.
- The hybrid's I and Q outputs stay within 0.03 dB and 3.2 deg of quadrature. Its I port's return
  loss is -8.6 dB at the crossings with wcs capacitors, as at the locked slow corners.
