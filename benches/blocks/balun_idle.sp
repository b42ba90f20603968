* balun: supply current in standby and active, and wake of the common-emitter half

* VGA INPUT STAND-IN
.subckt vga_input in vdd vss
XC1 in base_on cap_cmim w=18.26e-6 l=18.26e-6 m=1
XQ1 coll base_on emit vss npn13G2 Nx=5
XR1 emit vss vss rsil w=2e-6 l=2.5e-6 m=1 b=0
R1 vdd coll 50
R2 base_on ref 2k
XQ2 ref ref emit_ref vss npn13G2 Nx=1
XR2 emit_ref vss vss rsil w=0.5e-6 l=2.5e-6 m=1 b=0
I1 vdd ref 300u
XC2 in base_off cap_cmim w=18.26e-6 l=18.26e-6 m=1
XQ3 vdd base_off vss vss npn13G2 Nx=5
R3 base_off vss 2k
.ends

* SUPPLIES
Vdd vdd 0 {vdd}
Vcell vdd vdd_cell 0
Vloadp vdd vdd_p 0
Vloadn vdd vdd_n 0
Vvga vga 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* STANDBY RELEASED AT 20 NS, BIAS BRANCH RAMPS IN 2 NS
Vstby stby_d 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Xbuf stby stby_d vdd_logic 0 sg13g2_buf_2
Icb vdd_cell ib_cb 25u
Ice vdd_cell ib_ce pwl(0 1.25u 20n 1.25u 22n 25u)

* SOURCE, CHOKE AND LOADS
Rs rfin 0 50
Xchoke rfin 0 coil l=650p
Xdut rfin outp outn ib_cb ib_ce stby vdd_cell 0 balun
Xlp vdd_p outp coil l=278p
Xrp vdd_p outp 0 rppd w=2e-6 l=2.55e-6 m=1 b=0
Xln vdd_n outn coil l=272p
Xrn vdd_n outn 0 rppd w=2e-6 l=2.44e-6 m=1 b=0
Xvp1 outp vga 0 vga_input
Xvp2 outp vga 0 vga_input
Xvn1 outn vga 0 vga_input
Xvn2 outn vga 0 vga_input

.control
tran 10p 60n 0 10p
let total = i(vcell) + i(vloadp) + i(vloadn)
let common_base = i(vloadp)
let common_emitter = i(vloadn)
meas tran idd_standby avg total from=15n to=20n
meas tran idd_active avg total from=55n to=60n
meas tran ice_standby avg common_emitter from=15n to=20n
meas tran icb_standby avg common_base from=15n to=20n
meas tran ice_final avg common_emitter from=55n to=60n
meas tran ice_peak max common_emitter from=20n to=60n
let error = abs(common_emitter/ice_final - 1)
meas tran tsettle when error=0.06 cross=last
let idd_standby_ma = idd_standby*1e3
let idd_active_ma = idd_active*1e3
let icb_standby_ma = icb_standby*1e3
let ice_standby_ua = ice_standby*1e6
let ice_active_ma = ice_final*1e3
let ice_overshoot = ice_peak/ice_final
let wake_ns = (tsettle - 20n)*1e9
echo "idd_standby_ma = $&idd_standby_ma"
echo "idd_active_ma = $&idd_active_ma"
echo "icb_standby_ma = $&icb_standby_ma"
echo "ice_standby_ua = $&ice_standby_ua"
echo "ice_active_ma = $&ice_active_ma"
echo "ice_overshoot = $&ice_overshoot"
echo "wake_ns = $&wake_ns"
.endc
.end
