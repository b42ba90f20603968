* buffer: supply current in standby and active, and wake of the output stage

* SUPPLIES
Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0
Vload vdd vdd_load 0
Vlogic vdd_logic 0 {vdd}

* STANDBY RELEASED AT 20 NS, BIAS BRANCH RAMPS IN 2 NS FROM ITS 5 % TRICKLE
Vstby stby_d 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Xbuf stby stby_d vdd_logic 0 sg13g2_buf_2
Vramp ramp 0 pwl(0 0 20n 0 22n 1)
Bib vdd_cell ib i = 100u*(temper+273.15)/300.15*(0.05 + 0.95*v(ramp))

* HYBRID PORT AND OUTPUT NETWORK
Rh h3 0 50
Lh h3 0 260p
Vsense h3 in 0
Xdut in out ib stby vdd_cell 0 buffer
Xlo vdd_load out coil l=250p
Xco out rfout cap_cmim w=7e-6 l=7e-6 m=1
Rl rfout 0 50

.control
tran 10p 60n 0 10p
let total = i(vcell) + i(vload)
let collector = i(vload)
meas tran idd_standby avg total from=15n to=20n
meas tran idd_active avg total from=55n to=60n
meas tran ic_final avg collector from=55n to=60n
meas tran ic_peak max collector from=20n to=60n
let error = abs(collector/ic_final - 1)
meas tran tsettle when error=0.06 cross=last
let idd_standby_ma = idd_standby*1e3
let idd_active_ma = idd_active*1e3
let ic_active_ma = ic_final*1e3
let ic_overshoot = ic_peak/ic_final
let wake_ns = (tsettle - 20n)*1e9
echo "idd_standby_ma = $&idd_standby_ma"
echo "idd_active_ma = $&idd_active_ma"
echo "ic_active_ma = $&ic_active_ma"
echo "ic_overshoot = $&ic_overshoot"
echo "wake_ns = $&wake_ns"
.endc
.end
