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
save rfout xdut.xanalog.iu_i xdut.xanalog.iu_q xdut.xanalog.xvgai.line xdut.xanalog.xvgaq.line
+ xdut.xanalog.ib_ce xdut.xanalog.ib_buf
foreach state 20 1 17 7 9
  let state = $state
  .include common/set_state.ctl
  tran 1p 28n 0 4p
  let out = v(rfout)
  wrdata wake.txt out
  meas tran gate_line_i_release_v find v(xdut.xanalog.iu_i) at=0.99n
  meas tran gate_line_i_final_v find v(xdut.xanalog.iu_i) at=27.9n
  meas tran gate_line_q_release_v find v(xdut.xanalog.iu_q) at=0.99n
  meas tran gate_line_q_final_v find v(xdut.xanalog.iu_q) at=27.9n
  meas tran base_line_i_release_v find v(xdut.xanalog.xvgai.line) at=0.99n
  meas tran base_line_i_final_v find v(xdut.xanalog.xvgai.line) at=27.9n
  meas tran base_line_q_release_v find v(xdut.xanalog.xvgaq.line) at=0.99n
  meas tran base_line_q_final_v find v(xdut.xanalog.xvgaq.line) at=27.9n
  meas tran balun_ce_reference_release_v find v(xdut.xanalog.ib_ce) at=0.99n
  meas tran balun_ce_reference_final_v find v(xdut.xanalog.ib_ce) at=27.9n
  meas tran buffer_reference_release_v find v(xdut.xanalog.ib_buf) at=0.99n
  meas tran buffer_reference_final_v find v(xdut.xanalog.ib_buf) at=27.9n
  echo "$&state" >> wake_states.txt
end
.endc
.end
