* comparator decisions at +-1 mV and +-5 mV, live against a held cap, both orders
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

* LIVE THROUGH THE DETECTOR OUTPUT RESISTANCE, HELD ON THE SAMPLE CAP
Vlive src 0 pwl(0 {vcm} 25n {vcm} 25.1n {vcm+5m} 75n {vcm+5m} 75.1n {vcm+1m} 125n {vcm+1m} 125.1n {vcm-1m} 175n {vcm-1m} 175.1n {vcm-5m})
Rlive src live 20k
Chold held 0 294f
Shold src held hctl 0 swmod
Vhctl hctl 0 pwl(0 1 20n 1 20.1n 0)
.model swmod sw vt=0.5 vh=0.1 ron=100 roff=1e15

* STROBE THROUGH A KIT BUFFER, RISES 20 NS AFTER EACH STEP
Vstb stb 0 pulse(0 {vdd} 45n 0.1n 0.1n 25n 50n)
Xbstb strobe stb vddd 0 sg13g2_buf_2

* BOTH ORDERS
Xlh live held strobe out_lh ib_cmp vdd 0 comparator
Xhl held live strobe out_hl ib_cmp2 vdd 0 comparator
Iib2 vdd ib_cmp2 20u
Cload1 out_lh 0 5f
Cload2 out_hl 0 5f

.control
let errors = 0
foreach cm 0.3 0.45 0.6
  alterparam vcm = $cm
  reset
  tran 0.05n 220n
  let k = 0
  foreach diff 5 1 -1 -5
    let tread = 45e-9+k*50e-9+5e-9
    meas tran dlh find v(out_lh) at=$&tread
    meas tran dhl find v(out_hl) at=$&tread
    let want = $diff gt 0
    let got_lh = dlh gt 0.6
    let got_hl = dhl lt 0.6
    echo "decision_cm{$cm}_diff{$diff}mv_live_on_inp = $&got_lh"
    echo "decision_cm{$cm}_diff{$diff}mv_live_on_inn = $&got_hl"
    if got_lh ne want
      let errors = errors+1
    end
    if got_hl ne want
      let errors = errors+1
    end
    let k = k+1
  end
  meas tran hstart find v(held) at=44n
  meas tran hend find v(held) at=194n
  let kick = (hend-hstart)*1e6
  echo "held_shift_three_strobes_cm{$cm}_uv = $&kick"
  meas tran tdel trig v(strobe) val=0.6 rise=3 targ v(out_lh) val=0.6 fall=1
  let td = tdel*1e9
  echo "delay_cm{$cm}_ns = $&td"
end
echo "decision_errors = $&errors"
.endc
.end
