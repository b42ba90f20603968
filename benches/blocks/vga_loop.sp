* vga base-line loop step response, 5 % current step into idac at codes 2 and 15
.param tstep=5n

* SUPPLY AND BIAS STAND-INS
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0
iunit iunit 0 80u
iibf ibf 0 25u

* BALUN STAND-IN, NO TONE
vsp sp 0 {vdd-0.3}
xrip sp inp vss rppd w=1e-6 l=0.12e-6 m=1 b=0
xrin sp inn vss rppd w=1e-6 l=0.12e-6 m=1 b=0

* CONTROL BITS THROUGH KIT CELLS
vb0 b0 0 0
vb1 b1 0 {vdd}
vb2 b2 0 0
vb3 b3 0 0
vbe be 0 {vdd}
vbs bs 0 0
vbt bt 0 0
xd0 code0 b0 vddl vss sg13g2_buf_1
xd1 code1 b1 vddl vss sg13g2_buf_1
xd2 code2 b2 vddl vss sg13g2_buf_1
xd3 code3 b3 vddl vss sg13g2_buf_1
xde en be vddl vss sg13g2_buf_1
xds sign bs vddl vss sg13g2_buf_1
xdt stby bt vddl vss sg13g2_buf_1

* CELLS AND THE TEST STEP
xdac iunit code0 code1 code2 code3 idac vdd vss dac4
xvga inp inn out idac sign en ibf stby vdd vss vga
vramp ramp 0 pwl(0 0 {tstep} 0 {tstep+20p} 1)
vamp amp 0 2e-6
bstep 0 idac i=v(amp)*v(ramp)

* TOP-LEVEL LOAD AND HYBRID PORT
xl out mid coil l=150p
xrl mid vdd vss rppd w=6e-6 l=0.75e-6 m=1 b=0
xcp out port cap_cmim w=36.5e-6 l=36.5e-6 m=1
rp port 0 50

.control
let vsup = @vdd[dc]
let ts = 5e-9
let dt = 5e-12
let run = 0
while run < 2
  if run = 1
    alter vb0 = vsup
    alter vb2 = vsup
    alter vb3 = vsup
    alter vamp = 15e-6
  end
  save v(xvga.line)
  tran $&dt 30n 0 $&dt
  linearize v(xvga.line)
  let line = v(xvga.line)
  let k0 = floor(ts/dt) - 1
  let kn = length(line) - 1
  let before = line[k0]
  let kset = k0 + floor(5e-9/dt)
  let final = mean(line[kset-400,kset])
  let swing = final - before
  let drift = 100*(mean(line[kn-400,kn]) - final)/swing

  * first peak, the dip after it and the next peak within 5 ns, as a share of the step
  * The slow tail after 5 ns is printed apart from the ringing.
  let kpk = k0
  let k = k0
  while k <= kset
    if (line[k] - line[kpk])*swing > 0
      let kpk = k
    end
    let k = k + 1
  end
  let kdip = kpk
  let k = kpk
  while k <= kset
    if (line[k] - line[kdip])*swing < 0
      let kdip = k
    end
    let k = k + 1
  end
  let kpk2 = kdip
  let k = kdip
  while k <= kset
    if (line[k] - line[kpk2])*swing > 0
      let kpk2 = k
    end
    let k = k + 1
  end
  let over = 100*(line[kpk] - final)/swing
  let dip = 100*(final - line[kdip])/swing
  let over2 = 100*(line[kpk2] - final)/swing
  let tpk = 1e9*(kpk - k0)*dt
  let mv = 1e3*swing
  let k10 = k0
  while k10 < kn
    if (line[k10] - before)/swing >= 0.9
      break
    end
    let k10 = k10 + 1
  end
  let t90 = 1e9*(k10 - k0)*dt
  if run = 0
    echo "line_step_mv_c2 = $&mv"
    echo "rise_ns_c2 = $&t90"
    echo "overshoot_pct_c2 = $&over"
    echo "peak_ns_c2 = $&tpk"
    echo "dip_pct_c2 = $&dip"
    echo "second_peak_pct_c2 = $&over2"
    echo "drift_pct_c2 = $&drift"
  else
    echo "line_step_mv_c15 = $&mv"
    echo "rise_ns_c15 = $&t90"
    echo "overshoot_pct_c15 = $&over"
    echo "peak_ns_c15 = $&tpk"
    echo "dip_pct_c15 = $&dip"
    echo "second_peak_pct_c15 = $&over2"
    echo "drift_pct_c15 = $&drift"
  end
  let k = k0 - 100
  while k < kn
    let xv = 1e3*(line[k] - before)
    let xt = 1e9*(k - k0)*dt
    echo "loopcurve $&run $&xt $&xv"
    let k = k + 40
  end
  destroy all
  let run = run + 1
end
.endc
.end
