Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from the
block testbenches named in each entry, at typ_1p20V_27C unless a corner is given.

Balun
-----

- **Mirror ratio.** A 4:1 emitter-area ratio gave 4:1 instead of the 24:1 that 0.6 mA from 25 uA
  needs. A 2.4 kohm rsil in each reference emitter now sets the ratio, and its temperature
  coefficient follows VT.
- **Imbalance of 1.17 dB at slow_1p08V_85C** (``balun_ac``). The common-emitter base feed (3.2 kohm
  and the standby PMOS) dropped more than the common-base feed. Both halves now have identical feeds,
  with an always-on dummy PMOS in the common-base half, and 39 kohm beta compensation in both
  references.
- **Slow wake of the common-emitter half** (about 12 ns to recharge 0.34 pF from 25 uA). A PMOS
  precharge lifted the base and stopped when an NMOS that sensed the base turned on (since removed,
  see below). A first
  version sensed with an npn, which saturated, stole base current and tripped late with a 6.5x
  current overshoot at fast_1p32V_m40C.
- **Common-emitter half still set the macro wake.** With its base fed through a standby switch and
  grounded in standby, the precharge left the last few hundred millivolts to the base RC. With the
  new output buffer in place the macro still took 11.6 ns at slow_1p08V_m40C, sitting near -26 dB
  for 3 ns after STBY fell (``wake``, state 20), against 5.7 ns once the balun was changed. The
  half is now cut at its emitters by a 32 um NMOS and its base network stays biased, so the
  precharge is gone. In standby the reference trickle would drop the base by
  about 220 mV, so a 180 kohm rppd in the reference emitter, shorted by an NMOS when active, holds
  it. Because rppd does not follow VT as the rsil reference resistors do, the hold is off by -44 mV
  at slow_1p08V_85C to +38 mV at slow_1p08V_m40C (``balun_hold``).
- **Mirror mismatch.** The Nx=4 output devices had no emitter degeneration against an Nx=1
  reference with 60 mV, which left an imbalance sigma of 1.26 dB and 2.1 deg over 8 mismatch
  samples (``balun_mismatch`` at typ_1p20V_27C, with linear VGA loads so that only the balun and its
  loads vary). Each output device is now two Nx=2 instances with 80 mV on their own RF-bypassed
  emitter resistors, and each reference two Nx=1 instances with 145 mV, which gives 0.16 dB and
  1.1 deg. Four Nx=1 instances or one Nx=4 instance came out worse over the same samples (0.31 and
  0.41 dB).
- **Drop limited by headroom.** At slow_1p08V_m40C the bias cell's PMOS outputs keep only 0.15 to
  0.16 V with the 80 mV drops and already deliver 19.6 to 20.3 uA instead of 25 uA
  (``balun_headroom``), so 150 mV does not fit.

- **Standby hold did not follow temperature.** With R9 in rppd the hold step read +28 mV
  at fast_1p32V_m40C, +38 mV at slow_1p08V_m40C and -44 mV at slow_1p08V_85C (``balun_hold``),
  and -56 mV at the crossing ssbcs_1p08V_85C. The drop that R9 stands in for, the density step of
  the references and the drop on R7a and R7b, is proportional to absolute temperature, while rppd is
  nearly flat. R9 is now a 184 kohm rsil in 32 strips, which follows VT as R7a and R7b do. The step
  reads -6.6 mV at typ_1p20V_27C, +0.9 mV at slow_1p08V_m40C, +13.1 mV at slow_1p08V_85C and
  -15.6 mV at fast_1p32V_m40C, and -28.4 to +17.2 mV at the seven crossings of the crossed
  configuration (-56 to +43 mV before). What is left comes mostly from the rsil sheet corners, which
  move R9's drop but not the density step.

- **Compression of the degenerated halves, open.** The balun is the first stage of the macro to
  compress. In the ``compression`` testbench at typ_1p20V_27C (state 0, rerun with the stage nodes
  saved), at the macro's 1 dB point (-16 dBm in) the balun's output difference had lost 0.5 dB, the
  VGA 0.5 dB and the buffer 0.04 dB, and at -11 dBm 1.5, 0.85 and 0.12 dB. ``balun_p1db`` puts the
  balun's input 1 dB point at -14.2 dBm for the common-base output, -9.4 dBm for the common-emitter
  output and -11.8 dBm for the difference, while the first circuit's balun gains up to 1.2 dB and
  has not compressed at -3.6 dBm. The 80 mV DC drop on R1a and R1b (and on R5a and R5b) holds each
  half near class A at its 0.6 mA, because the drop rises with the rectified current and takes it
  off VBE. The common-base emitter sits at 74 mV without RF and at 119 mV at -9 dBm. The
  undegenerated first circuit let the mean current rise freely with drive. With 20 mV on R1a and R1b
  and the reference resized for the same current, the common-base output no longer compresses up to
  -3.6 dBm, but the common-emitter output then compresses at -12.7 dBm and the two outputs differ by
  1.7 dB (``balun_p1db``). Twice the current in both halves while active (a switched resistor beside
  R1a and R1b, R5a and R5b at 105 ohm) moves the difference's 1 dB point to -7.8 dBm but leaves an
  active S11 of -7.9 dB and a standby S11 of -11.4 dB (``balun_p1db``, ``balun_ac``). A mend
  therefore needs either less drop on both halves with a new balance trim, at the cost of mirror
  mismatch, or more current with a new input match. A larger reference drop does not fit the
  headroom of the bias cell's outputs at slow_1p08V_m40C.

- **Gain fell with temperature and at the slow corner.** With the current flat and the loads in
  rppd, the balun's gain to outp read 6.15 dB at typ_1p20V_27C, 5.87 dB at slow_1p08V_m40C, 4.24 dB
  at slow_1p08V_85C and 7.63 dB at fast_1p32V_m40C (``balun_ac``), while the rest of the path also
  loses at the slow corner, so the macro's untrimmed worst state spread over 13.4 dB. R1a, R1b, R5a
  and R5b are now rppd against the rsil references. The output current is set by the reference drop
  less the density step, which follows the rsil sheet and rises faster than VT, so against the flat
  rppd the current rises with temperature and at the slow corner. The loads are rsil for the same
  reason. The common-base current reads 0.54 mA at typ_1p20V_27C, 0.51 mA at slow_1p08V_m40C, 0.61
  mA at slow_1p08V_85C, 0.43 mA at fast_1p32V_m40C and 0.53 mA at ff, 1.32 V and 85 C
  (``balun_idle``), and the gain 5.80, 4.67, 4.74 and 5.66 dB at the four corners (``balun_loads``).
  Because the current now rises with VT, 1/gm holds near 50 ohm, and S11 is -18.1 dB or less
  active and -19.0 dB or less in standby at these corners and at ff, 1.32 V and 85 C. In the macro the untrimmed worst state reads 3.82 dB at
  typ_1p20V_27C, -1.59 dB at slow_1p08V_m40C, -2.48 dB at slow_1p08V_85C and 9.17 dB at
  fast_1p32V_m40C (``trim``), 11.6 dB of spread against 13.4 dB before. The rest comes mostly from
  the VGAs and from the buffer's current at slow_1p08V_m40C (see Output buffer).
