* vga gain of each sign at codes 15 and 2, degeneration and dac4 step errors, PTAT bias stand-ins
.param iscale=1

* SUPPLY AND PTAT BIAS STAND-INS
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0
bunit iunit 0 i = {80u*iscale}*(temper+273.15)/300.15
bibf ibf 0 i = 25u*(temper+273.15)/300.15

* BALUN STAND-IN
vsp sp 0 dc {vdd-0.3} ac 0.5
vsn sn 0 dc {vdd-0.3} ac 0.5 180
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
vbt bt 0 0
xd0 code0 b0 vddl vss sg13g2_buf_1
xd1 code1 b1 vddl vss sg13g2_buf_1
xd2 code2 b2 vddl vss sg13g2_buf_1
xd3 code3 b3 vddl vss sg13g2_buf_1
xde en be vddl vss sg13g2_buf_1
xds sign bs vddl vss sg13g2_buf_1
xdt stby bt vddl vss sg13g2_buf_1

* CELLS, IOUT SENSED BY A ZERO SOURCE
xdac iunit code0 code1 code2 code3 iout vdd vss dac4
viout iout idac 0
xvga inp inn out idac sign en ibf stby vdd vss vga

* TOP-LEVEL LOAD AND HYBRID PORT, COLLECTOR CURRENT SENSED
vload vdd vdd_load 0
xl out mid coil l=150p
xrl mid vdd_load vss rppd w=6e-6 l=0.75e-6 m=1 b=0
xcp out port cap_cmim w=36.5e-6 l=36.5e-6 m=1
rp port 0 50

* REPLICAS FOR THE DEGENERATION FIGURES
* Same rsil as one emitter resistor of the cell, and the npn13G2 Nx=1 emitter resistance of the corner.
irs 0 rs1 100u
xrs rs1 0 vss rsil w=2e-6 l=22e-6 m=1 b=0
rre re1 0 {28.52*vbic_re}
btemp tdeg 0 v = temper

.control
let vsup = @vdd[dc]
op
let rsil_ohm = v(rs1)/100u
let re_nom = @rre[resistance]
let tkel = v(tdeg) + 273.15
set rsil_ohm = "$&rsil_ohm"
set re_nom = "$&re_nom"
set tkel = "$&tkel"
destroy all

* gain of each sign against the source at codes 15 and 2
let sel = 0
while sel < 2
  alter vbs = sel * vsup
  let run = 0
  while run < 2
    if run = 0
      alter vb0 = vsup
      alter vb1 = vsup
      alter vb2 = vsup
      alter vb3 = vsup
    else
      alter vb0 = 0
      alter vb1 = vsup
      alter vb2 = 0
      alter vb3 = 0
    end
    op
    let ic = i(vload)
    if sel = 0
      let vs = v(xvga.sap)
    else
      let vs = v(xvga.sbn)
    end
    let ron = vs/ic
    let icma = 1e3*ic
    set icma = "$&icma"
    if run = 0
      if sel = 0
        let vt = 8.617333e-5*$tkel
        let gm = ic/vt
        let rreal = $rsil_ohm/6
        let re = $re_nom*(($tkel/300.15)^(-0.42))/6
        let retot = rreal + re + ron
        let gmre = gm*retot
        let share = rreal/retot
        echo "re_real_ohm = $&rreal"
        echo "re_hbt_ohm = $&re"
        echo "ron_ohm = $&ron"
        echo "gm_re_c15 = $&gmre"
        echo "real_share = $&share"
      end
    end
    ac lin 1 28e9 28e9
    let g = v(port)/(v(sp) - v(sn))
    let gdb = db(g)
    let gph = 180/pi*cph((2*sel - 1)*g)
    if run = 0
      if sel = 0
        echo "gain_db_s0_c15 = $&gdb"
        echo "phase_deg_s0_c15 = $&gph"
        echo "ic_ma_s0_c15 = $icma"
        set g15s0 = "$&gdb"
      else
        echo "gain_db_s1_c15 = $&gdb"
        echo "phase_deg_s1_c15 = $&gph"
        echo "ic_ma_s1_c15 = $icma"
        let d = gdb - $g15s0
        echo "sign_ratio_db_c15 = $&d"
      end
    else
      if sel = 0
        echo "gain_db_s0_c2 = $&gdb"
        set g2s0 = "$&gdb"
      else
        echo "gain_db_s1_c2 = $&gdb"
        let d = gdb - $g2s0
        echo "sign_ratio_db_c2 = $&d"
      end
    end
    destroy all
    let run = run + 1
  end
  let sel = sel + 1
end

* dac4 step errors against the ideal ratio to code 15
alter vbs = 0
let c = 1
let iall = vector(16)
while c < 16
  let c0 = c - 2*floor(c/2)
  let c1 = floor(c/2) - 2*floor(c/4)
  let c2 = floor(c/4) - 2*floor(c/8)
  let c3 = floor(c/8)
  alter vb0 = c0 * vsup
  alter vb1 = c1 * vsup
  alter vb2 = c2 * vsup
  alter vb3 = c3 * vsup
  op
  let iall[c] = i(viout)
  destroy all
  let c = c + 1
end
let worst = 0
let c = 1
while c < 15
  let e = 100*(iall[c]*15/(c*iall[15]) - 1)
  if c = 2
    echo "dac_error_pct_c2 = $&e"
  end
  if c = 4
    echo "dac_error_pct_c4 = $&e"
  end
  if c = 8
    echo "dac_error_pct_c8 = $&e"
  end
  if abs(e) > worst
    let worst = abs(e)
  end
  let c = c + 1
end
let ifull = 1e6*iall[15]
echo "dac_ua_c15 = $&ifull"
echo "dac_error_pct_max = $&worst"
.endc
.end
