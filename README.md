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

RESULTS_TABLE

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
