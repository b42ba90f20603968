* detector slope at 28 GHz, staircase of RFOUT levels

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
Xqcmp ib_cmp ib_cmp 0 0 npn13G2 Nx=1

* RF AT RFOUT, 50 OHM SOURCE AND LOAD
Vamp amp 0 pwl(0 0 9.9e-09 0 1e-08 0.019953 1.595e-08 0.019953 1.6e-08 0.022387 2.195e-08 0.022387 2.2e-08 0.025119 2.795e-08 0.025119 2.8e-08 0.028184 3.395e-08 0.028184 3.4e-08 0.031623 3.995e-08 0.031623 4e-08 0.035481 4.595e-08 0.035481 4.6e-08 0.039811 5.195e-08 0.039811 5.2e-08 0.044668 5.795e-08 0.044668 5.8e-08 0.050119 6.395e-08 0.050119 6.4e-08 0.056234 6.995e-08 0.056234 7e-08 0.063096 7.595e-08 0.063096 7.6e-08 0.070795 8.195e-08 0.070795 8.2e-08 0.079433 8.795e-08 0.079433 8.8e-08 0.089125 9.395e-08 0.089125 9.4e-08 0.1 9.995e-08 0.1 1e-07 0.1122 1.0595e-07 0.1122 1.06e-07 0.12589 1.1195e-07 0.12589 1.12e-07 0.14125 1.1795e-07 0.14125 1.18e-07 0.15849 1.2395e-07 0.15849 1.24e-07 0.17783 1.2995e-07 0.17783 1.3e-07 0.19953 1.3595e-07 0.19953 1.36e-07 0.22387 1.4195e-07 0.22387 1.42e-07 0.25119 1.4795e-07 0.25119)
Brf src 0 v=2*v(amp)*sin(2*pi*28e9*time)
Rsrc src rfout 50
Rload rfout 0 50

Xbs2 sample 0 vddd 0 sg13g2_buf_2
Xdut rfout sample live held ib_det vdd 0 detector

.control
tran 3p 1.48e-07 0 3p
meas tran live_norf avg v(live) from=7n to=9.9n
meas tran erf_norf avg v(xdut.e_rf) from=7n to=9.9n
echo "live_no_rf_v = $&live_norf"
echo "emitter_v = $&erf_norf"
let level = vector(23)
let k = 0
while k < 23
  let t2 = 1e-08+(k+1)*6e-09-0.1e-9
  let t1 = t2-1.5e-9
  meas tran lv avg v(live) from=$&t1 to=$&t2
  let level[k] = lv
  let dbm = -24+k
  echo "live_at_$&dbm = $&lv"
  let k = k+1
end
let slope = vector(22)
let k = 0
let low = 0
let high = 0
while k < 22
  let slope[k] = (level[k+1]-level[k])*1000
  let dbm = -24+k+0.5
  let s = slope[k]
  echo "slope_mv_per_db_at_$&dbm = $&s"
  let k = k+1
end
.endc
.end
