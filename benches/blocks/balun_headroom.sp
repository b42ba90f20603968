* balun: reference currents drawn from the bias cell at the balun's own reference voltages

* BIAS CELL, OTHER BRANCHES INTO FIXED LOADS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Vstby stby 0 0
Vbal bal4 0 {vdd}
Xbias iref stby 0 0 0 0 bal4 0 ib_cb_s ib_ce_s ib_buf iu_i iu_q ibf_i ibf_q ib_det ib_cmp vdd 0 bias
Vbuf ib_buf 0 0.85
Viu iu_i 0 0.6
Viq iu_q 0 0.6
Vfi ibf_i 0 0.8
Vfq ibf_q 0 0.8
Vdet ib_det 0 0.6
Vcmp ib_cmp 0 0.6

* BALUN
Vcb ib_cb_s ib_cb 0
Vce ib_ce_s ib_ce 0
Xchoke rfin 0 coil l=650p
Rs rfin 0 50
Xdut rfin outp outn ib_cb ib_ce stby vdd 0 balun
Xlp vdd outp coil l=278p
Xln vdd outn coil l=272p

.control
op
let ib_cb_ua = 1e6*i(vcb)
let ib_ce_ua = 1e6*i(vce)
let vds_cb_v = v(vdd) - v(ib_cb)
let vds_ce_v = v(vdd) - v(ib_ce)
echo "ib_cb_ua = $&ib_cb_ua"
echo "ib_ce_ua = $&ib_ce_ua"
echo "vds_cb_v = $&vds_cb_v"
echo "vds_ce_v = $&vds_ce_v"
.endc
.end
