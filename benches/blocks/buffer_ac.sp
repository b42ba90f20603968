* buffer: input match, input impedance and gain from 26.5 to 29.5 GHz

* HYBRID PORT STAND-IN
* The ideal 260 pH coil cancels the buffer input capacitance, as the hybrid does by shrinking its own shunt capacitor.
Vh src 0 dc 0 ac 2
Rh src h3 50
Lh h3 0 260p
Vsense h3 in 0

* BUFFER AND OUTPUT NETWORK
Vdd vdd 0 {vdd}
* reference follows absolute temperature, as the bias cell gives it
Bib vdd ib i = 100u*(temper+273.15)/300.15
Vstby stby 0 0
Xdut in out ib stby vdd 0 buffer
Xlo vdd out coil l=250p
Xco out rfout cap_cmim w=7e-6 l=7e-6 m=1
Rl rfout 0 50

.control
ac lin 13 26.5e9 29.5e9
let s11 = db(2*v(h3)/v(src) - 1)
let s21 = db(v(rfout))
let yin = i(vsense)/v(in)
let cin = imag(yin[6])/(2*pi*28e9)

* 28 GHz is point 6 of the sweep
let s11_db = vecmax(s11)
let s21_db = s21[6]
let s21_min_db = vecmin(s21)
let rin_ohm = 1/real(yin[6])
let cin_ff = cin*1e15
let s11_real_db = db(abs((rin_ohm - 50)/(rin_ohm + 50)))
echo "s11_db = $&s11_db"
echo "s21_db = $&s21_db"
echo "s21_min_db = $&s21_min_db"
echo "rin_ohm = $&rin_ohm"
echo "cin_ff = $&cin_ff"
echo "s11_real_db = $&s11_real_db"
.endc
.end