- **Standby current over 1 mA.** With 230 ohm emitter resistors (0.60 mA at typ_1p20V_27C) the macro
  drew 1.002 mA in standby at ff, 1.32 V and 85 C (``standby`` at fast_1p32V_m40C). At 270 ohm it
  draws 0.941 mA there and 0.871 mA at typ_1p20V_27C and 85 C (0.83 mA before). More balun current
  for compression therefore needs the common-base half to drop to its present current in standby.
  With 0.54 mA the output 1 dB point at typ_1p20V_27C is -13.0 dBm (``compression``, -12.4 dBm
  before).

Output buffer
-------------

- **Slow wake** (about 17 ns to recharge 0.6 pF and the hybrid's block from 100 uA). A precharge
  like the balun's was added, and later removed (see below).
- **Wake still over 20 ns with the precharge.** The standby pull-down grounded the base network, so
  at every wake the hybrid's 3 pF output block and the 0.6 pF bias capacitor recharged through the
  reference, about 800 ohm with its emitter resistor. The output sat at -26 dB for 4 to 8 ns and
  settled with a 3 ns time constant, 21.3 ns at typ_1p20V_27C (``wake``, state 20). The stage is now
  cut at its emitters by a 320 um NMOS, the base network stays on the reference trickle, and the
  hybrid's output block is replaced by a 1.2 pF capacitor between an 80 ohm termination to VSS and
  the base network. The macro wakes in 5.6 ns at typ_1p20V_27C and 5.7 ns at slow_1p08V_m40C
  (``wake``, state 20).
- **Coupling capacitor against wake and gain.** A 1 pF capacitor lost 0.7 dB against the old
  input (9.55 dB, ``buffer_ac``), and a larger one recharges more slowly through the reference.
  1.2 pF fed through 200 ohm, with the termination raised to 80 ohm and the stage at 4.7 mA, gives
  10.45 dB (``buffer_ac``) and settles the collector current in 8.2 ns from STBY with the reference
  ramping over 2 ns (``buffer_idle``).
- **Potential instability.** Two Nx=7 devices gave mu of 0.23 to 0.6 between 20 and 35 GHz
  (``buffer_stab``) through the collector-base capacitance. Two Nx=4 devices at 0.5 mA per stripe
  with a 25 ohm base resistor give mu of 1 or more at every corner, for 0.5 dB less gain.
- **Current ratio low at slow_1p08V_m40C, open.** With the bias cell in place the collector
  current over the reference reads 46.3 at typ_1p20V_27C, 35.8 at slow_1p08V_m40C, 42.9 at
  slow_1p08V_85C and 43.1 at fast_1p32V_m40C against a nominal 45 (``buffer_ratio``). The stage
  then runs at 2.29 mA at slow_1p08V_m40C against 4.55 mA at typical, which leaves its gm 3.8 dB
  under typical there. Two causes were found:

  * The bias cell's buffer output keeps only 0.18 V at slow_1p08V_m40C, with the reference
    collector at 0.898 V, and gives 63.8 uA. With the bias cell on 1.32 V it gives 71.1 uA and the
    ratio reads 38.5 (``buffer_ratio`` with a separate bias supply).
  * The ratio is set by the reference's 80 mV on rsil less the density step and the output
    devices' emitter drop. Their own emitter and base resistance adds about 14 mV at
    typ_1p20V_27C, 9 mV at slow_1p08V_m40C, 22 mV at slow_1p08V_85C and 6.5 mV at
    fast_1p32V_m40C, which follows the HBT corner and not a sheet.

  Neither resistor material fits every corner. R4 in rppd gave 54.4, 50.6, 41.2 and 72.8 at the four
  corners, and rsil with rppd in series 56.1, 46.8, 46.4 and 63.8 (``buffer_ratio``). A linear fit
  over these runs predicts no better than 13 % at two corners for any mix. R6 raised to 20 kohm, so
  that the base current of the output devices is cancelled rather than balanced, moved the ratio at
  slow_1p08V_m40C only to 36.6, and a reference of Nx=2 with R4 cut by a quarter halved it at every corner. R4 stays at 800
  ohm rsil. A mend needs more headroom for the bias cell's buffer output, or an output stage with
  its emitter drop large against its own resistance, bypassed at 28 GHz, which has not been checked
  for stability.

Weighting VGA and DAC
---------------------

- **Follower on the base line does not fit at 1.08 V.** An npn beta helper stacked on the reference
  needs about 1.7 V. The base line is regulated by a PMOS driver sensed at the reference collector
  instead.
- **Base line lost regulation in standby** when its follower's sink fell to 5 %. The line is now
  driven by a mirror and keeps a constant 27 uA load.
- **Series line switches barely conducted** with their wells at VDD. One switch per pair with its
  well on the line, driven by a NAND, replaced them.
- **DAC steering switch dropped 0.36 V** and lost 25 % of the current at slow_1p08V_m40C. Its well
  now sits on the slice drain, 12 um wide per unit.
- **Overshoot saturated the reference transistor** and stalled recovery. A weak clamp
  (0.15/1.5 um) limits it. A stronger clamp kept code 0 at -22.7 dB at fast_1p32V_m40C.
- **Slow settling after a sign change or a change to code 0.** With the bases switched between the
  line and a park level, a sign change at code 2 did not settle in 10 ns (``vga_sign``), and in the
  tone testbench the output phase was still drifting 10 to 15 deg at the end of the 5 ns dwell after
  every state where a VGA went to code 0 (28 of 32 steps in order). The pairs are now switched at
  their emitters, so the bases never move, and the decoder gives each VGA an enable that is low at
  code 0.
- **Base-line loop rang at code 2** (23 deg of phase margin) once all four bases sat on the line.
  A resistor (3.1 kohm) in series with the 1.35 pF Miller capacitor restored the margin
  (``vga_loop``). Moving the Miller capacitor around the line driver made the loop unstable.
- **0 to 2 took 7.4 ns** because the line sagged while the DAC sat at code 0. While its enable is
  low the VGA now steers a 42 uA hold current from ibf into its reference. A hold switched at its
  source left an 18 fC tail, and a hold whose drain idled at VDD spiked at turn-on, so the hold
  mirror now runs all the time and is steered by two PMOS that overlap by about 0.3 ns, because the
  DAC turns on late.
- **Hold codes in the decoder doubled the hold.** Holding the DAC of an off path at a small nonzero
  code as well left the line too high, and the tone testbench showed a 6 deg drift over the dwell
  after states 8 and 16. The decoder sends code 0 with the enable low.
- **Sign change took 2.29 ns at slow_1p08V_m40C.** The switch drivers were too weak for 1.2 pF of
  gates. The drivers are now 48/24 um after a 3/4.5 um NAND3.
- **0 to 15 took 2.36 ns at slow_1p08V_m40C.** The 0.36 ns base RC needed four time constants for a
  60 mV line step. The base resistors were cut to 400 ohm. 300 ohm dropped the code-15 phase margin
  at fast_1p32V_m40C to 37 deg.
- **Split output devices and large DAC units, not taken into the macro.** A redesign for mismatch
  made each VGA output transistor fifteen Nx=1 devices with their own 81 ohm rsil (gm·RE 0.53, the
  rsil 61 % of it), the reference three such devices, and the DAC 31 units of 4/1 um with a unit
  diode. The sign-pair gain ratio fell from about 3 dB to 0.26 dB RMS over eight mismatch samples of
  that version's block testbench at typ_1p20V_27C. It failed in the macro on two counts. The split
  devices carry three times the junction area of one Nx=5, so the balun outputs fell from +0.7 to
  -6.9 dB at 28 GHz (state 0, typ_1p20V_27C, an AC run of the macro that prints each node) and
  retuning the balun's load coils from 278 pH down to 150 pH won back only 4 dB, because a smaller
  coil also has a lower parallel resistance. The 4/1 um units put about 1.2 pF on the DAC's gate
  line, which then took 19.8 ns to recharge from its 5 % standby trickle (``vga_wake`` on that
  version). The macro keeps the first circuit's VGA and DAC until a version with about the first
  circuit's input capacitance (for example five Nx=1 devices per output transistor) and a gate line
  that holds its level through standby is done.
- **Sign pairs set by single area draws.** With one Nx=5 device per output transistor, eight
  mismatch samples of ``vga_match`` at typ_1p20V_27C gave a standard deviation of 0.41 dB (code 15)
  and 0.61 dB (code 2) in the gain ratio between the signs. Each output transistor is now six Nx=1
  devices, each on its own 77 ohm rsil, and the reference is one such device at the same current.
  The same samples give 0.26 and 0.37 dB RMS. Five devices gave 0.30 and 0.51 dB. At code 2 each device
  runs at 40 uA, where no emitter drop that still fits at code 15 degenerates much, so the number of
  devices does the work there.
- **Real emitter resistors cost 3 dB of gain.** Five devices on unbypassed 77 ohm rsil cut the gain
  from the balun stand-in at code 15 from -14.3 to -17.3 dB (``vga_match``, typ_1p20V_27C). Each
  emitter now has a 340 fF capacitor, so the resistors set the DC currents and the RF gain stays
  that of the first circuit. Capacitors across the rsil left the emitter switch in the RF path, and
  the macro's untrimmed worst state came out 0.16 dB under the first circuit's (``trim``,
  typ_1p20V_27C). Returned to VSS they give 0.39 dB more at code 15 (``vga_match``). With six
  devices the output transistor carries 1.8 mA at code 15 (1.5 mA before). At typ_1p20V_27C and code 15 the input at inp moved from 22.3-j62.9 to
  15.5-j56.4 ohm with the transimpedance to the hybrid port within 0.1 dB, and the hybrid-side load
  from 57.7+j4.2 to 57.2-j1.5 ohm (``vga_gainlaw``, both with the new DAC).
- **DAC gate line slow with a one-unit diode.** Thirty-one 4/1 um units and a one-unit diode woke
  in about 20 ns from the 5 % trickle. The DAC is now fifteen units, one unit per LSB at 20 uA, and
  a reference of four units fed 80 uA, so the bias cell's iu_i and iu_q outputs, trickles, balance
  slices, switches and dumps are eight times their former size. The balance span at
  typ_1p20V_27C is -4.05 to +3.68 dB in a DC operating point at words 0 and 31 (-4.09 to +3.76 dB
  before). The 40 ns steps of ``bias_balance`` now read +3.55 dB at word 31 because the larger
  fine slices settle more slowly.
- **DAC slices out of headroom at slow_1p08V_85C.** At the top balance word and 85 C each 4/1 um
  unit carries 38 uA at 0.9 V of VSG, which left the DAC output below the 0.5 V that the reference
  collector needs. The units are 8/1 um (0.74 V of VSG there), and the bias dump diodes follow them.
- **Base-line loop inverted at high current.** The loop gain at 1 Hz had a phase of -180 deg at
  typ_1p20V_27C from code 9 up at 1.6 times the unit current and at fast_1p32V_m40C from code 14 up
  (a Tian probe at the driver in a block-level run, as the ``loop`` testbench does). The reference
  transistor's small-signal output conductance at 1 Hz is negative (-21.5 uS at fast_1p32V_m40C,
  code 15, 1.6 times the unit current, VCE 0.5 V) although a DC sweep of the same device gives
  +28 uS. The short-channel units of the first DAC masked it, the 1 um units do not. A 7.8 kohm
  resistor now joins idac to a replica of the sense NMOS fed from a copy of its PMOS load. The
  replica sits at the idac level in DC and gives the node a positive conductance in AC. The sense
  NMOS is 1/1 um, which puts idac at 0.51 to 0.73 V over the corners, and the line load is 110 uA
  while active, because with the first circuit's 27 uA the loop still inverted at fast_1p32V_m40C.
  The ``loop`` testbench gives 75.3 deg at typ_1p20V_27C, 62.7 deg at fast_1p32V_m40C, 77.0 deg at
  slow_1p08V_m40C and 77.4 deg at slow_1p08V_85C, the slow corners measured before the bypass
  capacitors went to VSS and the line load was switched.
