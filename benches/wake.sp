* vecmod wake: tone on, STBY released at 1 ns
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice
.param rf_amp=0.02
.param stby_from=1 stby_to=0 stby_at=1n
.options reltol=1e-3 method=trap
.end
