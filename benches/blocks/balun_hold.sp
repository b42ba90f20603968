* balun: common-emitter base level in standby against active, and the supply headroom of the references

* ACTIVE
Vdd vdd 0 {vdd}
Icb vdd ib_cb 25u
Ice vdd ib_ce 25u
Vstby stby 0 0
Xchoke rfin 0 coil l=650p
Rs rfin 0 50
Xdut rfin outp outn ib_cb ib_ce stby vdd 0 balun
Xlp vdd outp coil l=278p
Xln vdd outn coil l=272p

* STANDBY, REFERENCE TRICKLE AT 5 %
Vdds vdds 0 {vdd}
Icbs vdds ib_cbs 25u
Ices vdds ib_ces 1.25u
Xchokes rfins 0 coil l=650p
Rss rfins 0 50
Xdus rfins outps outns ib_cbs ib_ces vdds vdds 0 balun
Xlps vdds outps coil l=278p
Xlns vdds outns coil l=272p

.control
op
let hold_step_mv = 1000*(v(xdus.base_ce) - v(xdut.base_ce))
let headroom_cb_v = v(vdd) - v(ib_cb)
let headroom_ce_v = v(vdd) - v(ib_ce)
let icb_ma = 1000*(-i(vdd) - 50u)
let standby_ma = -1000*i(vdds)
echo "hold_step_mv = $&hold_step_mv"
echo "headroom_cb_v = $&headroom_cb_v"
echo "headroom_ce_v = $&headroom_ce_v"
echo "idd_active_ma = $&icb_ma"
echo "idd_standby_ma = $&standby_ma"
.endc
.end