- **Replica offset, open.** The replica sits up to 25 mV away from idac at slow_1p08V_85C and
  24 mV at slow_1p08V_m40C (block operating point, code 15), so the resistor takes 2 to 3 uA from
  the DAC current, 4 to 8 % of the code-2 current at those corners. The mirror that feeds the replica has 0.13 um devices at unequal VDS.
- **Standby current over 1 mA.** The eight-times unit outputs dump 80 uA each in standby and the
  110 uA line load stayed on, so ``standby`` read 1.063 mA at slow_1p08V_85C (0.73 mA before).
  Switching 83 uA of the load off in standby gave 0.921 mA, but the line then sagged at the
  release and ``wake`` read 20.9 ns at slow_1p08V_85C. Half of the load (55 uA) now goes through an
  NMOS that is off in standby, which gives 0.969 mA and 18.0 ns there. The margin is thin.
- **Wake slower than the first circuit, open against 12 ns.** The ``wake`` testbench gives
  11.8 ns at typ_1p20V_27C, 15.3 ns at slow_1p08V_m40C, 8.1 ns at fast_1p32V_m40C and 16.2 ns at
  slow_1p08V_85C before the line load was switched (9.3, 11.9, 7.5 and 12.2 ns with the first
  circuit), and 18.0 ns at slow_1p08V_85C with it.
  At slow_1p08V_85C the DAC gate line moves from 0.69 to 0.44 V and the base line from 0.67 to
  0.78 V after the release, and the states with both VGAs on are the slowest. A larger standby
  trickle on the DAC gate line is the next thing to try.
