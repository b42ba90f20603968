* vecmod standby: supply and IREF current with STBY asserted, from a transient
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice
.param stby_from=1 stby_to=1
* The operating point goes through gmin stepping anyway, so the first Newton pass is skipped.
.option noopiter

.control
* Nothing but DC drives the macro here, so 100 ps steps follow any drift.
tran 100p 40n
meas tran idd_avg avg i(vdd) from=30n to=40n
meas tran iref_avg avg i(vref_sense) from=30n to=40n
let idd_standby_ma = 1000*(-idd_avg + iref_avg)
let iref_ma = 1000*iref_avg
echo "idd_standby_ma = $&idd_standby_ma"
echo "iref_standby_ma = $&iref_ma"
.endc
.end
