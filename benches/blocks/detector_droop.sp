* detector sample and hold, settling, charge injection and droop with the comparator strobing
.param arf=0.0631

* SUPPLIES AND BIAS CELL
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 50u
Rref iref 0 1meg
Xbs stby 0 vddd 0 sg13g2_buf_2
Xbd det_en vddd vddd 0 sg13g2_buf_2
Xbias iref stby 0 0 0 0 0 det_en ncb nce nbuf niu niu nbf nbf ib_det ib_cmp vdd 0 bias
Xqcb ncb ncb 0 0 npn13G2 Nx=1
Xqce nce nce 0 0 npn13G2 Nx=1
Xqbuf nbuf nbuf 0 0 npn13G2 Nx=1
Xpiu niu niu vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.45p ad=1.45p ps=11.5u pd=11.5u
Xpbf nbf nbf vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=3.2p ad=3.2p ps=25u pd=25u

* RF AT RFOUT, -14 DBM, 50 OHM SOURCE AND LOAD
Brf src 0 v=2*{arf}*sin(2*pi*28e9*time)
Rsrc src rfout 50
Rload rfout 0 50

* SAMPLE 100 NS, THEN STROBE AT 20 MHZ
Vsmp smp 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0)
Xbsmp sample smp vddd 0 sg13g2_buf_2
Vstb stb 0 pulse(0 {vdd} 145n 0.1n 0.1n 25n 50n)
Xbstb strobe stb vddd 0 sg13g2_buf_2

Xdut rfout sample live held ib_det vdd 0 detector
Xcmp live held strobe out ib_cmp vdd 0 comparator

.control
tran 3p 140n 0 3p
meas tran lv avg v(live) from=110n to=119n
meas tran hd_closed avg v(held) from=110n to=119n
meas tran hd_open avg v(held) from=130n to=139n
let settle = (hd_closed-lv)*1e6
let inject = (hd_open-hd_closed)*1e6
echo "live_v = $&lv"
echo "held_minus_live_sampling_uv = $&settle"
echo "charge_injection_uv = $&inject"
let error = abs(v(held)-v(live))
meas tran tset when error=1e-3 cross=last from=21n to=119n
let tau = (tset-20e-9)*1e9
echo "held_within_1mv_ns = $&tau"

* droop over 2 us without the tone, strobing
alterparam arf = 0
reset
tran 0.2n 2.2u 0 0.2n
meas tran h0 avg v(held) from=130n to=140n
meas tran h1 avg v(held) from=2130n to=2140n
let droop = (h1-h0)*1e6
echo "droop_2us_uv = $&droop"
meas tran lv0 avg v(live) from=130n to=140n
echo "live_no_rf_v = $&lv0"
.endc
.end