- **Double injection disagreed with the probe.** Middlebrook's two-copy injection at the driver
  gave 13 to 24 deg at code 15 where the Tian probe gives 75 deg, and it cannot see the inverted
  loop, so it is not used.
- **Base line kicked at every enable, and a slow loop at low codes.** The tone testbench at
  typ_1p20V_27C read 0.7 deg for the step from state 8 to 9, because the output phase still moved
  2 to 15 deg over the second half of each dwell. A run of the tone deck over states 8 to 10 with
  10 ns dwells and internal nodes saved (same corner) showed the I path's base line rising by 21 mV
  and taking 8 ns to come back, although its settled level moves by only 1 mV between code 0 with
  the hold and code 2. The hold kept flowing into the reference for about 3 ns after the DAC came
  on. When en rose, enf fell and pulled the drawn end net 0.2 V below VSS through the 54 fF of
  wiring between the two, and the 0.3/1 um pull-up then needed 3 ns to turn MHE off. The loop was
  also slow at low codes, crossing at 73 MHz at code 2 (the loop testbench's script on the Q path,
  typ_1p20V_27C). The end and enf wiring now keeps its distance (7.5 fF between them), MEP2 is
  1.2/1 um, and the line driver has twelve fingers, 1.5 times the diode, which takes the code-2
  crossing at fast_1p32V_m40C from 124 to 167 MHz.
- **Base-line steps after the fix, 9 to 10 open.** In the same run of states 8 to 10 the line now
  rises by 6 mV at the step from 8 to 9, and 3 ns after it the output is within 0.1 deg and 0.09 dB
  of its final value. The step from 9 to 10 is still 2.1 deg off 3 ns after the change and within 1
  deg after 5 ns, because the line overshoots a 24 mV step by 7 mV and the Miller zero leaves a tail
  of about 3 ns. The tone testbench now counts 32 of 32 steps in order at typ_1p20V_27C, the steps
  reading 5.2 to 18.2 deg (0.7 to 27.0 before), with 3.49 deg RMS phase error (4.38 before). The
  ``loop`` testbench gives 47.8 deg at fast_1p32V_m40C (code 15, 343 MHz), 58.1 deg at typ_1p20V_27C
  (code 13, 227 MHz), 64.1 deg at slow_1p08V_m40C and 72.8 deg at slow_1p08V_85C.
- **Smaller Miller network does not speed the loop.** At code 2 the loop's second pole sits near
  the Miller zero (38 MHz), so the zero is needed where it is. A Miller capacitor 0.49 times the
  area raised the code-2 crossing at typ_1p20V_27C only from 73 to 83 MHz and cut its margin from 73
  to 51 deg, and without the Miller network the margin was 10 deg at fast_1p32V_m40C (runs of the
  loop testbench's script on the Q path at codes 2 and 15).

Drawn core
----------

- **Array dummies matched as a device.** With their gates on the unit gate line and both
  diffusions on VDD, the DAC's end dummies were read by LVS as one more parallel PMOS (18 against
  17 after merging). Every dummy gate is now tied to its own source, so the dummies are shorted
  and dropped. The spare slot of the lower row sits under a live unit, so each row has its own gate
  contact and gate line, joined between live columns only.
- **Lone gate contacts under the minimum Metal1 area.** A 0.26 um contact pad with its via pad
  gave about 0.075 um2 against 0.09 (M1.d), and the lone via pads on the supply drops failed the
  Metal2 area (M2.d). Contact pads are now 0.34 x 0.30 um, and the drops have Metal2 patches.
- **Latch-up spacing across the unit rows.** Taps at the row ends left the middle units over
  20 um from a well tie (LU.a), and the code inverters' NMOS over 20 um from a substrate tie (LU.b).
  A tap column now sits at the array centre, where it keeps the point symmetry, and the inverter
  row has well and substrate taps at both ends.
- **Planted fault caught for the wrong reason.** After the DAC moved to a four-unit reference
  with 1, 2, 4 and 8 units a bit, the planted patch still wrote out the earlier 16-slot lower row
  by hand. LVS failed on device and net counts of a broken array, so the faults check passed
  without testing the miswiring. The patch is now written against the rows the device table
  gives, and LVS reports the slices of bits 2 and 3 one unit wider and one unit narrower than
  the schematic.

- **Poly bars too near the diffusion.** Gate bars joining the fingers of the VGA's control
  devices started 0.05 um from the diffusion (Gat.d asks 0.07). They now start 0.1 um away.
- **Well tap on the well's edge.** An ntap1 placed level with the PMOS diffusion put its own
  buried-layer ring against the well edge and left a 0.48 um notch (NBL.a). The taps now sit well
  inside the well, and a tap is placed every 16 um along both control rows for latch-up.
- **Delay capacitors shorted to ground.** On the 3 um MIM capacitors the top-plate via stack's
  Metal5 pad reached the bottom-plate tab, so the enable delay nets fell onto vss in LVS. The
  bottom-plate tab now leaves from the plate's far side.
- **One keep-alive gate left open.** The VDD bus stopped at the first half's collector riser, short
  of its keep-alive gate riser. The bus now starts at that riser.
- **Port label off its metal.** A 1 um pin box on a column of one track put the label's centre
  beyond the Metal3 (Pin.f), and LVS lost the ports sign, en and stby. Pin boxes now lie on the
  column's track.

- **VGA schematic refused by LVS.** Besides its block of estimated wire loads (CW_ga to
  CW_hold), the schematic held eight more cparasitic loads on the bases and emitters (CWAp to
  CWBn, CEAp to CEBn), and LVS refuses every ideal element. All eighteen were taken off the
  schematic once the drawn VGA came into the macro, whose testbenches now simulate the extracted
  cell.
- **Gate risers of the two control rows shorted.** The VGA's NMOS row is placed independently of
  its PMOS row, and after the replica load (MYR, MRP) was added an NMOS gate riser fell on the
  same x as a PMOS gate riser. Both run on Metal1 through the gate channel, so en was shorted to
  signb and two Via1 cuts merged (V1.a). An NMOS device now moves right in 0.2 um steps until its
  gate riser is 0.7 um from every PMOS one.

- **Balun outputs loaded by the drawn VGA inputs, open.** In the macro's ``states`` run at
  typ_1p20V_27C every state lost about 4.7 dB with the drawn cells against the schematic without
  wire loads (worst state 1.19 dB against 5.88 dB), although the VGA's own gain at code 15 moved
  only from -6.31 to -6.64 dB (``gain15``, same corner). The loss is at the balun's outputs, whose
  differential swing falls from 6.9 to 2.4 dB over the RF input. Each drawn VGA input carries about
  18 fF of wiring to ground on inp and inn and 11 fF on each base, which brings the magnitude of
  the VGA's input impedance from about 72 to about 45 ohm at 28 GHz. With its wiring capacitance
  taken out, the extracted VGA gives the schematic's figures again. The balun's output loads must
  be sized with the drawn input, or the input buses and base wiring made smaller.
