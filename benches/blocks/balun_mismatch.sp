* balun: output balance with linear VGA loads, so that mismatch samples show the balun's own share

* VGA INPUT STAND-IN
* 1.86 mS and 51 fF, the admittance at 28 GHz of the transistor stand-in of balun_ac at typ_1p20V_27C.
.subckt vga_linear in vss
R1 in vss 536
C1 in vss 51f
.ends

Vdd vdd 0 {vdd}
Va src 0 dc 0 ac 2
Rs src rfin 50
Xchoke rfin 0 coil l=650p
Icb vdd ib_cb 25u
Ice vdd ib_ce 25u
Vstby stby 0 0
Xdut rfin outp outn ib_cb ib_ce stby vdd 0 balun
Xlp vdd outp coil l=278p
Xrp vdd outp 0 rppd w=2e-6 l=2.55e-6 m=1 b=0
Xln vdd outn coil l=272p
Xrn vdd outn 0 rppd w=2e-6 l=2.44e-6 m=1 b=0
Xvp1 outp 0 vga_linear
Xvp2 outp 0 vga_linear
Xvn1 outn 0 vga_linear
Xvn2 outn 0 vga_linear

.control
ac lin 1 28e9 28e9
let imbalance_db = db(v(outp)) - db(v(outn))
let phase = 180/pi*cph(v(outp)/v(outn)) - 180
if phase < -180
  let phase = phase + 360
end
let imbalance_deg = phase
let gain_p_db = db(v(outp))
let gain_n_db = db(v(outn))
echo "gain_p_db = $&gain_p_db"
echo "gain_n_db = $&gain_n_db"
echo "imbalance_db = $&imbalance_db"
echo "imbalance_deg = $&imbalance_deg"
.endc
.end
