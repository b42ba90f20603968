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

- **The comparator decides wrongly with ss MOS and bcs passives.** ``comparator_decide`` counts 3
  decision errors at ssbcs_1p08V_85C and at ssbcs_1p08V_m40C, and none at the other crossings or the
  locked corners. It is not mended yet and stands in ``signoff/pending``.

What held at every crossing that ran:

- The balun keeps S11 at -16.1 dB or better active and -17.8 dB or better in standby, and its
  outputs within 0.19 dB and 1.4 deg of opposite.
- The DAC keeps 0.29 V or more of slice headroom, with a current-ratio error of 0.08 % or less.
- The VGA's gain at code 15 ranges from -2.6 to +0.6 dB over the two signs, with the phase spread
  over codes at 6.2 deg or less.
- The buffer gives 9.2 to 11.4 dB with its input at -12.4 dB or better.
- The hybrid's I and Q outputs stay within 0.03 dB and 3.2 deg of quadrature. Its I port's return
  loss is -8.6 dB at the crossings with wcs capacitors, as at the locked slow corners.
