* vecmod power: supply power in each of the 32 states, from one transient
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/dut.spice
.param dwell=4n

.include common/phase_counter.spice

.control
shell rm -f supply.txt
save vdd iref i(vdd) i(vref_sense)
tran 10p 128n
let supply_power = -v(vdd)*i(vdd) + v(iref)*i(vref_sense)
wrdata supply.txt supply_power
.endc
.end
