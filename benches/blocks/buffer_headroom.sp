* buffer: current ratio with the bias cell on its own 1.32 V supply, so that its output has headroom

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vddb vddb 0 1.32
Vload vdd vdd_load 0
Iref 0 iref 50u

* CONTROL THROUGH KIT BUFFERS
Xbs stby 0 vddd 0 sg13g2_buf_2
Xbd det_en vddd vddd 0 sg13g2_buf_2
Xb4 bal4 vddd vddd 0 sg13g2_buf_2
Xb3 bal3 0 vddd 0 sg13g2_buf_2
Xb2 bal2 0 vddd 0 sg13g2_buf_2
Xb1 bal1 0 vddd 0 sg13g2_buf_2
Xb0 bal0 0 vddd 0 sg13g2_buf_2

Xbias iref stby bal0 bal1 bal2 bal3 bal4 det_en ib_cb ib_ce ib_buf_b iu_i iu_q ibf_i ibf_q ib_det ib_cmp vddb 0 bias

* OTHER BIAS OUTPUTS ON REFERENCE DIODES
Xqcb ib_cb ib_cb 0 0 npn13G2 Nx=1
Xqce ib_ce ib_ce 0 0 npn13G2 Nx=1
Xqdet ib_det ib_det 0 0 npn13G2 Nx=1
Xqcmp ib_cmp ib_cmp 0 0 npn13G2 Nx=1
Xpii iu_i iu_i vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.45p ad=1.45p ps=11.5u pd=11.5u
Xpiq iu_q iu_q vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.45p ad=1.45p ps=11.5u pd=11.5u
Xpfi ibf_i ibf_i vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=3.2p ad=3.2p ps=25u pd=25u
Xpfq ibf_q ibf_q vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=3.2p ad=3.2p ps=25u pd=25u

* BUFFER WITH ITS HYBRID PORT AND OUTPUT NETWORK
Vmbuf ib_buf_b ib_buf 0
Rh in 0 50
Xdut in out ib_buf stby vdd 0 buffer
Xlo vdd_load out coil l=250p
Xco out rfout cap_cmim w=7e-6 l=7e-6 m=1
Rl rfout 0 50

.control
op
let iref_ua = i(vmbuf)*1e6
let ic_ma = i(vload)*1e3
let ratio = i(vload)/i(vmbuf)
let ratio_error = ratio/45 - 1
echo "iref_ua = $&iref_ua"
echo "ic_ma = $&ic_ma"
echo "ratio = $&ratio"
echo "ratio_error = $&ratio_error"
.endc
.end