- **Balun outputs retuned for the drawn input.** The balun's load coils were halved (139 and
  136 pH), so they resonate with the drawn VGAs' input wiring at 28 GHz again. A sweep of the coil
  on the extracted macro (state 0 to 24, typ_1p20V_27C) gave the flattest band at half the former
  value, and the states testbench's worst state rose from 0.90 to 5.93 dB there.
- **Loop margin lost to the drawn drive node.** The extracted VGA put about 85 fF of wiring on the
  node between the sense NMOS and the driver's diode, 17 times the schematic's estimate, and the
  loop testbench fell from 62.7 to 33.7 deg at fast_1p32V_m40C (balance word 31, code 15). With that
  wiring taken out of the extracted netlist the margin came back to 61 deg, and a Miller capacitor
  twice as large gave only 34.8 deg. The sense NMOS, the driver diode and their replicas now have
  four fingers each, so the diode's conductance and the drive pole are four times higher at the
  same voltages. The loop testbench gives 49.8 deg there and 63.0 deg at typ_1p20V_27C.
- **Emitter probes lost in extraction.** The operating-point testbench reads the VGA's emitter
  nodes by their schematic names, which the extracted netlist did not keep. The script labels the
  first split device's emitter of each half with that name on Metal3.
- **DAC headroom testbench cannot run on the drawn DAC.** ``dac4_headroom`` reads each slice's
  operating point by its schematic device name, which the extracted netlist does not keep, so it
  failed at every crossing in ``make crossed``. The crossings now run ``dac4_steps``, which needs
  only the cell's ports. The slice headroom is read on the schematic DAC only (``signoff sim
  --schematic``).
