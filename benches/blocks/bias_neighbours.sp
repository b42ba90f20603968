* bias cell into its real consumers, active, standby and wake
.param twake=600n

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 50u
Rref iref 0 1meg

* CONTROL THROUGH KIT BUFFERS, WORD 16, FULL CODES
Vstby stby_d 0 pwl(0 0 300n 0 300.05n {vdd} {twake} {vdd} {twake+0.05n} 0)
Xbs stby stby_d vddd 0 sg13g2_buf_2
Xbd det_en vddd vddd 0 sg13g2_buf_2
Xb4 bal4 vddd vddd 0 sg13g2_buf_2
Xb3 bal3 0 vddd 0 sg13g2_buf_2
Xb2 bal2 0 vddd 0 sg13g2_buf_2
Xb1 bal1 0 vddd 0 sg13g2_buf_2
Xb0 bal0 0 vddd 0 sg13g2_buf_2
Xbc code vddd vddd 0 sg13g2_buf_2
Xbsg sign 0 vddd 0 sg13g2_buf_2

Xdut iref stby bal0 bal1 bal2 bal3 bal4 det_en ib_cb ib_ce ib_buf iu_i iu_q ibf_i ibf_q ib_det ib_cmp vdd 0 bias

* CONSUMERS, EACH BRANCH THROUGH AN AMMETER
Vmcb ib_cb ncb 0
Vmce ib_ce nce 0
Vmbuf ib_buf nbuf 0
Vmdet ib_det ndet 0
Vmcmp ib_cmp ncmp 0
Vmii nii iu_i 0
Vmiq niq iu_q 0
Vmfi nfi ibf_i 0
Vmfq nfq ibf_q 0

Rrfin rfin 0 50
Xchoke rfin 0 coil l=300p
Ccin rfin bin 1p
Xbalun bin outp outn ncb nce stby vdd 0 balun
Xlp outp vdd coil l=300p
Xln outn vdd coil l=300p
Xdaci nii code code code code idaci vdd 0 dac4
Xdacq niq code code code code idacq vdd 0 dac4
Xvgai outp outn vgai idaci sign code nfi stby vdd 0 vga
Xvgaq outp outn vgaq idacq sign code nfq stby vdd 0 vga
Xli vgai vdd coil l=300p
Xlq vgaq vdd coil l=300p
Xbuf bufin bufout nbuf stby vdd 0 buffer
Rbufin bufin 0 1g
Xlb bufout vdd coil l=300p
Xdet rfout 0 live held ndet vdd 0 detector
Rrfout rfout 0 50
Xcmp live held 0 out ncmp vdd 0 comparator

.control
tran 0.05n 700n 0 0.05n
foreach branch vmcb vmce vmbuf vmdet vmcmp vmii vmiq vmfi vmfq
  meas tran iact avg i($branch) from=260n to=300n
  meas tran istb avg i($branch) from=560n to=600n
  let a = iact*1e6
  let s = istb*1e6
  echo "{$branch}_active_ua = $&a"
  echo "{$branch}_standby_ua = $&s"
end
meas tran tstart when v(stby)=0.6 fall=1
let worst = 0
foreach branch vmcb vmce vmbuf vmdet vmcmp vmii vmiq
  meas tran final avg i($branch) from=680n to=700n
  let error = abs(i($branch)/final-1)
  meas tran tlast when error=0.01 cross=last
  let settle = (tlast-tstart)*1e9
  echo "wake_{$branch}_ns = $&settle"
end
foreach node ncb nce nbuf ndet ncmp nii niq nfi nfq
  meas tran vnode avg v($node) from=260n to=300n
  echo "v_{$node}_active_v = $&vnode"
end
.endc
.end
