* vga gain law at 28 GHz over codes and signs, with dac4, balun stand-in and hybrid port
.param lcoil=150p

* SUPPLY AND BIAS STAND-INS
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0
iunit iunit 0 80u
iibf ibf 0 25u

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

* TOP-LEVEL LOAD AND HYBRID PORT
xl out mid coil l={lcoil}
xrl mid vdd vss rppd w=6e-6 l=0.75e-6 m=1 b=0
xcp out port cap_cmim w=36.5e-6 l=36.5e-6 m=1
rp port 0 50
iz 0 out dc 0 ac 0

.control
let vsup = @vdd[dc]
set phmax0 = -1000
set phmin0 = 1000
set phmax1 = -1000
set phmin1 = 1000
let sel = 0
while sel < 2
  alter vbs = sel * vsup
  let c = 0
  while c < 16
    let c0 = c - 2*floor(c/2)
    let c1 = floor(c/2) - 2*floor(c/4)
    let c2 = floor(c/4) - 2*floor(c/8)
    let c3 = floor(c/8)
    alter vb0 = c0 * vsup
    alter vb1 = c1 * vsup
    alter vb2 = c2 * vsup
    alter vb3 = c3 * vsup
    if c > 0
      alter vbe = vsup
    else
      alter vbe = 0
    end
    op
    ac lin 1 28e9 28e9
    let ic = 1e3 * (@q.xvga.xqap1.qnpn13g2[ic] + @q.xvga.xqbn1.qnpn13g2[ic])
    let g = v(port)/v(inp)
    let gdb = db(g)
    let gph = 180/pi*cph(g)
    if gph < 0
      let gph = gph + 360
    end
    let gfold = 180/pi*cph((2*sel - 1)*g)
    echo "gainlaw $&sel $&c $&gdb $&gph $&ic"
    if c > 0
      if sel = 0
        if gfold > $phmax0
          set phmax0 = "$&gfold"
        end
        if gfold < $phmin0
          set phmin0 = "$&gfold"
        end
      else
        if gfold > $phmax1
          set phmax1 = "$&gfold"
        end
        if gfold < $phmin1
          set phmin1 = "$&gfold"
        end
      end
    end
    if c = 15
      if sel = 0
        echo "gain_db_s0_c15 = $&gdb"
        let span = gdb - $g1s0
        echo "gain_span_db_s0 = $&span"
        echo "phase_deg_s0_c15 = $&gph"
        echo "ic_ma_s0_c15 = $&ic"
      else
        echo "gain_db_s1_c15 = $&gdb"
        let span = gdb - $g1s1
        echo "gain_span_db_s1 = $&span"
        echo "phase_deg_s1_c15 = $&gph"
        echo "ic_ma_s1_c15 = $&ic"
      end
    end
    if c = 1
      if sel = 0
        echo "gain_db_s0_c1 = $&gdb"
        set g1s0 = "$&gdb"
      else
        echo "gain_db_s1_c1 = $&gdb"
        set g1s1 = "$&gdb"
      end
    end
    if c = 0
      if sel = 0
        echo "gain_db_s0_c0 = $&gdb"
      else
        echo "gain_db_s1_c0 = $&gdb"
      end
    end
    destroy all
    let c = c + 1
  end
  let sel = sel + 1
end
let spread0 = $phmax0 - $phmin0
let spread1 = $phmax1 - $phmin1
echo "phase_spread_deg_s0 = $&spread0"
echo "phase_spread_deg_s1 = $&spread1"

* supply current from a short transient at codes 15 and 0
alter vbs = 0
tran 10p 3n
meas tran idd15 avg i(vdd) from=2n to=3n
let idd15_ma = -1e3 * idd15
echo "idd_ma_c15 = $&idd15_ma"
destroy all
alter vb0 = 0
alter vb1 = 0
alter vb2 = 0
alter vb3 = 0
alter vbe = 0
tran 10p 3n
meas tran idd0 avg i(vdd) from=2n to=3n
let idd0_ma = -1e3 * idd0
echo "idd_ma_c0 = $&idd0_ma"
destroy all

* standby with the bias branches at 5 %, code 15
alter vb0 = vsup
alter vb1 = vsup
alter vb2 = vsup
alter vb3 = vsup
alter vbe = vsup
alter vbt = vsup
alter iunit = 0.5u
alter iibf = 1.25u
tran 10p 3n
meas tran iddsb avg i(vdd) from=2n to=3n
let iddsb_ua = -1e6 * iddsb
echo "idd_ua_standby = $&iddsb_ua"
destroy all
alter vbt = 0
alter iunit = 10u
alter iibf = 25u

* load seen by the port at code 15, with the port removed
alter vb0 = vsup
alter vb1 = vsup
alter vb2 = vsup
alter vb3 = vsup
alter vbe = vsup
alter vbs = 0
alter rp = 1e9
alter vsp acmag = 0
alter vsn acmag = 0
alter iz acmag = 1
ac lin 1 28e9 28e9
let zr = real(v(out))
let zi = imag(v(out))
echo "zload_re_ohm = $&zr"
echo "zload_im_ohm = $&zi"
.endc
.end