- **Loop nodes loaded by long tracks.** The loop devices sat at the start of the control rows and
  the reference at the start of its group, so the drive and idac tracks ran the width of the
  control block to the net columns, on the 0.8 um pitch of their neighbours. The extracted drive
  node carried 95 fF and idac 111 fF, and end and enf 54 fF to each other. The loop devices now sit
  at the column end of their rows, the reference and the idac resistors at the column end of their
  group, and drive, idac, end and enf keep 1.2 um more to the neighbouring tracks and 2.4 um more to
  the neighbouring columns. drive now carries 43 fF and idac 44 fF. Before the line driver was
  widened, the code-15 margin at fast_1p32V_m40C rose from 48.7 to 56.0 deg (a run of the loop
  testbench's script on the Q path). The gaps lower the reference group, and the cell's bounding
  box grew to 136,600 um2.

Bias cell
---------

- **Wide PMOS collapsed.** A single PMOS finger much wider than 10 um gave 0.19 uA where 25 uA was
  meant. Every device now uses fingers of 2 um or less.
- **Weak-inversion mirrors 7 to 14 % off** with unequal VDS. Denser NMOS, and ratios set at typ.
- **Bias wake of 24 ns.** The main slices' drains kicked the PMOS gate line. The PMOS length was cut
  to 0.3 um and a 2.2 x 2.2 um capacitor from the inverted standby line cancels the kick.
- **iu_q wake of 20 ns.** The balance DAC slices kicked the fine-step line. Each bit now steers
  between the output and an internal diode (1.8 ns).
- **Negative balance step from word 15 to 16 at slow_1p08V_m40C.** The bal4 slice moved onto the
  fine-step line.
- **Standby switches too resistive at 1.08 V.** Widened to 4 to 8 um.
- **One delta-VBE stage was not PTAT enough.** A Widlar cell fed from the flat IREF mirror carries
  ln(N I_in/I_out) in its output, so its current grows only as about T^0.85. A second
  stage fed from the first brings the PTAT diode within 1 % of T/R_rppd at every corner, and the
  branch errors that remain come from the mirrors after it.
- **Unit mirror drifted 2 % with temperature.** The unit diode, the iu outputs and a 0.2 um trickle
  had different finger widths. Every device on nu now uses 0.4 um fingers, and the trickles are
  1.6/40 um.
- **PTAT feeders followed VDD by 2 %** with 2 um PMOS between a 0.42 V diode and drains at 0.5 to
  0.9 V. The PTAT PMOS family is now 4 um long.
- **Buffer current 13 % low at slow_1p08V_m40C** (``bias_ptat``) through three mirrors in series.
  The buffer diode now takes its current from its own delta-VBE output of the second stage, with
  1.5 um fingers in the diode and the slices. It is still 8.4 % low there because the slices have
  0.2 V of VSD at 1.08 V, which stays open.
- **Hold and buffer currents woke in 12 to 18 ns** (``bias_wake``, typ_1p20V_27C) on 5 and 10 uA
  gate lines loaded ten times over. The hold line is now 10 uA of 1 um devices and the buffer line
  16 uA, with resized cancelling capacitors. A 25 uA buffer line woke in 0.7 ns but is not
  affordable in standby. Both still take more than 3 ns, which stays open.
- **Standby current of 0.999 mA at fast_1p32V_m40C** (``standby``) with the dump diodes, a 25 uA
  buffer line and the 25 uA flat PMOS diode. The flat diode now runs at 12.5 uA from one finger of
  a master drawn in 1.25 um fingers. Halving it with a narrower master slice first left ib_cb 5 %
  low at typ_1p20V_27C and 10 % low at slow_1p08V_m40C (``bias_dc``). With the 16 uA buffer line
  the standby current is 0.98 mA at fast_1p32V_m40C, so the margin is still thin and stays open.
- **Hold currents 7 % high at fast_1p32V_m40C and 6 % low at slow_1p08V_85C** (``bias_ptat``). The
  1 um hold slices see 0.2 to 0.4 V more VDS than their diode, and the error moves with VDD. Longer
  slices met 5 % but woke in over 10 ns, so this stays open with the hold wake.
- **Large unit mirrors could not be switched.** 80 um2 devices kicked their gate line by tens of mV
  on every standby edge and the line took tens of ns to recover. iu_i and iu_q are steered to PMOS
  dump diodes in standby instead, which costs their 20 uA of standby current.
- **Balance step of -0.49 dB from word 15 to 16** (``bias_balance``, typ_1p20V_27C). The fine unit
  was 15 % high and the iu_q trickle stayed outside the bal4 scaling. The fine line was cut and the
  slices split 12 to 8 fingers.
- **iu_i 7 % high after a bal4 change** (``bias_balance``). Switching the bal4 slice at its drain
  kicked the unit line, which recovers in tens of ns. The slice is steered to the dump instead.
- **Standby current over 1 mA after the eight-times unit outputs.** The ``standby`` testbench read
  1.284 mA at fast_1p32V_m40C and 85 C. The unit outputs were steered to dump diodes in standby,
  and the unused balance slices dumped through another, about 330 uA together there. The unit
  outputs now simply open in standby (the 5 % trickle still holds the DAC's gate line), a switch
  opens the balance dump with a keep-alive on its nodes, and the VGA leaves only 22 uA of its line
  load on in standby. The testbench gives 0.937 mA there and 0.795 mA at slow_1p08V_m40C and 85 C.
  A first try without the keep-alive lost the standby operating point.
- **Gate lines kicked for microseconds after standby.** The unit and fine mirrors were 10 and 8 um
  long, with 32 and 30 times their diodes' width on the line. When the standby switches closed, the
  slices left triode and lifted nu and nfn by 42 to 83 mV, which relaxed over about 1 us, so every
  state was still 1.40 to 2.22 dB high 20 ns after STBY (``wake`` against the settled response on
  commit b3ba197, four corners). The wake testbench had taken its final value from the end of its own
  record and passed. Both lines now use 1 um devices, the unit diode runs at 7.7 uA and the fine
  diode at twice its former current, and iu_i and iu_q settle within 1 % in 10.6 to 14.0 ns
  (``bias_wake``, four corners), for 15 uA more standby current (``standby``, 0.938 mA at
  fast_1p32V_m40C and 85 C). Kick-cancelling capacitors from STBY on both lines were tried first.
  They pulled the unit current down at the edge, and the code-2 states of the macro then stayed
  outside 2 deg at 26 ns at slow_1p08V_m40C.

Detector and comparator
-----------------------

- **Envelope fell as RF rose** because the follower emitter rises with amplitude. The pair halves
  were swapped.
- **Detector gain of about 2** with a resistor-loaded pair. A mirror load at a 0.8 ratio gives about
  12.
- **Wrong decisions at 12 mV** because the latch kick reached the 25 kohm preamplifier outputs.
  96 fF capacitors on those outputs absorb it.
- **Held followed live by 28 %** through the preamplifier pair's capacitance. The input pair was
  shrunk to 8/0.5 um, which leaves 11 %.
- **Held did not settle at slow_1p08V_m40C** (-4.1 mV) through a 0.5 um switch. A 3 um switch with a
  1.25 um dummy replaced it.

- **Wrong decisions with ss MOS and bcs passives.** ``comparator_decide`` counted 3 decision errors
  at ssbcs_1p08V_85C and ssbcs_1p08V_m40C, all at 1 mV and a common mode of 0.6 V. There the
  preamplifier tail sits at 1.03 V and is out of saturation, so the outputs fall to 0.10 V and carry
  1.5 mV for 1 mV of input (0.21 V and 2.3 mV at a common mode of 0.3 V, ssbcs_1p08V_85C). The NOR
  latch behind the decision nodes loaded them by an amount that depended on the decision it held,
  because one of its set transistors had its drain high and the other low. That pulled every
  decision towards the opposite of the last one by more than 1.5 mV at the latch input. The decision
  nodes now drive two identical inverters and a NAND latch holds the result, so their load no longer
  depends on the held decision. ``comparator_decide`` counts no error at the four locked corners and
  at the seven crossings of the crossed configuration. Above the testbench's 0.6 V the preamplifier
  still runs out of tail headroom with ss MOS at 1.08 V. A common mode of 0.7 V at ssbcs_1p08V_m40C
  and 0.8 V at ssbcs_1p08V_85C gives wrong decisions at 1 mV, and the detector's live output there
  reaches 0.59 V at -7 dBm on RFOUT (``detector_slope``, ssbcs_1p08V_85C). That range is still open.
- **Comparator offset over its budget under mismatch.** The decision testbench read 4.11, 4.29,
  0.82, -2.52, 4.38, 2.46, -0.86 and -4.11 mV on the eight samples at typ_1p20V_27C (commit
  149f2a8), against the 3 mV budget of offset and hold error, nearly all of it the comparator's own
  trip. From the kit's threshold mismatch the 8/0.5 um input pair alone gives about 1.6 mV, and the
  latch's offset is divided by a preamplifier gain of only 3.2. A first attempt (commit baf473e, on
  a branch outside CI) widens the pair to 24/0.5 um and lengthens the loads to 37.5 kohm (gain 6.0).
  A comparator offset testbench then reads 1.1 mV of sigma, and the decision testbench 0.84, 0.87,
  -0.83 and 0.89 mV on samples 1, 2, 4 and 5, but the held node now follows live by 18 % against 6 %. The attempt is not merged until a
  CI run takes it, so the row stays open.
- **Sample switch at slow_1p08V_m40C with the -18 dBm trim tone.** In the CI run of commit 1edc882
  the decision testbench matched the model's four decisions at slow_1p08V_m40C, but the held node
  fell 19.6 mV short of the live level (0.61 V) at the I-only level and 104 mV short at the Q-only
  level of word 31, and the trip bisection stopped because the trip lay outside its +/-0.25 dB
  bracket. At -20.6 dBm, which puts lower levels on the detector, the same testbench ran clean at all
  four corners (outside CI, before the tone was raised), but that tone starved the detector at
  slow_1p08V_85C. Open: the switch needs more
  drive at ss MOS, 1.08 V and -40 C, and the testbench's bracket should widen by count before it
  gives up.

Macro and testbenches
---------------------

- **Decoder table from a straight line.** Against the simulated gain law of the macro (codes 1 to 15
  span 18 dB, not 23.5 dB) a table of round(15 cos) and round(15 sin) leaves 5.6 deg of RMS
  quantisation error (``gainlaw`` run). The table is now chosen from that law, which leaves 1.4 deg.
- **Compression sweep too slow.** Twenty-eight fixed-level transients took 14 CPU-minutes on
  stand-in cells. One ramped tone per state replaces them.
- **Tone testbench over its CPU budget.** Gear integration at reltol 1e-4 took 14 CPU-minutes for
  the 160 ns record (5.3 s a nanosecond). The RF transients now run trapezoidal at reltol 1e-3 with a
  4 ps step limit.
- **Trim testbench lost its loop variable.** A vector that the control script made after an analysis
  lived in that analysis' plot and was gone after the next one, so the balance-word loop failed at
  its second word. Every loop variable is now made before the first analysis.
- **Compression input looked non-monotonic.** Sliding two-period windows left ripple that made the
  measured input power fall in places, and the compression script refused the sweep. It now takes
  one point per window.
- **VGA headroom read the wrong device.** The operating-point testbench took the higher of the two
  output emitters as the selected one, which after the change to emitter switching is the idle,
  floating one. It now picks the device by the decoded sign.
- **Operating point failed at slow_1p08V_m40C.** Dynamic gmin, true gmin and source stepping all
  failed on the whole macro, and each attempt took minutes, so the states testbench at that corner
  would have run for over an hour with no valid point. A bleed on the VGA's switched emitters did not
  help. A 1 Tohm shunt from every node to ground (ngspice option rshunt, 1 pA at 1 V) lets the point
  converge in seconds, and it is set for every simulation in the configuration.
- **Wake-up over 20 ns.** After STBY fell the output sat near -26 dB until about 8 ns in every state
  and then rose with a phase swing of about 25 deg, reaching 0.5 dB and 2 deg of final at 21.4 ns at
  typ_1p20V_27C and 23.4 ns at slow_1p08V_m40C (``wake`` testbench). The buffer's base network sat
  at VSS in standby with the hybrid's 3 pF output block on it. The buffer is now cut at its emitters
  with its base network biased, and the wake figure is taken against a final window that must have
  settled.
- **Operating point at slow_1p08V_m40C failed again after the bias change.** With the delta-VBE core
  in the bias cell, the macro's operating point in some states (states 8 and 11 of the states
  testbench, standby) fell through gmin and source stepping, with ngspice reporting trouble at the
  first delta-VBE diode, and the AC analyses of those states were lost. At reltol 1e-3 state 11
  converged but state 8 still did not. Every macro testbench now sets the four diode nodes of the
  core to their usual levels (.nodeset), after which the point converges, and every simulation runs
  at reltol 1e-3 (the RF transients already did). A start-up leak in the cell that needs neither is
  still open.
