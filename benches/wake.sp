* vecmod wake: tone on, STBY released at 1 ns, in states 20, 1, 17, 7 and 9
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice
.param rf_amp=0.02
.param stby_from=1 stby_to=0 stby_at=1n
.options reltol=1e-3 method=trap

.control
shell rm -f wake.txt wake_states.txt
set appendwrite
save rfout
foreach state 20 1 17 7 9
  let state = $state
  .include common/set_state.ctl
  tran 1p 28n 0 4p
  let out = v(rfout)
  wrdata wake.txt out
  echo "$&state" >> wake_states.txt
end
.endc
.end
