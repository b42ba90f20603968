# vecmod

vecmod is a 28 GHz 5-bit phase-shifter hard macro on IHP SG13G2 for one element of a TDD
phased-array radio. It is a power-domain vector modulator: an active balun splits the input, two
sign-selectable weighting VGAs set the I and Q vectors with 4-bit current DACs, and a lumped
branch-line hybrid adds them passively. An output buffer drives 50 ohm. A bias cell with standby
and an I/Q balance DAC, a detector with a sample capacitor and a latched comparator support a
one-time production trim of the Q path against the I path.

State k lags state 0 by k x 11.25 deg. The macro runs from 1.08 V to 1.32 V and from -40 C to 85 C,
and sleeps between TDD slots with only the balun's common-base stage and the bias master on.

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

The figures come from the schematic (every leaf cell as netlisted from xschem, no layout yet), from
one `signoff run signoff/vecmod.toml` of commit 0770138 on 2026-12-20. Its last line was
`SIGNOFF FAIL` only because the wake and table-quantisation rows were not yet on the list of open
items; both now are. A dash is a row that this run did not measure at that corner.

| Row | Limit | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_m40C | Status |
|---|---|---|---|---|---|---|
| states_in_order | 32 or more | 32 | 32 | 32 | 32 | met |
| tone_in_order | 32 or more | 32 | – | – | – | met (typical only) |
| s11_active (dB) | -8 or less | -31.6 | -30.0 | -17.9 | -17.5 | met |
| s11_standby (dB) | -8 or less | -21.9 | -23.0 | -15.8 | -16.9 | met |
| wake (ns) | 20 or less | 21.4 | 23.4 | 22.7 | 19.3 | missed, open |
| standby_current at 85 C (mA) | 1 or less | 0.84 | 0.72 | 0.72 | 0.92 | met |
| active_power (mW) | 24 or less | 12.5 | – | – | – | met (typical only) |
| stability, least mu | 1 or more | 1.0009 | 1.0010 | 1.0010 | 1.0007 | met |
| op1db (dBm), stretch | -8 or more | -1.4 | – | – | – | met (typical only) |
| phase_rms_untrimmed (deg), reported | none | 1.96 | 1.83 | 2.19 | 3.92 | reported |
| gain_rms_untrimmed (dB), reported | none | 0.29 | 0.41 | 0.43 | 0.30 | reported |
| phase_rms, gain_rms, gain_worst, model_agreement | see the specification | – | – | – | – | open, need the model and its search |
| logic and flow rows | see the specification | – | – | – | – | open, need the trim logic |

The project adds rows of its own from the design review:

| Row | Limit | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_m40C | Status |
|---|---|---|---|---|---|---|
| balance_reach | 1.5 or more | 9.4 | 3.8 | 9.7 | 5.5 | met |
| table_quantisation (deg) | 0.8 or less | 1.08 | 1.53 | 1.87 | 2.28 | missed, open |
| vga_headroom, least VCE (V) | 0.4 or more | 0.93 | – | – | – | met (typical only) |
| hybrid_dc_isolation (uA) | 1 or less | 0 | – | – | – | met (typical only) |

Other figures of the same run: the untrimmed worst state is 5.1 dB at typical, 2.3 dB at
slow_1p08V_m40C, -3.3 dB at slow_1p08V_85C and 13.2 dB at fast_1p32V_m40C. The I-only to Q-only
ratio before trim is -0.09 dB at typical and at most 0.21 dB off at any corner, with 87.2 to 91.7
deg between them. The buffer runs at 3.9 mA. The least VCE of a selected VGA output device over the 32 states is
0.93 V, from `signoff sim signoff/vecmod.toml op --corner typ_1p20V_27C` after the operating-point
testbench was corrected to pick the selected device (the whole run above read 0.79 V from the idle
one).

The tone, wake and compression testbenches integrate trapezoidally. The tone and wake records use
steps of up to 4 ps, which warps a 28 GHz tone by about 4 %, so their figures are relative (step
order, settling to the final value). Absolute gains and phases come from the AC testbenches, and the
compression record uses 2 ps steps (about 1 %).

Simulation cost at typical, one thread, measured in that run with seven others sharing the machine:
the tone testbench took 16 minutes for its 160 ns record (about 6 s a simulated ns, over the plan's 10 CPU-minutes), the wake testbench 13 minutes for five 28 ns records, and each testbench of
32 AC operating points 3 to 6 minutes. The CI log prints every run's time.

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
- Python 3 with NumPy and pytest.

## Use

```
make typ      # netlists, decoder gates, then the states testbench at typ_1p20V_27C
make check    # the scripts' tests, then signoff run on signoff/vecmod.toml (what CI runs)
```

Other targets: `make gainlaw` reruns the gain-law testbench at typical and copies its result to
`rtl/gainlaw_typ.csv`, and `make table` writes the decoder table `rtl/phase_table.svh` from it. Both
files are generated and committed. The block testbenches in `benches/blocks/` are plain decks that
were run with `signoff sim` while the blocks were designed.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: balun, vga, dac4, hybrid, buffer, bias, detector, comparator, and the coil symbol |
| `spice/` | the `coil` subcircuit and the two SPICE levels above the leaf cells |
| `rtl/`, `syn/` | phase decoder, its generated table and gain law, and its Yosys script |
| `benches/` | testbenches of the specification's figures, their shared fixtures, and block testbenches |
| `scripts/` | measurement code that the testbenches call, the table generator and the gate-netlist writer |
| `tests/` | tests of the scripts and of the decoder, test cases and the planted fault |
| `signoff/` | configuration, the locked limits and the list of open items |
| `doc/` | design review table and design failures |
