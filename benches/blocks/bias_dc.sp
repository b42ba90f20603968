* bias cell currents, active and standby
.param tw=300n

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 50u
Rref iref 0 1meg

* CONTROL THROUGH KIT BUFFERS
Vstby stby_d 0 pwl(0 0 {tw} 0 {tw+0.1n} {vdd} {2*tw} {vdd} {2*tw+0.1n} 0)
Vdet det_d 0 pwl(0 {vdd} {2*tw} {vdd} {2*tw+0.1n} 0)
Vbal4 bal4_d 0 {vdd}
Xbs stby stby_d vddd 0 sg13g2_buf_2
Xbd det_en det_d vddd 0 sg13g2_buf_2
Xb4 bal4 bal4_d vddd 0 sg13g2_buf_2
Xb3 bal3 0 vddd 0 sg13g2_buf_2
Xb2 bal2 0 vddd 0 sg13g2_buf_2
Xb1 bal1 0 vddd 0 sg13g2_buf_2
Xb0 bal0 0 vddd 0 sg13g2_buf_2

Xdut iref stby bal0 bal1 bal2 bal3 bal4 det_en ib_cb ib_ce ib_buf iu_i iu_q ibf_i ibf_q ib_det ib_cmp vdd 0 bias

* SOURCED LOADS, NPN REFERENCE DIODES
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

* SUNK LOADS, PMOS REFERENCE DIODES
Vmii nii iu_i 0
Vmiq niq iu_q 0
Vmfi nfi ibf_i 0
Vmfq nfq ibf_q 0
Xpii nii nii vddl vddl sg13_lv_pmos w=8u l=0.5u ng=4 as=1.45p ad=1.45p ps=11.5u pd=11.5u
Xpiq niq niq vddl vddl sg13_lv_pmos w=8u l=0.5u ng=4 as=1.45p ad=1.45p ps=11.5u pd=11.5u
Xpfi nfi nfi vddl vddl sg13_lv_pmos w=20u l=0.5u ng=10 as=3.2p ad=3.2p ps=25u pd=25u
Xpfq nfq nfq vddl vddl sg13_lv_pmos w=20u l=0.5u ng=10 as=3.2p ad=3.2p ps=25u pd=25u

.control
tran 0.1n 900n
let isrc = i(vmcb)+i(vmce)+i(vmbuf)+i(vmdet)+i(vmcmp)
let idd = -i(vdd)
let iown = idd-isrc
foreach phase 1 2 3
  if $phase = 1
    set tag = active
  end
  if $phase = 2
    set tag = standby
  end
  if $phase = 3
    set tag = active_det_off
  end
  let t2 = $phase*300e-9
  let t1 = t2-40e-9
  meas tran cb avg i(vmcb) from=$&t1 to=$&t2
  meas tran ce avg i(vmce) from=$&t1 to=$&t2
  meas tran buf avg i(vmbuf) from=$&t1 to=$&t2
  meas tran det avg i(vmdet) from=$&t1 to=$&t2
  meas tran cmp avg i(vmcmp) from=$&t1 to=$&t2
  meas tran ii avg i(vmii) from=$&t1 to=$&t2
  meas tran iq avg i(vmiq) from=$&t1 to=$&t2
  meas tran fi avg i(vmfi) from=$&t1 to=$&t2
  meas tran fq avg i(vmfq) from=$&t1 to=$&t2
  meas tran ddt avg idd from=$&t1 to=$&t2
  meas tran own avg iown from=$&t1 to=$&t2
  meas tran irefv avg v(iref) from=$&t1 to=$&t2
  let v = cb*1e6
  echo "ib_cb_{$tag}_ua = $&v"
  let v = ce*1e6
  echo "ib_ce_{$tag}_ua = $&v"
  let v = buf*1e6
  echo "ib_buf_{$tag}_ua = $&v"
  let v = det*1e6
  echo "ib_det_{$tag}_ua = $&v"
  let v = cmp*1e6
  echo "ib_cmp_{$tag}_ua = $&v"
  let v = ii*1e6
  echo "iu_i_{$tag}_ua = $&v"
  let v = iq*1e6
  echo "iu_q_{$tag}_ua = $&v"
  let v = fi*1e6
  echo "ibf_i_{$tag}_ua = $&v"
  let v = fq*1e6
  echo "ibf_q_{$tag}_ua = $&v"
  let v = ddt*1e6
  echo "idd_bias_{$tag}_ua = $&v"
  let v = own*1e6
  echo "idd_own_{$tag}_ua = $&v"
  let v = irefv
  echo "v_iref_{$tag}_v = $&v"
end

* ACTIVE CURRENT AGAINST NOMINAL
let k = 0
foreach branch vmcb vmce vmbuf vmdet vmcmp vmii vmiq vmfi vmfq
  let nominal = 25u
  if k = 2
    let nominal = 100u
  end
  if k = 3 | k = 4
    let nominal = 20u
  end
  if k = 5 | k = 6
    let nominal = 10u
  end
  meas tran ibranch avg i($branch) from=260n to=300n
  let ratio = ibranch/nominal
  echo "{$branch}_of_nominal = $&ratio"
  let k = k+1
end

meas tran vce avg v(nce) from=260n to=300n
meas tran vbuf avg v(nbuf) from=260n to=300n
meas tran vii avg v(nii) from=260n to=300n
meas tran vfi avg v(nfi) from=260n to=300n
echo "v_load_ce_v = $&vce"
echo "v_load_buf_v = $&vbuf"
echo "v_load_iu_i_v = $&vii"
echo "v_load_ibf_i_v = $&vfi"
.endc
.end
