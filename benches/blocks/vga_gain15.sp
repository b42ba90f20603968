* vga gain at code 15 and 28 GHz in both signs, with dac4, balun stand-in and hybrid port
.param lcoil=150p

* SUPPLY AND PTAT BIAS STAND-INS, SCALED BY V(KS)
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0
vks ks 0 1
bunit iunit 0 i = 10u*v(ks)*(temper+273.15)/300.15
bibf ibf 0 i = 25u*v(ks)*(temper+273.15)/300.15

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

* CELLS
xdac iunit code0 code1 code2 code3 idac vdd vss dac4
xvga inp inn out idac sign en ibf stby vdd vss vga

* TOP-LEVEL LOAD AND HYBRID PORT, COLLECTOR CURRENT SENSED
vload vdd vdd_load 0
xl out mid coil l={lcoil}
xrl mid vdd_load vss rppd w=6e-6 l=0.75e-6 m=1 b=0
xcp out port cap_cmim w=36.5e-6 l=36.5e-6 m=1
rp port 0 50
iz 0 out dc 0 ac 0

.control
let vsup = @vdd[dc]
let worst = 1000
let sel = 0
while sel < 2
  alter vbs = sel * vsup
  op
  ac lin 1 28e9 28e9
  let gdb = db(v(port)/v(inp))
  echo "gain_db_c15_s$&sel = $&gdb"
  if gdb < worst
    let worst = gdb
  end
  destroy all
  let sel = sel + 1
end
echo "gain_db_c15 = $&worst"
.endc
.end
