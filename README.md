# vecmod

vecmod is a 28 GHz 5-bit phase-shifter hard macro on IHP SG13G2 for one element of a TDD
phased-array radio. It is a power-domain vector modulator: an active balun splits the input, two
sign-selectable weighting VGAs set the I and Q vectors with 4-bit current DACs, and a lumped
branch-line hybrid adds them passively. An output buffer drives 50 ohm. A bias cell with standby
and an I/Q balance DAC, a detector with a sample capacitor and a latched comparator support a
one-time production trim of the Q path against the I path.

State k lags state 0 by k x 11.25 deg. The macro runs from 1.08 V to 1.32 V and from -40 C to 85 C,
and sleeps between TDD slots with only the balun's common-base stage and the bias master on. In
standby the VGAs, the balun's common-emitter half and the buffer are cut at their emitters while
their base networks stay biased, so the macro wakes well inside its 20 ns (see the results).

The DAC unit currents, the VGA hold currents and the buffer's reference follow absolute temperature
over an rppd resistance, from two delta-VBE stages fed by IREF, so the gm-limited stages keep their
gain over temperature. The balun's reference currents stay flat, because its common-base current
sets the input match and the standby current, and its rppd emitter resistors against rsil loads let
its gain rise at the slow corner and hot. The balance word scales the Q unit current from about
-4 dB to +3.7 dB.

Each VGA output transistor is six Nx=1 devices, each on its own rsil emitter resistor bypassed to
VSS, and each DAC has fifteen 8/1 um units (one a LSB) mirrored from a four-unit reference. These
two cells are drawn by short KLayout scripts (`layout/vga.py`, `layout/dac4.py`): the DAC's units
common-centroid with dummies, the VGA's sign pairs as images about the output axis. Every macro
testbench simulates their extracted netlists.

| Drawn cell | Area | Own row (configuration) |
|---|---|---|
| `dac4` | 2331 um2 | worst step error over the 16 codes, 30 samples (`signoff/dac4.toml`) |
| `vga` | 116720 um2 | gain at code 15 at 28 GHz between its neighbours (`signoff/vga.toml`) |

![dac4 layout](doc/dac4_layout.png) ![vga layout](doc/vga_layout.png)

```
            choke                   +--------+ load  +---------+      +--------+
 RFIN --+----||----+--> in+ ------->| vga I  |--+-||->| H1   H3 |--||->| buffer |--+--> RFOUT
        |          |                +--------+  |    |  hybrid |      +--------+  |
        +-->[balun]+--> in- ------->| vga Q  |--+-||->| H2   H4 |-> 50 ohm        +--> detector --> comparator
                                    +--------+ load  +---------+                                       |
                                      ^    ^                                                           |
                                   dac4   dac4 <-- bias cell <-- IREF, STBY, BAL                        |
                                      ^    ^                                                           |
                                   logic: phase decoder (balance register and trim SAR to come) <------+
```

## Results

The figures come from the schematic (every leaf cell as netlisted from xschem, no cell drawn yet),
from one `bash .ci/run` of commit ad6b8e1 in a clean clone on 2026-12-21. Its `signoff run
signoff/vecmod.toml` ended in `SIGNOFF FAIL` only because the operating point of one state failed
at slow_1p08V_m40C twice: in the stability testbench, which then gave no value there, and in the
planted fault's copy, whose row then read as an error rather than a failure. Both items are now on
the list in `signoff/pending` with every other item that failed. A dash is a row that the run does
not measure at that corner.

| Row | Limit | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_m40C | Status |
|---|---|---|---|---|---|---|
| states_in_order | 32 or more | 32 | 32 | 32 | 32 | met |
| tone_in_order (31 to 0 made) | 32 or more | 32 | – | – | – | met (typical only) |
| s11_active (dB) | -8 or less | -20.8 | -20.6 | -15.5 | -17.5 | met |
| s11_standby (dB) | -8 or less | -24.1 | -23.1 | -15.3 | -20.1 | met |
| wake (ns) | 20 or less | 9.3 | 11.9 | 12.2 | 7.5 | met |
| standby_current at 85 C (mA) | 1 or less | 0.83 | 0.73 | 0.73 | 0.92 | met |
| active_power (mW) | 24 or less | 13.2 | – | – | – | met (typical only) |
| stability, least mu | 1 or more | 1.0009 | no value | 1.0010 | 1.0007 | open (operating point failed at slow_1p08V_m40C) |
| loop_stability (deg) | 45 or more | no margin | no margin | no margin | 50.1 | missed, open |
| op1db (dBm), stretch | -8 or more | -12.4 | – | – | – | missed (stretch), open |
| gain_worst_untrimmed (dB), reported | none | 4.10 | -0.66 | -2.83 | 10.53 | reported |
| phase_rms_untrimmed (deg), reported | none | 1.89 | 2.06 | 2.35 | 3.08 | reported |
| phase_rms_bisect (deg), reported | none | 1.89 | 1.77 | 2.12 | 2.56 | reported |
| gain_worst_bisect (dB), reported | none | 4.10 | -0.73 | -2.89 | 10.47 | reported |
| phase_rms, gain_rms, gain_worst, model_agreement | see the specification | – | – | – | – | open, need the model and its search |
| logic and flow rows | see the specification | – | – | – | – | open, need the trim logic |

