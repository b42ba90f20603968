v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -580 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=stby}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=emit_a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2 mA, 0.5 mA a stripe keeps Ccb and feedback small} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=R1 w=2e-6 l=1.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=emit_a}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
T {8.7 ohm, with RE it halves the thermal drift} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=base}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=emit_b}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
T {second half of the 4 mA stage} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=R2 w=2e-6 l=1.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=emit_b}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
T {same as R1} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R7 w=8e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=in}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=base}
T {25 ohm, keeps mu above 1 up to 100 GHz} 1560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R3 w=8e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l15 lab=in}
C {lab_pin.sym} 0 430 0 0 {name=l16 lab=bias}
T {70 ohm, with the base the input is 50 ohm} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l17 lab=bias}
C {lab_pin.sym} 400 430 0 0 {name=l18 lab=vss}
T {0.6 pF, RF ground for R3} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.55p ad=2.55p ps=16u pd=16u}
C {lab_pin.sym} 820 430 0 0 {name=l19 lab=bias}
C {lab_pin.sym} 780 400 0 0 {name=l20 lab=stby}
C {lab_pin.sym} 820 370 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 820 400 0 0 {name=l22 lab=vdd}
T {wide, about 2 mV drop with the base current} 760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 370 0 0 {name=l23 lab=bias}
C {lab_pin.sym} 1180 400 0 0 {name=l24 lab=stby}
C {lab_pin.sym} 1220 430 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l26 lab=vss}
T {cuts the stage in standby} 1160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 370 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 1580 400 0 0 {name=l28 lab=ref}
C {lab_pin.sym} 1620 430 0 0 {name=l29 lab=emit_ref}
C {lab_pin.sym} 1620 400 0 0 {name=l30 lab=vss}
T {100 uA reference} 1560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=R6 w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 2400 430 0 0 {name=l32 lab=ref}
T {8k, 40 times R3, R7 and M1 so beta cancels} 2360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2000 400 0 0 {name=R4 w=0.5e-6 l=56e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l33 lab=emit_ref}
C {lab_pin.sym} 2000 430 0 0 {name=l34 lab=vss}
T {770 ohm, density step plus R1 drop} 1960 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 770 0 0 {name=l35 lab=sense}
C {lab_pin.sym} -20 800 0 0 {name=l36 lab=bias}
C {lab_pin.sym} 20 830 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l38 lab=vss}
T {trips near its threshold, well under the bias} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 830 0 0 {name=l39 lab=sense}
C {lab_pin.sym} 380 800 0 0 {name=l40 lab=stby}
C {lab_pin.sym} 420 770 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l42 lab=vdd}
T {about 2 uA} 360 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 770 0 0 {name=l43 lab=sense}
C {lab_pin.sym} 780 800 0 0 {name=l44 lab=stby}
C {lab_pin.sym} 820 830 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l46 lab=vss}
T {minimum, holds sense low} 760 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 830 0 0 {name=l47 lab=kick_g}
C {lab_pin.sym} 1180 800 0 0 {name=l48 lab=sense}
C {lab_pin.sym} 1220 770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l50 lab=vdd}
T {small inverter} 1160 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 770 0 0 {name=l51 lab=kick_g}
C {lab_pin.sym} 1580 800 0 0 {name=l52 lab=sense}
C {lab_pin.sym} 1620 830 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l54 lab=vss}
T {small inverter} 1560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=13u pd=13u}
C {lab_pin.sym} 2020 830 0 0 {name=l55 lab=kick_s}
C {lab_pin.sym} 1980 800 0 0 {name=l56 lab=stby}
C {lab_pin.sym} 2020 770 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2020 800 0 0 {name=l58 lab=vdd}
T {same as M9} 1960 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=M9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=13u pd=13u}
C {lab_pin.sym} 2420 830 0 0 {name=l59 lab=bias}
C {lab_pin.sym} 2380 800 0 0 {name=l60 lab=kick_g}
C {lab_pin.sym} 2420 770 0 0 {name=l61 lab=kick_s}
C {lab_pin.sym} 2420 800 0 0 {name=l62 lab=vdd}
T {about 1.5 mA, bias near 0.8 V in 2 ns} 2360 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l63 lab=in}
C {lab_pin.sym} 0 1230 0 0 {name=l64 lab=vss}
T {route from the hybrid} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l65 lab=out}
C {lab_pin.sym} 400 1230 0 0 {name=l66 lab=vss}
T {route to coil and pad} 360 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l67 lab=ib}
C {lab_pin.sym} 800 1230 0 0 {name=l68 lab=vss}
T {line from the bias cell} 760 1250 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 0 -150 0 0 0.4 0.4 {}
T {TERMINATION AND BIAS} 0 250 0 0 0.4 0.4 {}
T {WAKE PRECHARGE} 0 650 0 0 0.4 0.4 {}
T {M9 precharges C1 and the hybrid DC block at wake until M3 turns on, because the 100 uA reference alone needs about 17 ns for it.} 0 700 0 0 0.4 0.4 {}
T {WIRE LOADS} 0 1050 0 0 0.4 0.4 {}
