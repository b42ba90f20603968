* vecmod compression: output against available input power at 28 GHz, states 0 and 4
.include common/supply.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice
* A 2 ps step keeps the trapezoidal frequency warp near 1 %
.options reltol=1e-3 method=trap

* RAMPED TONE
* The generator climbs from -30 to +2 dBm available in 10 ns, 3.2 dB a ns.
.param ramp=10n
Brf rfs 0 V = 0.6325*pow(10, (-30 + 32*min(time/{ramp}, 1))/20)*sin(2*3.14159265359*28e9*time)
Rsource rfs rfin 50
Rload rfout 0 50

.control
shell rm -f compression.txt
set appendwrite
save rfs rfout
foreach state 0 4
  let state = $state
  .include common/set_state.ctl
  tran 1p 10n 0 2p
  let source = v(rfs)
  let out = v(rfout)
  wrdata compression.txt source out
end
.endc
.end
