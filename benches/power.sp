* vecmod power: supply power in each of the 32 states, from one transient
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/dut.spice
.param dwell=4n
* The operating point goes through gmin stepping anyway, so the first Newton pass is skipped.
.option noopiter

.include common/phase_counter.spice

.control
shell rm -f supply.txt
save vdd iref i(vdd) i(vref_sense)
* With no tone the supply power rings at a few hundred MHz after each word change, so steps of up to
* 40 ps follow it, and the step control resolves the 50 ps word edges.
tran 10p 128n 0 40p
let supply_power = -v(vdd)*i(vdd) + v(iref)*i(vref_sense)
wrdata supply.txt supply_power
.endc
.end
