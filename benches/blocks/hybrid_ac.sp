* hybrid: through and coupled paths at 28 GHz between 50 ohm ports

* PORTS
Vi si 0 dc 0 ac 2
Ri si h1 50
Vq sq 0 dc 0 ac 0
Rq sq h2 50
Ro h3 0 50
Xh h1 h2 h3 0 hybrid

.control
ac lin 7 26.5e9 29.5e9
let s31 = v(h3)
let s11 = v(h1) - 1
alter vi acmag=0
alter vq acmag=2
ac lin 7 26.5e9 29.5e9
let s32 = v(h3)
let s22 = v(h2) - 1
let imbalance = db(ac2.s32) - db(ac1.s31)
let quadrature = 180/pi*(cph(ac2.s32) - cph(ac1.s31))
let through = db(ac1.s31)
let match_i = db(ac1.s11)
let match_q = db(ac2.s22)
let through_db = through[3]
let imbalance_db = imbalance[3]
let quadrature_deg = quadrature[3]
let s11_i_db = match_i[3]
let s22_q_db = match_q[3]
echo "through_db = $&through_db"
echo "imbalance_db = $&imbalance_db"
echo "quadrature_deg = $&quadrature_deg"
echo "s11_i_db = $&s11_i_db"
echo "s22_q_db = $&s22_q_db"
.endc
.end
