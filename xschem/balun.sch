v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -580 0 0 {name=p2 lab=outp}
C {opin.sym} -400 -560 0 0 {name=p3 lab=outn}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=ib_cb}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ib_ce}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=stby}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=base_cb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {0.15 mA a stripe, re plus RE near 50 ohm} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=base_cb}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
T {0.94 pF, base at RF ground} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R1 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l7 lab=feed_cb}
C {lab_pin.sym} 1000 30 0 0 {name=l8 lab=base_cb}
T {1.7k, base feed} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 30 0 0 {name=l9 lab=feed_cb}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1420 -30 0 0 {name=l11 lab=ib_cb}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vdd}
T {always on, copies the drop of M1} 1360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 lab=ib_cb}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=ref_cb}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=emit_cb}
C {lab_pin.sym} 1820 0 0 0 {name=l16 lab=vss}
T {25 uA reference} 1760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=R6 w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l17 lab=ib_cb}
C {lab_pin.sym} 2200 30 0 0 {name=l18 lab=ref_cb}
T {40k, 24 times R1 so beta cancels} 2160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2600 0 0 0 {name=R2 w=0.5e-6 l=175e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l19 lab=emit_cb}
C {lab_pin.sym} 2600 30 0 0 {name=l20 lab=vss}
T {2.4k rsil, 60 mV lifts 4:1 to 24:1 and tracks VT} 2560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l21 lab=in}
C {lab_pin.sym} 0 430 0 0 {name=l22 lab=base_ce}
T {0.34 pF, 0.9 of the input reaches the base} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 620 370 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 580 400 0 0 {name=l24 lab=base_ce}
C {lab_pin.sym} 620 430 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l26 lab=vss}
T {same as Q1 so both halves track} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R3 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l27 lab=feed_ce}
C {lab_pin.sym} 1000 430 0 0 {name=l28 lab=base_ce}
T {same as R1} 960 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 430 0 0 {name=l29 lab=feed_ce}
C {lab_pin.sym} 1380 400 0 0 {name=l30 lab=stby}
C {lab_pin.sym} 1420 370 0 0 {name=l31 lab=ib_ce}
C {lab_pin.sym} 1420 400 0 0 {name=l32 lab=vdd}
T {opens in standby, reference keeps its trickle} 1360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 370 0 0 {name=l33 lab=feed_ce}
C {lab_pin.sym} 1780 400 0 0 {name=l34 lab=stby}
C {lab_pin.sym} 1820 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l36 lab=vss}
T {cuts Q3 through R3} 1760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 400 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 370 0 0 {name=l37 lab=ib_ce}
C {lab_pin.sym} 2180 400 0 0 {name=l38 lab=ref_ce}
C {lab_pin.sym} 2220 430 0 0 {name=l39 lab=emit_ce}
C {lab_pin.sym} 2220 400 0 0 {name=l40 lab=vss}
T {25 uA reference} 2160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 400 0 0 {name=R7 w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 370 0 0 {name=l41 lab=ib_ce}
C {lab_pin.sym} 3000 430 0 0 {name=l42 lab=ref_ce}
T {same as R6} 2960 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2600 400 0 0 {name=R4 w=0.5e-6 l=175e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 370 0 0 {name=l43 lab=emit_ce}
C {lab_pin.sym} 2600 430 0 0 {name=l44 lab=vss}
T {same as R2} 2560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 770 0 0 {name=l45 lab=sense}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=base_ce}
C {lab_pin.sym} 20 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=vss}
T {trips near its threshold, well under the bias} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M4 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 830 0 0 {name=l49 lab=sense}
C {lab_pin.sym} 380 800 0 0 {name=l50 lab=stby}
C {lab_pin.sym} 420 770 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l52 lab=vdd}
T {about 2 uA} 360 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 770 0 0 {name=l53 lab=sense}
C {lab_pin.sym} 780 800 0 0 {name=l54 lab=stby}
C {lab_pin.sym} 820 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l56 lab=vss}
T {minimum, holds sense low} 760 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 830 0 0 {name=l57 lab=kick_g}
C {lab_pin.sym} 1180 800 0 0 {name=l58 lab=sense}
C {lab_pin.sym} 1220 770 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l60 lab=vdd}
T {small inverter} 1160 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 770 0 0 {name=l61 lab=kick_g}
C {lab_pin.sym} 1580 800 0 0 {name=l62 lab=sense}
C {lab_pin.sym} 1620 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l64 lab=vss}
T {small inverter} 1560 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 830 0 0 {name=l65 lab=kick_s}
C {lab_pin.sym} 1980 800 0 0 {name=l66 lab=stby}
C {lab_pin.sym} 2020 770 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2020 800 0 0 {name=l68 lab=vdd}
T {same as M10} 1960 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 830 0 0 {name=l69 lab=base_ce}
C {lab_pin.sym} 2380 800 0 0 {name=l70 lab=kick_g}
C {lab_pin.sym} 2420 770 0 0 {name=l71 lab=kick_s}
C {lab_pin.sym} 2420 800 0 0 {name=l72 lab=vdd}
T {about 0.3 mA, base near bias in 2 ns} 2360 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l73 lab=in}
C {lab_pin.sym} 0 1230 0 0 {name=l74 lab=vss}
T {pad to emitter} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 400 1230 0 0 {name=l76 lab=vss}
T {route to the VGAs} 360 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 800 1230 0 0 {name=l78 lab=vss}
T {route to the VGAs} 760 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l79 lab=base_ce}
C {lab_pin.sym} 1200 1230 0 0 {name=l80 lab=vss}
T {short local node} 1160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l81 lab=ib_cb}
C {lab_pin.sym} 1600 1230 0 0 {name=l82 lab=vss}
T {line from the bias cell} 1560 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l83 lab=ib_ce}
C {lab_pin.sym} 2000 1230 0 0 {name=l84 lab=vss}
T {line from the bias cell} 1960 1250 0 0 0.2 0.2 {}
T {COMMON BASE} 0 -150 0 0 0.4 0.4 {}
T {COMMON EMITTER AND STANDBY CUT} 0 250 0 0 0.4 0.4 {}
T {WAKE PRECHARGE} 0 650 0 0 0.4 0.4 {}
T {M10 precharges C2 at wake until M3 turns on, because the 25 uA reference alone needs about 12 ns for it.} 0 700 0 0 0.4 0.4 {}
T {WIRE LOADS} 0 1050 0 0 0.4 0.4 {}
