* vecmod tone: a 28 GHz tone while the phase word steps through the decoder, 5 ns a state
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/dut.spice
.param dwell=5n
.param rf_amp=0.02
* The configuration's gear at reltol 1e-4 costs three times the CPU on a 28 GHz record
.options reltol=1e-3 method=trap
.end
