* bias cell ptat branches against I(27 C) x T/300.15 K x R_rppd(typ)/R_rppd(corner)

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 50u
Rref iref 0 1meg

* CONTROL THROUGH KIT BUFFERS, ACTIVE, WORD 16
Xbs stby 0 vddd 0 sg13g2_buf_2
Xbd det_en vddd vddd 0 sg13g2_buf_2
Xb4 bal4 vddd vddd 0 sg13g2_buf_2
Xb3 bal3 0 vddd 0 sg13g2_buf_2
Xb2 bal2 0 vddd 0 sg13g2_buf_2
Xb1 bal1 0 vddd 0 sg13g2_buf_2
Xb0 bal0 0 vddd 0 sg13g2_buf_2

Xdut iref stby bal0 bal1 bal2 bal3 bal4 det_en ib_cb ib_ce ib_buf iu_i iu_q ibf_i ibf_q ib_det ib_cmp vdd 0 bias

* SOURCED LOADS
Vmbuf ib_buf nbuf 0
Xqcb ib_cb ib_cb 0 0 npn13G2 Nx=1
Xqce ib_ce ib_ce 0 0 npn13G2 Nx=1
Xqbuf nbuf nbuf 0 0 npn13G2 Nx=1
Xqdet ib_det ib_det 0 0 npn13G2 Nx=1
Xqcmp ib_cmp ib_cmp 0 0 npn13G2 Nx=1

* SUNK LOADS
Vmii nii iu_i 0
Vmiq niq iu_q 0
Vmfi nfi ibf_i 0
Vmfq nfq ibf_q 0
Xpii nii nii vddl vddl sg13_lv_pmos w=8u l=0.5u ng=4 as=1.45p ad=1.45p ps=11.5u pd=11.5u
Xpiq niq niq vddl vddl sg13_lv_pmos w=8u l=0.5u ng=4 as=1.45p ad=1.45p ps=11.5u pd=11.5u
Xpfi nfi nfi vddl vddl sg13_lv_pmos w=20u l=0.5u ng=10 as=3.2p ad=3.2p ps=25u pd=25u
Xpfq nfq nfq vddl vddl sg13_lv_pmos w=20u l=0.5u ng=10 as=3.2p ad=3.2p ps=25u pd=25u

* RPPD SAMPLES AND TEMPERATURE
* The long sample follows the sheet resistance and sets the target. The short one has the VGA load's
* geometry, whose contacts (a quarter of it) do not follow the corner.
Vr rtop 0 0.1
Xrs rtop 0 0 rppd w=0.5e-6 l=164e-6 m=1 b=0
Vrl rload 0 0.1
Xrl rload 0 0 rppd w=6e-6 l=0.75e-6 m=1 b=0
Btemp tk 0 V=temper+273.15

.control
tran 0.5n 200n
meas tran tk avg v(tk) from=150n to=200n
meas tran ir avg i(vr) from=150n to=200n
meas tran irl avg i(vrl) from=150n to=200n
let r = -0.1/ir
let rl = -0.1/irl
let r27 = 83421.3
let rl27 = 44.1022
let scale = tk/300.15*r27/r
let rload_ratio = rl27/rl
echo "temp_k = $&tk"
echo "r_sheet_sample_ohm = $&r"
echo "r_load_sample_ohm = $&rl"
echo "ptat_scale = $&scale"
echo "load_over_sheet = $&rload_ratio"
let worst = 0
let k = 0
foreach branch vmii vmiq vmfi vmfq vmbuf
  let nominal = 10u
  if k = 2 | k = 3
    let nominal = 25u
  end
  if k = 4
    let nominal = 100u
  end
  let k = k+1
  meas tran ibranch avg i($branch) from=150n to=200n
  let ua = ibranch*1e6
  let ratio = ibranch/(nominal*scale)
  let dev = abs(ratio-1)
  echo "{$branch}_ua = $&ua"
  echo "{$branch}_of_target = $&ratio"
  if dev > worst
    let worst = dev
  end
end
let worst = worst*100
echo "ptat_worst_error_pct = $&worst"
.endc
.end