"No margin" is a loop whose gain at 1 Hz has the wrong sign: with the balance word at 31 and the Q
code at 15 the Q VGA's base-line loop turns to positive feedback, because the first circuit's VGA and
DAC were not sized for the 1.58 times Q unit current of the wider balance DAC. At every other code and
word the least margin is 63.5 deg at typical.

The project adds rows of its own from the design reviews:

| Row | Limit | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_m40C | Status |
|---|---|---|---|---|---|---|
| balance_reach | 1.5 or more | 30.4 | 35.4 | 34.6 | 12.5 | met |
| balance_reach_mismatch | 1.5 or more | 0.92 to 50.9 over 8 samples | – | – | – | missed, open |
| table_quantisation (deg) | 0.8 or less | 1.06 | 1.40 | 1.98 | 1.79 | missed, open |
| vga_headroom, least VCE (V) | 0.4 or more | 0.93 | – | – | – | met (typical only) |
| hybrid_dc_isolation (uA) | 1 or less | 0 | – | – | – | met (typical only) |

The eight mismatch samples at typical give, before trim, 1.81 to 5.13 deg of RMS phase error and I/Q
imbalance from -1.81 to +0.96 dB. At the word of a five-step bisection on the I-only and Q-only gains
they give 1.80 to 3.86 deg and 0.25 to 0.55 dB of RMS gain error. Sample 1 needs the Q path raised
by 1.81 dB and the balance word reaches 1.67 dB.

The buffer runs at 4.5 mA. The tone and wake records use trapezoidal steps of up to 4 ps, which warp
a 28 GHz tone by about 4 %, so their figures are relative (step order, settling to the final value),
and absolute gains and phases come from the AC testbenches. The compression testbench uses 2 ps steps.

The CI log prints every run's wall time. In this run the trim testbench took about 9 minutes for each
of its 12 runs (80 AC operating points each), and the whole `.ci/run` took 63 minutes on 8 cores
(341 CPU-minutes), over the 30-minute aim.

## Ports

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm RF input, at VSS in DC through the common-base emitter choke |
| RFOUT | output | 50 ohm RF output, AC-coupled |
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IREF | input | 50 uA reference current |
| STBY | input | 1 puts the macro in standby |
| PHASE[4:0] | input | phase word |
| BAL[4:0] | input | balance word, driven by the tester until the trim logic is in |
| DET_EN, SAMPLE, STROBE, CMP_OUT | trim sensing | detector and comparator controls and decision, for the trim logic |

The transistor level is `vecmod_core` in `spice/vecmod_core.spice`: the phase decoder as kit cells
and `vecmod_analog`, which holds every analog block. CLK, RST_N, TRIM_START, TRIM_DONE, TRIM_OK,
BAL_IN and BAL_WR come with the trim logic.

## Tools

The project needs these on the PATH, with the IHP SG13G2 kit under `$PDK_ROOT`:

- `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. A
  last line of `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.
- ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang, Icarus Verilog, GNU make.
- KLayout with the kit's technology (the drawn cells), Magic and Netgen (signoff's extraction and LVS).
- Python 3 with NumPy and pytest.

## Use

```
make typ      # netlists, decoder gates, then the states testbench at typ_1p20V_27C
make layout   # the drawn cells' GDS in build/gds
make check    # the scripts' tests, the drawn cells' own configurations, then signoff/vecmod.toml (what CI runs)
make crossed  # block and macro testbenches at the crossed corners, outside CI
```

Other targets: `make gainlaw` reruns the gain-law testbench at typical and copies its result to
`rtl/gainlaw_typ.csv`, and `make table` writes the decoder table `rtl/phase_table.svh` from it. Both
files are generated and committed. The block testbenches in `benches/blocks/` are plain decks that
were run with `signoff sim` while the blocks were designed. `make crossed` writes
`build/crossed/crossed.toml`, which adds the crossed corners of `scripts/crossed.py` to the macro's
configuration, runs every block's shortest testbench and the states, match, standby and trim
testbenches there, and prints a table. Its results are in `doc/crossed_corners.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: balun, vga, dac4, hybrid, buffer, bias, detector, comparator, and the coil symbol |
| `layout/` | KLayout scripts of the drawn cells, and the snapshot writer |
| `spice/` | the `coil` subcircuit and the two SPICE levels above the leaf cells |
| `rtl/`, `syn/` | phase decoder, its generated table and gain law, and its Yosys script |
| `benches/` | testbenches of the specification's figures, their shared fixtures, and block testbenches |
| `scripts/` | measurement code that the testbenches call, the table generator and the gate-netlist writer |
| `tests/` | tests of the scripts and of the decoder, test cases and the planted faults |
| `signoff/` | configuration, the locked limits and the list of open items |
| `doc/` | design reviews, design failures and the crossed-corner runs |
