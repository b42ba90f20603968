* comparator input-referred noise from .noise on the preamplifier, latch in reset
.param vcm=0.45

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
Xqdet ib_det ib_det 0 0 npn13G2 Nx=1

* SOURCES WITHOUT NOISE, LIVE THROUGH 20 KOHM AND HELD ON ITS CAP
Vin src 0 dc {vcm} ac 1
Rlive src live 20k noisy=0
Vheld hsrc 0 dc {vcm}
Rheld hsrc held 1e9 noisy=0
Chold held 0 294f
Xstb strobe 0 vddd 0 sg13g2_buf_2
Xdut live held strobe out ib_cmp vdd 0 comparator

.control
ac dec 10 1e3 1e10
let gain = mag(v(xdut.pre_a)-v(xdut.pre_b))
let g0 = gain[0]
meas ac f3db when gain=g0/sqrt(2) fall=1
echo "preamp_gain = $&g0"
echo "preamp_bandwidth_hz = $&f3db"
noise v(xdut.pre_a,xdut.pre_b) vin dec 20 1e3 1e10
setplot noise2
let out_rms = onoise_total
setplot ac1
let noise_uv = noise2.out_rms/g0*1e6
echo "noise_input_rms_uv = $&noise_uv"
.endc
.end
