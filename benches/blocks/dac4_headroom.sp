* dac4 headroom and current ratios into the vga reference, balance word 31
.param iu=120u

* SUPPLY AND BIAS STAND-INS
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0
iunit iunit 0 {iu}
iibf ibf 0 25u

* BALUN STAND-IN
vsp sp 0 {vdd-0.3}
xrip sp inp vss rppd w=1e-6 l=0.12e-6 m=1 b=0
xrin sp inn vss rppd w=1e-6 l=0.12e-6 m=1 b=0

* CONTROL BITS THROUGH KIT BUFFERS
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vbs bs 0 0
vbt bt 0 0
xd0 code0 b0 vddl vss sg13g2_buf_1
xd1 code1 b1 vddl vss sg13g2_buf_1
xd2 code2 b2 vddl vss sg13g2_buf_1
xd3 code3 b3 vddl vss sg13g2_buf_1
xds sign bs vddl vss sg13g2_buf_1
xdt stby bt vddl vss sg13g2_buf_1

* CELLS, IOUT SENSED BY A ZERO SOURCE
xdac iunit code0 code1 code2 code3 iout vdd vss dac4
viout iout idac 0
ven en_s 0 {vdd}
xde en en_s vddl vss sg13g2_buf_1
xvga inp inn out idac sign en ibf stby vdd vss vga

* TOP-LEVEL LOAD
xl out mid coil l=150p
xrl mid vdd vss rppd w=6e-6 l=0.75e-6 m=1 b=0

.control
let vsup = @vdd[dc]
op
let hmin = 1
let vds = abs(@n.xdac.xmu0_0.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdac.xmu0_0.nsg13_lv_pmos[vdss])
let vsw = abs(@n.xdac.xmo0.nsg13_lv_pmos[vds])
let h = vds - vdss
echo "headroom_v_bit0 = $&h"
echo "slice bit0 vds $&vds vdsat $&vdss switch_vds $&vsw"
if h < hmin
  let hmin = h
end
let vds = abs(@n.xdac.xmu1_0.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdac.xmu1_0.nsg13_lv_pmos[vdss])
let vsw = abs(@n.xdac.xmo1.nsg13_lv_pmos[vds])
let h = vds - vdss
echo "headroom_v_bit1 = $&h"
echo "slice bit1 vds $&vds vdsat $&vdss switch_vds $&vsw"
if h < hmin
  let hmin = h
end
let vds = abs(@n.xdac.xmu2_0.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdac.xmu2_0.nsg13_lv_pmos[vdss])
let vsw = abs(@n.xdac.xmo2.nsg13_lv_pmos[vds])
let h = vds - vdss
echo "headroom_v_bit2 = $&h"
echo "slice bit2 vds $&vds vdsat $&vdss switch_vds $&vsw"
if h < hmin
  let hmin = h
end
let vds = abs(@n.xdac.xmu3_0.nsg13_lv_pmos[vds])
let vdss = abs(@n.xdac.xmu3_0.nsg13_lv_pmos[vdss])
let vsw = abs(@n.xdac.xmo3.nsg13_lv_pmos[vds])
let h = vds - vdss
echo "headroom_v_bit3 = $&h"
echo "slice bit3 vds $&vds vdsat $&vdss switch_vds $&vsw"
if h < hmin
  let hmin = h
end
echo "headroom_min_v = $&hmin"
let vidac = v(idac)
echo "v_idac_c15 = $&vidac"
destroy all

let c = 1
let i1 = 0
let worst = 0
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
  let io = i(viout)
  let ideal = c * @iunit[dc] / 4
  let r = io / ideal
  if c = 1
    let i1 = io
  end
  let rl = io / (c * i1)
  let dev = abs(rl - 1)
  if dev > worst
    let worst = dev
  end
  let iou = 1e6 * io
  echo "dacratio $&c $&iou $&r $&rl"
  destroy all
  let c = c + 1
end
echo "ratio_error_max = $&worst"
.endc
.end
