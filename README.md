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
their base networks stay biased. Each VGA's base-line regulator keeps a sixth of its line driver on
in standby at the active current densities, and 5 to 11 uA from VDD into its reference hold the base
line near its active level at the smallest codes (block operating points, commit bd4ab1e, outside CI). 20 ns after STBY falls the bias cell's DAC gate
lines are within 0.8 mV of their settled levels and the VGAs' base lines within 7 mV. The 14 states
that the wake testbench runs (0, 8, 20 and every state with a VGA path at code 3 or less) come
within 0.5 dB and 2 deg of their settled response 3.6 to 18.1 ns after STBY falls, the slowest at
slow_1p08V_85C (clean-clone CI run of commit bd4ab1e). The other 18 states have both paths at code 4
or more and are not run.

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
| `vga` | 144025 um2 | gain at code 15 at 28 GHz between its neighbours (`signoff/vga.toml`) |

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
                                   logic: phase decoder, balance register and trim SAR <---------------+
```

## Results

The figures come from one `bash .ci/run` of commit bd4ab1e in a clean clone with an empty HOME on
2026-12-23, with `vga` and `dac4` simulated from their extracted netlists and every other cell from
its schematic. `signoff/dac4.toml` and `signoff/vga.toml` ended at `SIGNOFF PASS`, and all three
planted faults of the macro (the DAC's crossed bits, the balance DAC's crossed bits and the trim
logic's uninverted second search) were caught. The macro's run ended in `SIGNOFF OPEN` after 4063 s,
with every row that it missed listed in `signoff/pending`: the decision testbench stops without
figures at slow_1p08V_m40C, where the sample switch no longer passes the trim tone's levels, the
comparator's offset under mismatch exceeds 3 mV in four of eight samples, and one decoder table
cannot follow the VGA's insertion phase over the corners (`doc/failures.rst`). `doc/datasheet.rst`
is made from the same run.

| Row | Limit | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_m40C | Status |
|---|---|---|---|---|---|---|
| states_in_order | 32 or more | 32 | 32 | 32 | 32 | met |
| tone_in_order | 32 or more | 32 | – | – | – | met |
| s11_active | -8 dB or less | -22.0 | -19.6 | -17.5 | -25.3 | met |
| s11_standby | -8 dB or less | -25.0 | -20.5 | -17.7 | -28.1 | met |
| wake | 20 ns or less | 12.0 | 17.6 | 18.1 | 9.2 | met |
| standby_current | 1 mA or less at 85 C | 0.901 | 0.805 | 0.805 | 0.969 | met |
| active_power | 24 mW or less | 15.1 | – | – | – | met |
| stability | mu 1 or more | 1.0009 | 1.0010 | 1.0010 | 1.0007 | met |
| loop_stability | 45 deg or more | 61.8 | 48.6 | 62.4 | 50.5 | met |
| phase_rms | 5 deg or less | 2.71 | 2.70 | 2.85 | 3.30 | met |
| gain_rms | 1 dB or less | 0.27 | 0.43 | 0.47 | 0.34 | met |
| gain_worst | -2 dB or more | 6.04 | 1.07 | 0.31 | 10.35 | met |
| model_agreement | 1 deg or less | 0.09 | 0.08 | 0.02 | 0.17 | met |
| balance_reach | 1.5 or more | 1236 | 18.1 | 18.0 | 11.6 | met |
| balance_in_order | 31 | 31 | 31 | 31 | 31 | met |
| decision_agreement | 0 | 0 | none | 0 | 0 | open, no figure at slow_1p08V_m40C |
| decision_error | -3 to 3 mV | 0.83 | none | 0.67 | -1.02 | open, no figure at slow_1p08V_m40C |
| table_quantisation | 0.8 deg or less | 1.22 | 1.79 | 1.97 | 1.43 | missed after three attempts, open |
| vga_headroom | 0.4 V or more | 1.05 | – | – | – | met |
| hybrid_dc_isolation | 1 uA or less | 0 | – | – | – | met |
| op1db (dBm), reported | none | -11.9 | – | – | – | reported |
| trim_quantisation (deg), reported | none | 2.96 | 3.06 | 3.09 | 3.81 | reported |
| phase_rms_untrimmed (deg), reported | none | 3.20 | 3.21 | 3.30 | 4.00 | reported |
| gain_rms_untrimmed (dB), reported | none | 0.29 | 0.46 | 0.49 | 0.39 | reported |
| gain_worst_untrimmed (dB), reported | none | 6.08 | 1.12 | 0.35 | 10.35 | reported |
| logic_bench, logic_reset | 0 | 0, 0 | – | – | – | met |
| setup and hold slack, slow (ns) | 0 or more | 27.51, 0.511 | – | – | – | met |
| setup and hold slack, fast (ns) | 0 or more | 28.84, 0.182 | – | – | – | met |
| route_violations | 0 | 0 | – | – | – | met |

A dash marks a corner at which the row is not run, and "none" a run that gave no figure. Each RMS phase error is
taken about the average error of the 32 states, so a constant insertion phase is not counted.

The eight mismatch samples at typical, from the same run:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| balance_word | 18 | 17 | 16 | 16 | 17 | 15 | 17 | 18 |
| phase_rms_untrimmed (deg) | 3.21 | 2.11 | 2.52 | 3.20 | 2.11 | 4.72 | 2.79 | 3.16 |
| phase_rms_mismatch (deg) | 4.33 | 2.46 | 2.52 | 3.20 | 2.49 | 4.31 | 3.26 | 4.21 |
| gain_rms_mismatch (dB) | 0.46 | 0.33 | 0.28 | 0.37 | 0.34 | 0.54 | 0.32 | 0.63 |
| model_agreement_mismatch (deg) | 0.55 | 0.22 | 0.16 | 0.22 | 0.23 | 0.11 | 0.35 | 0.45 |
| balance_reach_mismatch | 4.75 | 6.62 | 15.7 | 16.2 | 10.5 | 258 | 7.69 | 5.54 |
| decision_error_mismatch (mV) | 4.11 | 4.29 | 0.82 | -2.52 | 4.38 | 2.46 | -0.86 | -4.11 |

The crossed corners are in `doc/crossed_corners.rst`.

The drawn cells against their schematics, at typ_1p20V_27C on commit 8cabf54 (`signoff sim` with and
without `--schematic`, outside CI):

| Figure | Schematic (no wiring) | Drawn `vga` and `dac4`, extracted |
|---|---|---|
| states_in_order | 32 | 32 |
| phase_rms_untrimmed (deg) | 4.17 | 3.13 |
| gain_rms_untrimmed (dB) | 0.51 | 0.29 |
| gain_worst_untrimmed (dB) | 3.41 | 5.93 |

The balun's output coils resonate with the drawn VGAs' input wiring, so the schematic without that
wiring now sits off tune. Before the coils were halved, the drawn cells cost 4.7 dB against the
schematic (`doc/failures.rst`).

The buffer runs at 4.5 mA. The tone and wake records use trapezoidal steps of up to 4 ps, which warp
a 28 GHz tone by about 4 %, so their figures are relative, and absolute gains and phases come from the
AC testbenches. The wake testbench therefore compares each state with a transient of the same state
held active from its operating point, which carries the same warp. The compression testbench uses
2 ps steps.

## Ports

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm RF input, at VSS in DC through the common-base emitter choke |
| RFOUT | output | 50 ohm RF output, AC-coupled |
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IREF | input | 50 uA reference current |
| STBY | input | 1 puts the macro in standby |
| PHASE[4:0] | input | phase word |
| BAL[4:0] | input | balance word, from the trim logic's BAL[4:0] |
| DET_EN, SAMPLE, STROBE, CMP_OUT | trim sensing | detector and comparator controls and decision, for the trim logic |

The transistor level is `vecmod_core` in `spice/vecmod_core.spice`: the phase decoder as kit cells
and `vecmod_analog`, which holds every analog block. The trim logic (`rtl/vecmod_logic.sv`: the
decoder, the balance register and the search in `rtl/trim_sar.sv`) adds the pins below. It runs
against the real-number model (`model/vecmod_model.sv`), so on transistors the balance word is
driven by kit buffer cells. `doc/tester_procedure.rst` gives the trim's sequence on the tester.

| Pin | Direction | Function |
|---|---|---|
| CLK, RST_N | input | trim clock (20 MHz) and asynchronous reset, active low |
| TRIM_START | input | a rising edge starts the search |
| TRIM_DONE, TRIM_OK | output | search finished, and its result usable |
| BAL[4:0] | output | balance word in use, to the bias cell |
| BAL_IN[4:0], BAL_WR | input | loads a stored balance word without a search |

## Tools

The project needs these on the PATH, with the IHP SG13G2 kit under `$PDK_ROOT`:

- `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. A
  last line of `SIGNOFF OPEN` means that every failing item is on the list in `signoff/pending`.
- ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang, Icarus Verilog, GNU make.
- KLayout with the kit's technology (the drawn cells), Magic and Netgen (signoff's extraction and LVS).
- Python 3 with NumPy, pytest and Matplotlib (the datasheet's plots).

## Use

```
make typ      # netlists, decoder gates, then the states testbench at typ_1p20V_27C
make layout   # the drawn cells' GDS in build/gds
make check    # the scripts' tests, the drawn cells' own configurations, then signoff/vecmod.toml (what CI runs)
make crossed  # block and macro testbenches at the crossed corners, outside CI
make logic-bench  # trim logic around the model and its reset test, in Icarus
make flow     # trim logic through the OpenROAD flow, with its timing at slow and fast
make datasheet RUN_NAME="..."  # doc/datasheet.rst and doc/plots/ from build/signoff/vecmod
```

Other targets: `make gainlaw` reruns the gain-law testbench at typical and copies its result to
`rtl/gainlaw_typ.csv`, and `make table` writes the decoder table `rtl/phase_table.svh` from it. Both
files are generated and committed. The block testbenches in `benches/blocks/` are plain decks that
were run with `signoff sim` while the blocks were designed. `make crossed` writes
`build/crossed/crossed.toml`, which adds the crossed corners of `scripts/crossed.py` to the macro's
configuration, runs every block's shortest testbench and the states, match, standby and trim
testbenches there, and prints a table. Its results are in `doc/crossed_corners.rst`.

Runs too long for CI are make targets with their results written down. `make record-frequency`,
`make record-mismatch` and `make record-offset` run the model over 26.5 to 29.5 GHz, over 1000
mismatch draws and over a sweep of the comparator offset (`doc/records.rst`). `make sar-timing`
times the tone deck with and without the trim search's cells on transistors, and `make wake-selft`
wakes the state furthest off with and without the HBTs' self-heating (both in `doc/design_review.rst`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: balun, vga, dac4, hybrid, buffer, bias, detector, comparator, and the coil symbol |
| `layout/` | KLayout scripts of the drawn cells, and the snapshot writer |
| `spice/` | the `coil` subcircuit and the two SPICE levels above the leaf cells |
| `rtl/`, `syn/` | phase decoder, its generated table and gain law, the trim logic, and the Yosys scripts of the decoder and the search |
| `model/` | real-number SystemVerilog model of the macro and its typical parameters |
| `flow/` | OpenROAD flow settings and constraints of the trim logic |
| `benches/` | testbenches of the specification's figures, their shared fixtures, and block testbenches |
| `scripts/` | measurement code that the testbenches call, the table generator and the gate-netlist writer |
| `tests/` | tests of the scripts and of the decoder, the logic testbenches, test cases and the planted faults |
| `signoff/` | configuration, the locked limits and the list of open items |
| `doc/` | datasheet and its plots, design reviews, design failures, the crossed-corner runs, the long records and the tester procedure |
