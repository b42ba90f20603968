* vga sign change with a 28 GHz tone, codes 2 and 15, with dac4 and bias stand-ins
.param ts=4n

* SUPPLY AND BIAS STAND-INS
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0
iunit iunit 0 80u
iibf ibf 0 25u

* BALUN STAND-IN WITH A 10 MV TONE
vsp sp 0 dc {vdd-0.3} sin({vdd-0.3} 5m 28e9 0 0 0)
vsn sn 0 dc {vdd-0.3} sin({vdd-0.3} 5m 28e9 0 0 180)
rsp sp sp1 25
rsn sn sn1 25
xrip sp1 inp vss rppd w=1e-6 l=0.12e-6 m=1 b=0
xrin sn1 inn vss rppd w=1e-6 l=0.12e-6 m=1 b=0

* CONTROL BITS THROUGH KIT CELLS
* en is the decoder's OR of the code bits, so it is made here by a gate of the same depth as the bits.
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vbe be 0 {vdd}
vbs bs 0 pwl(0 0 {ts-50p} 0 {ts} {vdd} {ts+10n-50p} {vdd} {ts+10n} 0)
vbt bt 0 0
vgo go 0 {vdd}
xd0 code0 b0 go vddl vss sg13g2_and2_1
xd1 code1 b1 go vddl vss sg13g2_and2_1
xd2 code2 b2 go vddl vss sg13g2_and2_1
xd3 code3 b3 go vddl vss sg13g2_and2_1
xde en be go vddl vss sg13g2_and2_1
xds sign bs vddl vss sg13g2_buf_1
xdt stby bt vddl vss sg13g2_buf_1

* CELLS
xdac iunit code0 code1 code2 code3 idac vdd vss dac4
xvga inp inn out idac sign en ibf stby vdd vss vga

* TOP-LEVEL LOAD AND HYBRID PORT
xl out mid coil l=150p
xrl mid vdd vss rppd w=6e-6 l=0.75e-6 m=1 b=0
xcp out port cap_cmim w=36.5e-6 l=36.5e-6 m=1
rp port 0 50

.control
let vsup = @vdd[dc]
let ts = 4e-9
let tstep = 1/(28e9*64)
set worst = 0
let run = 0
while run < 2
  if run = 0
    let code = 2
  else
    let code = 15
  end
  let c0 = code - 2*floor(code/2)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c3 = floor(code/8)
  alter vb0 = c0 * vsup
  alter vb1 = c1 * vsup
  alter vb2 = c2 * vsup
  alter vb3 = c3 * vsup
  save v(port) v(inp)
  tran $&tstep 24n 0 $&tstep

  * demodulate port and input over each period of the tone
  linearize v(port) v(inp)
  let w = 2*pi*28e9*time
  let pc = v(port)*cos(w)
  let ps = v(port)*sin(w)
  let qc = v(inp)*cos(w)
  let qs = v(inp)*sin(w)
  let n = 64
  let np = floor(length(time)/n)
  let gdb = vector(np)
  let gph = vector(np)
  let k = 0
  while k < np
    let a0 = k*n
    let b0 = a0 + n - 1
    let zp = mean(pc[a0,b0]) - j(mean(ps[a0,b0]))
    let zi = mean(qc[a0,b0]) - j(mean(qs[a0,b0]))
    let g = zp/zi
    let gdb[k] = db(g)
    let gph[k] = 180/pi*ph(g)
    let k = k + 1
  end

  * settling after each edge to 0.5 dB and 2 deg of the last 2 ns before the next edge
  let edge = 0
  while edge < 2
    let kstart = floor((ts + edge*10e-9)/(n*tstep))
    let kend = kstart + floor(10e-9/(n*tstep)) - 1
    if kend > np - 1
      let kend = np - 1
    end
    let fdb = mean(gdb[kend-55,kend])
    let fph = mean(gph[kend-55,kend])
    let last = kstart
    let k = kstart
    while k <= kend
      let ddb = abs(gdb[k] - fdb)
      let dph = abs(gph[k] - fph)
      if dph > 180
        let dph = 360 - dph
      end
      if ddb > 0.5
        let last = k
      end
      if dph > 2
        let last = k
      end
      let k = k + 1
    end
    let settle = 1e9*((last + 1)*n*tstep - ts - edge*10e-9)
    if settle > $worst
      set worst = "$&settle"
    end
    if code = 2
      if edge = 0
        echo "sign_settle_ns_c2 = $&settle"
        echo "gain_db_c2_sign1 = $&fdb"
        echo "phase_deg_c2_sign1 = $&fph"
      else
        echo "sign_settle_ns_c2_back = $&settle"
        echo "gain_db_c2_sign0 = $&fdb"
        echo "phase_deg_c2_sign0 = $&fph"
      end
    else
      if edge = 0
        echo "sign_settle_ns_c15 = $&settle"
        echo "gain_db_c15_sign1 = $&fdb"
        echo "phase_deg_c15_sign1 = $&fph"
      else
        echo "sign_settle_ns_c15_back = $&settle"
        echo "gain_db_c15_sign0 = $&fdb"
        echo "phase_deg_c15_sign0 = $&fph"
      end
    end
    let edge = edge + 1
  end
  let k = 0
  while k < np
    let xdb = gdb[k]
    let xph = gph[k]
    let xt = 1e9*(k + 0.5)*n*tstep
    echo "signcurve $&code $&xt $&xdb $&xph"
    let k = k + 8
  end
  destroy all
  let run = run + 1
end
echo "sign_settle_ns_max = $worst"
.endc
.end