- **Output compression fell after the block changes, open.** The stepped compression testbench gave
  +0.8 dBm of output 1 dB compression at typ_1p20V_27C on the first circuit's blocks and -12.4 dBm
  once the new balun, buffer and bias cell were merged, with the small-signal gain 1 dB lower
  (``compression``, clean CI run of commit ad6b8e1). The buffer alone compresses at +0.9 dBm
  (``buffer_p1db``), so the balun's degenerated and bypassed common-base devices are the first
  suspect. The stage has not been traced yet.
- **Base-line loop turned to positive feedback at the top balance word, open.** With the wider
  balance DAC the Q unit current reaches 1.58 times nominal at word 31, and at code 15 the loop
  bench reads a loop gain of about -7400 at 1 Hz at typ_1p20V_27C (``loop``, clean CI run of commit
  ad6b8e1), so no margin can be read there or at the two slow corners. The first circuit's VGA and
  DAC were not sized for that current.
- **Decoder output left unconnected.** The table made from the drawn VGA's gain law gave Yosys a
  decoder whose sign_q equals phase4, so both ports were one net in its JSON, and the gate-netlist
  writer named that net sign_q and left phase4 open. sign_q floated near 0.58 V and the states
  testbench counted 6 steps in order. Synthesis now buffers such outputs, and the writer refuses two
  ports on one net.
- **Testbenches killed for memory.** With the drawn cells' extracted netlists every AC analysis kept
  a plot of about 85 MB, so a trim run held 3.5 GB after 42 of its 80 analyses, and the eight trim
  runs of a CI run exhausted the machine's 23 GB. The kernel killed ngspice in the nominal trim run,
  which left its rows without a value. Every loop of analyses now destroys the previous plot
  first, which holds a trim run near 190 MB.
- **Tone steps out of order on the drawn cells.** With the redesigned VGA and the drawn cells the
  tone testbench counted 31 steps in order at typ_1p20V_27C (CI run of commit 0b2680e): the step
  from state 8 to 9 read 0.7 deg and the next one 27.0 deg. A 30 ns rerun of states 8, 9 and 10 with
  the VGA's internal nodes saved showed each code change ringing through the base-line regulator,
  with the output phase still moving by 2 to 15 deg between the middle and the end of the 5 ns
  dwell. The unit-current gate lines held within 1 mV. The cause and the mend are under "Weighting
  VGA and DAC" (the hold handoff slowed by drawn coupling, and a slow loop at low codes).
- **Decoder table quantisation, missed after three attempts.** The table chosen from the typical
  gain law of the drawn VGA gives 1.21, 1.44, 1.97 and 1.81 deg at typ_1p20V_27C, fast_1p32V_m40C,
  slow_1p08V_85C and slow_1p08V_m40C against the corners' own laws (``gainlaw``, commit 0fe4fe2,
  outside CI). Tables chosen against all four laws at once, weighing 1 dB of gain error as 1 to 6.6
  deg of phase error, reach 0.92 to 1.48 deg at best, at the cost of 1 dB of RMS gain error. The VGA's
  insertion phase against code moves with the corner, and one table cannot follow it.
- **Compression testbench past its time limit.** In the CI run of commit 0b2680e the compression
  testbench (two 20-minute transients of one core each) had not finished when signoff's time limit
  ran out, with other simulations sharing the machine, so the stretch row ``op1db`` had no figure
  from it. In the run of commit 7d53ba1 it finished in 1641 s and read -11.98 dBm. The low figure is
  open in ``signoff/pending`` under ``compression_drop``.
- **Standby and power testbenches stepped at 10 ps with no tone.** Their 10 ps print step also set
  the largest time step, so at typ_1p20V_27C on one core the standby testbench took 209 s and the
  power testbench 641 s. Standby now steps at up to 100 ps and reads the same 0.878554 mA in 45 s
  (``standby``). The supply power still rings at a few hundred MHz in the half dwell that is
  averaged, so power steps at up to 40 ps and reads 14.8631 mW against 14.8589 mW in its worst
  state, state 29 both times, in 219 s (``power``). Both go straight to gmin stepping. The
  before and after runs of these speed notes (commit 841393b and the changes on it) shared one build
  whose VGA layout predated the fix of its base-line loop, so their figures compare with each other,
  not with the CI runs.
- **Loop testbench spent a Newton pass on each operating point.** 48 of its 60 AC operating points
  went through gmin stepping after the first Newton pass failed. With noopiter the testbench takes
  203 s instead of 311 s at typ_1p20V_27C and prints the same 30 margins (``loop``).
- **Compression testbench ran every level.** No figure reads a level past the one after the first
  level compressed by 1 dB, yet each run simulated all 21 levels (42 ns at a 2 ps step) and the
  testbench took 1641 s in one CI run and ran past signoff's limit in another. The transient now pauses at the end of each level, reads the
  level's gain over the same whole periods as the script, and ends two levels past 1 dB of
  compression. It gives -12.076 dBm of op1db in 254 s at typ_1p20V_27C (``compression``), and its
  first 8 ns agree with an uninterrupted transient to 3 nV.
- **Compression knee below the stepped levels, open.** The gain at -16 dBm is already 1.2 to 1.3 dB
  under its -25 dBm value in states 0 and 4 (``compression`` at typ_1p20V_27C), so op1db is
  interpolated across the 9 dB gap between the first two levels. The levels are left as they are,
  because finer ones would move the figure.
- **Wake testbench crowded the machine.** Its five ngspice runs a corner started at once, twenty on
  8 cores when the four corners ran together. They now run two at a time, and typ_1p20V_27C takes
  1392 s on two cores (``wake``).
