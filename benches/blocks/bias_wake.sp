* bias cell wake from a long standby, every branch against its active operating point
.param tfall=50n stby_before=1

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 50u
Rref iref 0 1meg

* CONTROL THROUGH KIT BUFFERS
Vstby stby_d 0 pwl(0 {stby_before*vdd} {tfall} {stby_before*vdd} {tfall+0.05n} 0)
Xbs stby stby_d vddd 0 sg13g2_buf_2
Xbd det_en vddd vddd 0 sg13g2_buf_2
Xb4 bal4 vddd vddd 0 sg13g2_buf_2
Xb3 bal3 0 vddd 0 sg13g2_buf_2
Xb2 bal2 0 vddd 0 sg13g2_buf_2
Xb1 bal1 0 vddd 0 sg13g2_buf_2
Xb0 bal0 0 vddd 0 sg13g2_buf_2

Xdut iref stby bal0 bal1 bal2 bal3 bal4 det_en ib_cb ib_ce ib_buf iu_i iu_q ibf_i ibf_q ib_det ib_cmp vdd 0 bias

* SOURCED LOADS
Vmcb ib_cb ncb 0
Vmce ib_ce nce 0
Vmbuf ib_buf nbuf 0
Vmdet ib_det ndet 0
Vmcmp ib_cmp ncmp 0
Xqcb ncb ncb 0 0 npn13G2 Nx=1
Xqce nce nce 0 0 npn13G2 Nx=1
Xqbuf nbuf nbuf 0 0 npn13G2 Nx=1
Xqdet ndet ndet 0 0 npn13G2 Nx=1
Xqcmp ncmp ncmp 0 0 npn13G2 Nx=1

* SUNK LOADS
Vmii nii iu_i 0
Vmiq niq iu_q 0
Vmfi nfi ibf_i 0
Vmfq nfq ibf_q 0
Xpii nii nii vddl vddl sg13_lv_pmos w=8u l=0.5u ng=4 as=1.45p ad=1.45p ps=11.5u pd=11.5u
Xpiq niq niq vddl vddl sg13_lv_pmos w=8u l=0.5u ng=4 as=1.45p ad=1.45p ps=11.5u pd=11.5u
Xpfi nfi nfi vddl vddl sg13_lv_pmos w=20u l=0.5u ng=10 as=3.2p ad=3.2p ps=25u pd=25u
Xpfq nfq nfq vddl vddl sg13_lv_pmos w=20u l=0.5u ng=10 as=3.2p ad=3.2p ps=25u pd=25u

* The final value is the active operating point, not the end of the record: a gate line that relaxes
* over microseconds looks settled in any short window.
.control
save vmcb#branch vmce#branch vmbuf#branch vmdet#branch vmcmp#branch vmii#branch vmiq#branch vmfi#branch vmfq#branch
+ v(xdut.nu) v(xdut.nfn) v(stby)
tran 0.05n 2.05u 0 1n
alterparam stby_before=0
reset
op
setplot tran1
meas tran tstart when v(stby)=0.6 fall=1
let at20 = tstart + 20n
let worst = 0
foreach branch vmcb vmce vmbuf vmdet vmcmp vmii vmiq vmfi vmfq
  let error = abs({$branch}#branch/op1.{$branch}#branch-1)
  meas tran error20 find error at=$&at20
  meas tran errend find error at=2.05u
  if errend < 0.01
    meas tran tlast when error=0.01 cross=last
    let settle = (tlast-tstart)*1e9
  else
    let settle = 2000
    echo "$branch is still 1 % or more off its active value at the end of the record"
  end
  let error20_pct = 100*error20
  echo "wake_{$branch}_ns = $&settle"
  echo "error_20ns_{$branch}_pct = $&error20_pct"
  if settle > worst
    let worst = settle
  end
end
foreach line nu nfn
  meas tran line20 find v(xdut.$line) at=$&at20
  let shift = 1000*(line20 - op1.v(xdut.$line))
  echo "line_{$line}_20ns_mv = $&shift"
end
echo "wake_worst_ns = $&worst"
.endc
.end
