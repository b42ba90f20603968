* vga wake from standby with a 28 GHz tone, codes 15 and 2, with dac4 and bias stand-ins
.param tw=3n

* SUPPLY AND BIAS STAND-INS
* The bias branches drop to 5 % in standby and come back within 1 ns of the release.
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0
iunit iunit 0 pwl(0 4u {tw} 4u {tw+1n} 80u)
iibf ibf 0 pwl(0 1.25u {tw} 1.25u {tw+1n} 25u)

* BALUN STAND-IN WITH A 10 MV TONE
vsp sp 0 dc {vdd-0.3} sin({vdd-0.3} 5m 28e9 0 0 0)
vsn sn 0 dc {vdd-0.3} sin({vdd-0.3} 5m 28e9 0 0 180)
rsp sp sp1 25
rsn sn sn1 25
xrip sp1 inp vss rppd w=1e-6 l=0.12e-6 m=1 b=0
xrin sn1 inn vss rppd w=1e-6 l=0.12e-6 m=1 b=0

* CONTROL BITS THROUGH KIT CELLS
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vbe be 0 {vdd}
vbs bs 0 0
vbt bt 0 pwl(0 {vdd} {tw-50p} {vdd} {tw} 0)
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
let tw = 3e-9
let tstep = 1/(28e9*64)
let run = 0
while run < 2
  if run = 0
    let code = 15
  else
    let code = 2
  end
  let c0 = code - 2*floor(code/2)
  let c1 = floor(code/2) - 2*floor(code/4)
  let c2 = floor(code/4) - 2*floor(code/8)
  let c3 = floor(code/8)
  alter vb0 = c0 * vsup
  alter vb1 = c1 * vsup
  alter vb2 = c2 * vsup
  alter vb3 = c3 * vsup
  save v(port) v(inp) v(iunit) i(vdd)
  tran $&tstep 23n 0 $&tstep

  * supply current in standby and at the end, and gate line settling to 1 mV
  meas tran idd_sb avg i(vdd) from=1.5n to=2.9n
  meas tran idd_on avg i(vdd) from=21n to=23n
  let gfin = v(iunit)[length(v(iunit))-1]
  let gerr = abs(v(iunit) - gfin)
  meas tran tgate when gerr=1m fall=last
  let idd_sb_ua = -1e6 * idd_sb
  let idd_on_ma = -1e3 * idd_on
  let tgate_ns = 1e9 * (tgate - tw)
  if code = 15
    echo "gate_settle_ns_c15 = $&tgate_ns"
    echo "idd_standby_ua_c15 = $&idd_sb_ua"
    echo "idd_active_ma_c15 = $&idd_on_ma"
  else
    echo "gate_settle_ns_c2 = $&tgate_ns"
    echo "idd_standby_ua_c2 = $&idd_sb_ua"
    echo "idd_active_ma_c2 = $&idd_on_ma"
  end

  * demodulate port and input over one period of the tone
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
  let fdb = mean(gdb[np-20,np-1])
  let fph = mean(gph[np-20,np-1])
  let last = 0
  let k = 0
  while k < np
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
  let wake = 1e9*((last + 1)*n*tstep - tw)
  if code = 15
    echo "wake_ns_c15 = $&wake"
    echo "gain_db_c15 = $&fdb"
  else
    echo "wake_ns_c2 = $&wake"
    echo "gain_db_c2 = $&fdb"
  end
  let k = 0
  while k < np
    let xdb = gdb[k]
    let xph = gph[k]
    let xt = 1e9*(k + 0.5)*n*tstep
    echo "wakecurve $&code $&xt $&xdb $&xph"
    let k = k + 8
  end
  destroy all
  let run = run + 1
end
.endc
.end