- **Stale VGA layout in a working build.** ``make all`` builds netlists and gates but not the GDS,
  so a build folder copied from before the VGA's loop fix kept the old ``vga.gds`` while the trim,
  match, record and timing runs of this round read it, and the tone testbench on such a copy made
  31 of 32 steps. Every make target that simulates the macro now depends on ``layout``, and the
  figures quoted from those runs were run again on a fresh build.
- **Enable written to a file.** In the gain-law testbench ``let enable = code > 0`` was read by
  ngspice as a redirection to a file named ``0``, so the enable source sat at the code times the
  supply, up to 18 V at code 15. It moved the law by at most 0.001 deg and 0.0001 dB, because the
  enable only selects the pair. The comparison is now written ``gt``.
- **Smallest codes woke slowly.** With the bias cell's gate lines mended, the states at code 1
  (15, 16, 23 and 24) were still 1.4 to 9.9 deg off their settled response 20 ns after STBY at every
  corner (clean-clone CI run of commit 9efd6c6), and the code-2 states 1 and 7, which the testbench
  did not run then, were 7.8 and -7.9 deg off at slow_1p08V_m40C (``wake`` in those two states on
  commit 488e3fd), neither within 2 deg when the record ended. Two causes in the VGA's base-line
  regulator. In standby the line driver kept only its 22 uA load, so its sense node idac sat about
  0.2 V below its active level, and at wake the loop slewed it through the Miller capacitor on the
  code's own DAC current. And the reference ran on the DAC's 5 % trickle, so the line sat up to
  165 mV below its active level at code 1 (slow_1p08V_m40C; at 1 uA and -40 C the reference's VBE
  moves 35 mV for each factor e of current). The driver, its diode, the sense device and their
  replicas are now each an always-on part and a part five times as wide that is cut at its source in
  standby with the 88 uA line load, so drive and idac keep their levels; and 78 kohm from VDD adds 5
  to 11 uA to the reference in standby, which leaves the line 11 to 37 mV below its active level at
  code 1 (block operating points on the schematics at the four corners, commit bd4ab1e, outside CI).
  Attempts, as variants of the VGA schematic in the macro outside the repository (``signoff sim`` at
  slow_1p08V_m40C, state 15): the split alone woke in 23.7 ns (3.3 deg off at 20 ns); the split
  with a sense device twice as wide in 17.2 ns, but drawn with a 3.9 kohm Miller resistor it left
  the high codes 27.5 deg of phase margin at fast_1p32V_m40C; a 0.22 pF capacitor from the standby
  complement to the line in 23.3 ns; the 22 uA standby load steered into the reference instead of
  VSS lost the loop at wake, because the load then feeds the line back into idac.
- **Loop margin at code 1 and balance word 0.** The Q VGA's base-line regulator read 39.34 deg at
  code 1, balance word 0 and slow_1p08V_m40C (clean-clone CI run of commit 9efd6c6). At 12 uA and
  -40 C the reference's 1/gm is about 2.9 kohm, close to the 3.1 kohm Miller resistor, so the zero
  that the resistor sets sat far above the 28.7 MHz crossing. A 4.7 kohm resistor gave 58 deg there
  but 36.5 deg at code 11 and fast_1p32V_m40C (``loop`` on a drawn variant outside the repository), where the drive node's
  extracted wiring alone costs 11 deg (the same testbench with its 27 wiring capacitors removed). A
  capacitor across the resistor cost 8 to 17 deg there (schematic). The Miller capacitor is now
  1.94 pF, which raises the code-1 margin and leaves the high codes alone, the resistor 3.3 kohm,
  and the driver diode carries half of the driver's current instead of a third, which lifts the
  drive pole. The sense device is 5.25 um wide so that idac stays within 55 mV of its former level:
  the DAC keeps 64 mV of headroom at slow_1p08V_85C and balance word 31 (109 mV before) and its worst
  ratio error is 1.5 % (0.9 % before; ``dac4_headroom`` on the schematics of commits bd4ab1e and
  488e3fd, outside CI). The standby current at 85 C rose from 0.938 to 0.969 mA at fast_1p32V_m40C
  (clean-clone CI runs of commits 9efd6c6 and bd4ab1e), because of the standby reference current
  and the always-on parts.
- **Standby resistor under the rppd minimum width.** A 0.4 um wide, 120 um long rppd for the
  standby reference current failed DRC and LVS (width under 0.5 um) in the drawn VGA. It is two
  0.5 by 75 um resistors in series, which keep the cell no taller than the 120 um line load.
- **Datasheet printed a lower bound as a figure.** Once the wake testbench reported 26 ns for a
  record that ended before the code-1 states woke, the datasheet's wake row read a bare 26 ns, and
  the open item that says it is a lower bound appeared nowhere in it (datasheet of the clean-clone CI
  run of commit 9efd6c6). The generator now lists every missed row with its open item.

Trim logic and flow
-------------------

- **Stored word taken late.** BAL took a change of BAL_IN made after BAL_WR had fallen, because
  only BAL_WR passed through the synchroniser. BAL_IN is now delayed by the same two flops.
- **Flops never reset in Icarus.** With RST_N given 0 in its declaration the flops saw no falling
  edge. The logic testbenches start RST_N unknown and then drive it low.
- **Trim tone under the detector's floor.** With -20.6 dBm at RFIN the I-only level at
  slow_1p08V_85C (1.2 dB of gain) was -19.4 dBm at RFOUT, under the typical detector law's floor
  in the model, and the search's tone check ended with TRIM_OK low (a trim testbench joined to the
  model on a development branch, outside CI). The tester's tone is now -18 dBm.
- **Clock root over its fanout limit.** With CTS_BUF_DISTANCE at 100 the clock tree's root buffer
  drove 16 buffers against the Liberty limit of 8, because the tree's segments on this small core
  are about 19 um. A buffer every 40 um gives a tree three buffers deep with a fanout of 4 to 5.
- **Drivers without parasitics.** The routed parasitics left 12 drivers unannotated, the clock-tree
  builder's dummy loads, whose outputs drive no net. The flow script ignores only output pins with
  no net and fails on any other unannotated driver.
- **Detector drawing changed the netlist's order.** The detector drawn with wires kept every device
  and net but listed the devices in another order, which can move the mismatch draws among its devices.
  It was held back from main for one CI run and then merged, so the mismatch samples after it are
  new draws for the detector.
- **Offset cases tied to the detector's slope.** With the typical parameter file moved to the
  staircase's 56 mV/dB at typ_1p20V_27C (``detector_slope``, commit fb4f7a2), three cases of the logic testbench failed (20 mV of offset,
  and +2.5 dB with 3 mV either way, all expecting TRIM_OK low), because an offset in volts is a third
  as many dB on the steeper slope. The typical file keeps the least slope of the crossings (20.7
  mV/dB), at which an offset weighs most, and the trim bench fits the slope at each corner.
