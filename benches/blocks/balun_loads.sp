* balun with its rsil loads: match, gain and output balance from 26.5 to 29.5 GHz, active and standby

* VGA INPUT STAND-IN
* One selected and one cut npn13G2 Nx=5, each behind its own 0.5 pF coupling cap.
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

* SUPPLY
Vdd vdd 0 {vdd}

* ACTIVE
Va src_a 0 dc 0 ac 2
Rsa src_a rfin_a 50
Xchoke_a rfin_a 0 coil l=650p
Icb_a vdd ib_cb_a 25u
Ice_a vdd ib_ce_a 25u
Vstby_a stby_a 0 0
Xdut_a rfin_a outp_a outn_a ib_cb_a ib_ce_a stby_a vdd 0 balun
Xlp_a vdd outp_a coil l=278p
Xrp_a vdd outp_a 0 rsil w=1e-6 l=50e-6 m=1 b=0
Xln_a vdd outn_a coil l=272p
Xrn_a vdd outn_a 0 rsil w=1e-6 l=48e-6 m=1 b=0
Xvp1_a outp_a vdd 0 vga_input
Xvp2_a outp_a vdd 0 vga_input
Xvn1_a outn_a vdd 0 vga_input
Xvn2_a outn_a vdd 0 vga_input

* STANDBY
Vs src_s 0 dc 0 ac 2
Rss src_s rfin_s 50
Xchoke_s rfin_s 0 coil l=650p
Icb_s vdd ib_cb_s 25u
Ice_s vdd ib_ce_s 1.25u
Vstby_s stby_s 0 {vdd}
Xdut_s rfin_s outp_s outn_s ib_cb_s ib_ce_s stby_s vdd 0 balun
Xlp_s vdd outp_s coil l=278p
Xrp_s vdd outp_s 0 rsil w=1e-6 l=50e-6 m=1 b=0
Xln_s vdd outn_s coil l=272p
Xrn_s vdd outn_s 0 rsil w=1e-6 l=48e-6 m=1 b=0
Xvp1_s outp_s vdd 0 vga_input
Xvp2_s outp_s vdd 0 vga_input
Xvn1_s outn_s vdd 0 vga_input
Xvn2_s outn_s vdd 0 vga_input

.control
ac lin 13 26.5e9 29.5e9
let s11_a = db(2*v(rfin_a)/v(src_a) - 1)
let s11_s = db(2*v(rfin_s)/v(src_s) - 1)
let gain_p = db(v(outp_a))
let gain_n = db(v(outn_a))
let phase = 180/pi*cph(v(outp_a)/v(outn_a))

* 28 GHz is point 6 of the sweep
let s11_active_db = vecmax(s11_a)
let s11_standby_db = vecmax(s11_s)
let gain_p_db = gain_p[6]
let gain_n_db = gain_n[6]
let gain_min_db = vecmin(gain_p)
if vecmin(gain_n) < gain_min_db
  let gain_min_db = vecmin(gain_n)
end
let imbalance_db = gain_p[6] - gain_n[6]
let imbalance_deg = phase[6] - 180
if imbalance_deg < -180
  let imbalance_deg = imbalance_deg + 360
end
echo "s11_active_db = $&s11_active_db"
echo "s11_standby_db = $&s11_standby_db"
echo "gain_p_db = $&gain_p_db"
echo "gain_n_db = $&gain_n_db"
echo "gain_min_db = $&gain_min_db"
echo "imbalance_db = $&imbalance_db"
echo "imbalance_deg = $&imbalance_deg"
.endc
.end
