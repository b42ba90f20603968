v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=idac}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=sign}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=ibf}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=stby}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QAp model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bap}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=eap}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1.7 mA at code 15, 0.34 mA per stripe} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=REAp w=2e-05 l=3e-06 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=eap}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=sap}
T {1.5 ohm, about half of the degeneration} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSAp model=sg13_lv_nmos spiceprefix=X w=0.0004 l=1.3e-07 ng=40 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.14e-11 ad=7.14e-11 ps=0.0004343 pd=0.0004343}
C {lab_pin.sym} 1020 -30 0 0 {name=l7 lab=sap}
C {lab_pin.sym} 980 0 0 0 {name=l8 lab=ga}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=vss}
T {1.6 ohm on, gm*(RE+Ron) 0.2 at code 15} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CCAp model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 1500 30 0 0 {name=l12 lab=bap}
T {600 fF, 10 ohm at 28 GHz} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RBAp w=3e-06 l=4.5e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l13 lab=line}
C {lab_pin.sym} 2000 30 0 0 {name=l14 lab=bap}
T {400 ohm, RB*C 0.24 ns} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 0 0 0 {name=CWAp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l15 lab=bap}
C {lab_pin.sym} 2500 30 0 0 {name=l16 lab=vss}
T {base wire, estimate} 2540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=CEAp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l17 lab=eap}
C {lab_pin.sym} 3000 30 0 0 {name=l18 lab=vss}
T {emitter wire, estimate} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 0 0 0 {name=QAn model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 3520 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l20 lab=ban}
C {lab_pin.sym} 3520 30 0 0 {name=l21 lab=ean}
C {lab_pin.sym} 3520 0 0 0 {name=l22 lab=vss}
T {1.7 mA at code 15, 0.34 mA per stripe} 3540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=REAn w=2e-05 l=3e-06 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l23 lab=ean}
C {lab_pin.sym} 0 330 0 0 {name=l24 lab=san}
T {1.5 ohm, about half of the degeneration} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MSAn model=sg13_lv_nmos spiceprefix=X w=0.0004 l=1.3e-07 ng=40 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.14e-11 ad=7.14e-11 ps=0.0004343 pd=0.0004343}
C {lab_pin.sym} 520 270 0 0 {name=l25 lab=san}
C {lab_pin.sym} 480 300 0 0 {name=l26 lab=ga}
C {lab_pin.sym} 520 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l28 lab=vss}
T {1.6 ohm on, gm*(RE+Ron) 0.2 at code 15} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CCAn model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 1000 330 0 0 {name=l30 lab=ban}
T {600 fF, 10 ohm at 28 GHz} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RBAn w=3e-06 l=4.5e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l31 lab=line}
C {lab_pin.sym} 1500 330 0 0 {name=l32 lab=ban}
T {400 ohm, RB*C 0.24 ns} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=CWAn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l33 lab=ban}
C {lab_pin.sym} 2000 330 0 0 {name=l34 lab=vss}
T {base wire, estimate} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 300 0 0 {name=CEAn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2500 270 0 0 {name=l35 lab=ean}
C {lab_pin.sym} 2500 330 0 0 {name=l36 lab=vss}
T {emitter wire, estimate} 2540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 300 0 0 {name=QBp model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 3020 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2980 300 0 0 {name=l38 lab=bbp}
C {lab_pin.sym} 3020 330 0 0 {name=l39 lab=ebp}
C {lab_pin.sym} 3020 300 0 0 {name=l40 lab=vss}
T {1.7 mA at code 15, 0.34 mA per stripe} 3040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3500 300 0 0 {name=REBp w=2e-05 l=3e-06 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 270 0 0 {name=l41 lab=ebp}
C {lab_pin.sym} 3500 330 0 0 {name=l42 lab=sbp}
T {1.5 ohm, about half of the degeneration} 3540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSBp model=sg13_lv_nmos spiceprefix=X w=0.0004 l=1.3e-07 ng=40 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.14e-11 ad=7.14e-11 ps=0.0004343 pd=0.0004343}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=sbp}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=gb}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=vss}
T {1.6 ohm on, gm*(RE+Ron) 0.2 at code 15} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CCBp model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l47 lab=inp}
C {lab_pin.sym} 500 630 0 0 {name=l48 lab=bbp}
T {600 fF, 10 ohm at 28 GHz} 540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RBBp w=3e-06 l=4.5e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l49 lab=line}
C {lab_pin.sym} 1000 630 0 0 {name=l50 lab=bbp}
T {400 ohm, RB*C 0.24 ns} 1040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=CWBp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l51 lab=bbp}
C {lab_pin.sym} 1500 630 0 0 {name=l52 lab=vss}
T {base wire, estimate} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=CEBp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l53 lab=ebp}
C {lab_pin.sym} 2000 630 0 0 {name=l54 lab=vss}
T {emitter wire, estimate} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 600 0 0 {name=QBn model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 2520 570 0 0 {name=l55 lab=out}
C {lab_pin.sym} 2480 600 0 0 {name=l56 lab=bbn}
C {lab_pin.sym} 2520 630 0 0 {name=l57 lab=ebn}
C {lab_pin.sym} 2520 600 0 0 {name=l58 lab=vss}
T {1.7 mA at code 15, 0.34 mA per stripe} 2540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3000 600 0 0 {name=REBn w=2e-05 l=3e-06 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 570 0 0 {name=l59 lab=ebn}
C {lab_pin.sym} 3000 630 0 0 {name=l60 lab=sbn}
T {1.5 ohm, about half of the degeneration} 3040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=MSBn model=sg13_lv_nmos spiceprefix=X w=0.0004 l=1.3e-07 ng=40 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.14e-11 ad=7.14e-11 ps=0.0004343 pd=0.0004343}
C {lab_pin.sym} 3520 570 0 0 {name=l61 lab=sbn}
C {lab_pin.sym} 3480 600 0 0 {name=l62 lab=gb}
C {lab_pin.sym} 3520 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3520 600 0 0 {name=l64 lab=vss}
T {1.6 ohm on, gm*(RE+Ron) 0.2 at code 15} 3540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CCBn model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l65 lab=inn}
C {lab_pin.sym} 0 930 0 0 {name=l66 lab=bbn}
T {600 fF, 10 ohm at 28 GHz} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 900 0 0 {name=RBBn w=3e-06 l=4.5e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 0 {name=l67 lab=line}
C {lab_pin.sym} 500 930 0 0 {name=l68 lab=bbn}
T {400 ohm, RB*C 0.24 ns} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 900 0 0 {name=CWBn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l69 lab=bbn}
C {lab_pin.sym} 1000 930 0 0 {name=l70 lab=vss}
T {base wire, estimate} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 900 0 0 {name=CEBn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l71 lab=ebn}
C {lab_pin.sym} 1500 930 0 0 {name=l72 lab=vss}
T {emitter wire, estimate} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 2020 870 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l74 lab=stby}
C {lab_pin.sym} 2020 930 0 0 {name=l75 lab=stbyb}
C {lab_pin.sym} 2020 900 0 0 {name=l76 lab=vdd}
T {logic, minimum length} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 2520 870 0 0 {name=l77 lab=stbyb}
C {lab_pin.sym} 2480 900 0 0 {name=l78 lab=stby}
C {lab_pin.sym} 2520 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2520 900 0 0 {name=l80 lab=vss}
T {logic, half the PMOS} 2540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 3020 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 2980 900 0 0 {name=l82 lab=sign}
C {lab_pin.sym} 3020 930 0 0 {name=l83 lab=signb}
C {lab_pin.sym} 3020 900 0 0 {name=l84 lab=vdd}
T {logic, minimum length} 3040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 3520 870 0 0 {name=l85 lab=signb}
C {lab_pin.sym} 3480 900 0 0 {name=l86 lab=sign}
C {lab_pin.sym} 3520 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 3520 900 0 0 {name=l88 lab=vss}
T {logic, half the PMOS} 3540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MNPA0 model=sg13_lv_pmos spiceprefix=X w=3e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 20 1170 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=en}
C {lab_pin.sym} 20 1230 0 0 {name=l91 lab=cuta}
C {lab_pin.sym} 20 1200 0 0 {name=l92 lab=vdd}
T {NAND3 pull-up} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MNPA1 model=sg13_lv_pmos spiceprefix=X w=3e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 520 1170 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 480 1200 0 0 {name=l94 lab=stbyb}
C {lab_pin.sym} 520 1230 0 0 {name=l95 lab=cuta}
C {lab_pin.sym} 520 1200 0 0 {name=l96 lab=vdd}
T {NAND3 pull-up} 540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MNPA2 model=sg13_lv_pmos spiceprefix=X w=3e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 1020 1170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l98 lab=signb}
C {lab_pin.sym} 1020 1230 0 0 {name=l99 lab=cuta}
C {lab_pin.sym} 1020 1200 0 0 {name=l100 lab=vdd}
T {NAND3 pull-up} 1040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MNNA0 model=sg13_lv_nmos spiceprefix=X w=4.5e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 1520 1170 0 0 {name=l101 lab=cuta}
C {lab_pin.sym} 1480 1200 0 0 {name=l102 lab=en}
C {lab_pin.sym} 1520 1230 0 0 {name=l103 lab=na1}
C {lab_pin.sym} 1520 1200 0 0 {name=l104 lab=vss}
T {NAND3 stack, 3 times the unit} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNNA1 model=sg13_lv_nmos spiceprefix=X w=4.5e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 2020 1170 0 0 {name=l105 lab=na1}
C {lab_pin.sym} 1980 1200 0 0 {name=l106 lab=stbyb}
C {lab_pin.sym} 2020 1230 0 0 {name=l107 lab=na2}
C {lab_pin.sym} 2020 1200 0 0 {name=l108 lab=vss}
T {NAND3 stack} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1200 0 0 {name=MNNA2 model=sg13_lv_nmos spiceprefix=X w=4.5e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 2520 1170 0 0 {name=l109 lab=na2}
C {lab_pin.sym} 2480 1200 0 0 {name=l110 lab=signb}
C {lab_pin.sym} 2520 1230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2520 1200 0 0 {name=l112 lab=vss}
T {NAND3 stack} 2540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1200 0 0 {name=MDPA model=sg13_lv_pmos spiceprefix=X w=4.8e-05 l=1.3e-07 ng=12 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.52e-12 ad=9.52e-12 ps=6.076e-05 pd=6.076e-05}
C {lab_pin.sym} 3020 1170 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2980 1200 0 0 {name=l114 lab=cuta}
C {lab_pin.sym} 3020 1230 0 0 {name=l115 lab=ga}
C {lab_pin.sym} 3020 1200 0 0 {name=l116 lab=vdd}
T {drives 1.2 pF of switch gates in 0.1 ns} 3040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1200 0 0 {name=MDNA model=sg13_lv_nmos spiceprefix=X w=2.4e-05 l=1.3e-07 ng=6 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44e-12 ad=5.44e-12 ps=3.472e-05 pd=3.472e-05}
C {lab_pin.sym} 3520 1170 0 0 {name=l117 lab=ga}
C {lab_pin.sym} 3480 1200 0 0 {name=l118 lab=cuta}
C {lab_pin.sym} 3520 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 3520 1200 0 0 {name=l120 lab=vss}
T {turn-off edge, half the PMOS} 3540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW_ga model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l121 lab=ga}
C {lab_pin.sym} 0 1530 0 0 {name=l122 lab=vss}
T {switch gate wire, estimate} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1500 0 0 {name=MNPB0 model=sg13_lv_pmos spiceprefix=X w=3e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 520 1470 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 480 1500 0 0 {name=l124 lab=en}
C {lab_pin.sym} 520 1530 0 0 {name=l125 lab=cutb}
C {lab_pin.sym} 520 1500 0 0 {name=l126 lab=vdd}
T {NAND3 pull-up} 540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MNPB1 model=sg13_lv_pmos spiceprefix=X w=3e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 1020 1470 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 980 1500 0 0 {name=l128 lab=stbyb}
C {lab_pin.sym} 1020 1530 0 0 {name=l129 lab=cutb}
C {lab_pin.sym} 1020 1500 0 0 {name=l130 lab=vdd}
T {NAND3 pull-up} 1040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MNPB2 model=sg13_lv_pmos spiceprefix=X w=3e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 1520 1470 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1480 1500 0 0 {name=l132 lab=sign}
C {lab_pin.sym} 1520 1530 0 0 {name=l133 lab=cutb}
C {lab_pin.sym} 1520 1500 0 0 {name=l134 lab=vdd}
T {NAND3 pull-up} 1540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MNNB0 model=sg13_lv_nmos spiceprefix=X w=4.5e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 2020 1470 0 0 {name=l135 lab=cutb}
C {lab_pin.sym} 1980 1500 0 0 {name=l136 lab=en}
C {lab_pin.sym} 2020 1530 0 0 {name=l137 lab=nb1}
C {lab_pin.sym} 2020 1500 0 0 {name=l138 lab=vss}
T {NAND3 stack, 3 times the unit} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1500 0 0 {name=MNNB1 model=sg13_lv_nmos spiceprefix=X w=4.5e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 2520 1470 0 0 {name=l139 lab=nb1}
C {lab_pin.sym} 2480 1500 0 0 {name=l140 lab=stbyb}
C {lab_pin.sym} 2520 1530 0 0 {name=l141 lab=nb2}
C {lab_pin.sym} 2520 1500 0 0 {name=l142 lab=vss}
T {NAND3 stack} 2540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1500 0 0 {name=MNNB2 model=sg13_lv_nmos spiceprefix=X w=4.5e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 3020 1470 0 0 {name=l143 lab=nb2}
C {lab_pin.sym} 2980 1500 0 0 {name=l144 lab=sign}
C {lab_pin.sym} 3020 1530 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 3020 1500 0 0 {name=l146 lab=vss}
T {NAND3 stack} 3040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1500 0 0 {name=MDPB model=sg13_lv_pmos spiceprefix=X w=4.8e-05 l=1.3e-07 ng=12 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.52e-12 ad=9.52e-12 ps=6.076e-05 pd=6.076e-05}
C {lab_pin.sym} 3520 1470 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 3480 1500 0 0 {name=l148 lab=cutb}
C {lab_pin.sym} 3520 1530 0 0 {name=l149 lab=gb}
C {lab_pin.sym} 3520 1500 0 0 {name=l150 lab=vdd}
T {drives 1.2 pF of switch gates in 0.1 ns} 3540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MDNB model=sg13_lv_nmos spiceprefix=X w=2.4e-05 l=1.3e-07 ng=6 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44e-12 ad=5.44e-12 ps=3.472e-05 pd=3.472e-05}
C {lab_pin.sym} 20 1770 0 0 {name=l151 lab=gb}
C {lab_pin.sym} -20 1800 0 0 {name=l152 lab=cutb}
C {lab_pin.sym} 20 1830 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l154 lab=vss}
T {turn-off edge, half the PMOS} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1800 0 0 {name=CW_gb model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l155 lab=gb}
C {lab_pin.sym} 500 1830 0 0 {name=l156 lab=vss}
T {switch gate wire, estimate} 540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 1800 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1770 0 0 {name=l157 lab=idac}
C {lab_pin.sym} 980 1800 0 0 {name=l158 lab=refb}
C {lab_pin.sym} 1020 1830 0 0 {name=l159 lab=refe}
C {lab_pin.sym} 1020 1800 0 0 {name=l160 lab=vss}
T {1/5 of an output device} 1040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 1800 0 0 {name=RER w=4e-06 l=3e-06 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1770 0 0 {name=l161 lab=refe}
C {lab_pin.sym} 1500 1830 0 0 {name=l162 lab=refs}
T {5 times RE} 1540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MSR model=sg13_lv_nmos spiceprefix=X w=8e-05 l=1.3e-07 ng=8 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-11 ad=1.7e-11 ps=0.0001034 pd=0.0001034}
C {lab_pin.sym} 2020 1770 0 0 {name=l163 lab=refs}
C {lab_pin.sym} 1980 1800 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 2020 1830 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 2020 1800 0 0 {name=l166 lab=vss}
T {always on, 1/5 of a switch, tracks Ron} 2040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 1800 0 0 {name=RM w=6e-07 l=4.5e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1770 0 0 {name=l167 lab=line}
C {lab_pin.sym} 2500 1830 0 0 {name=l168 lab=refb}
T {5 times RB, matches the base drop} 2540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1800 0 0 {name=CM model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1770 0 0 {name=l169 lab=line}
C {lab_pin.sym} 3000 1830 0 0 {name=l170 lab=refb}
T {bypasses RM inside the loop} 3040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1800 0 0 {name=MN model=sg13_lv_nmos spiceprefix=X w=4e-06 l=2.5e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 3520 1770 0 0 {name=l171 lab=drive}
C {lab_pin.sym} 3480 1800 0 0 {name=l172 lab=idac}
C {lab_pin.sym} 3520 1830 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 3520 1800 0 0 {name=l174 lab=vss}
T {senses the reference collector} 3540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MY model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 2070 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l176 lab=drive}
C {lab_pin.sym} 20 2130 0 0 {name=l177 lab=drive}
C {lab_pin.sym} 20 2100 0 0 {name=l178 lab=vdd}
T {mirror input} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2100 0 0 {name=MP model=sg13_lv_pmos spiceprefix=X w=8e-06 l=1.3e-07 ng=8 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-12 ad=1.7e-12 ps=1.34e-05 pd=1.34e-05}
C {lab_pin.sym} 520 2070 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 480 2100 0 0 {name=l180 lab=drive}
C {lab_pin.sym} 520 2130 0 0 {name=l181 lab=line}
C {lab_pin.sym} 520 2100 0 0 {name=l182 lab=vdd}
T {8 times MY, mA at wake} 540 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MCL model=sg13_lv_nmos spiceprefix=X w=1.5e-07 l=1.5e-06 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {lab_pin.sym} 1020 2070 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 980 2100 0 0 {name=l184 lab=drive}
C {lab_pin.sym} 1020 2130 0 0 {name=l185 lab=idac}
C {lab_pin.sym} 1020 2100 0 0 {name=l186 lab=vss}
T {keeps QR out of saturation} 1040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2100 0 0 {name=CMIL model=cap_cmim w=3e-05 l=3e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2070 0 0 {name=l187 lab=line}
C {lab_pin.sym} 1500 2130 0 0 {name=l188 lab=mil}
T {Miller cap, 59 deg or more at every code} 1540 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2100 0 0 {name=RMIL w=1e-06 l=1.2e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2070 0 0 {name=l189 lab=mil}
C {lab_pin.sym} 2000 2130 0 0 {name=l190 lab=idac}
T {zero near the line pole of the low codes} 2040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 2100 0 0 {name=CL model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 2070 0 0 {name=l191 lab=line}
C {lab_pin.sym} 2500 2130 0 0 {name=l192 lab=vss}
T {RF ground of the line} 2540 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 2100 0 0 {name=RPD w=5e-07 l=6e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 2070 0 0 {name=l193 lab=line}
C {lab_pin.sym} 3000 2130 0 0 {name=l194 lab=vss}
T {27 uA load of MP, same in standby} 3040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 2100 0 0 {name=MHD model=sg13_lv_pmos spiceprefix=X w=2.5e-06 l=1e-06 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06}
C {lab_pin.sym} 3520 2070 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 3480 2100 0 0 {name=l196 lab=ibf}
C {lab_pin.sym} 3520 2130 0 0 {name=l197 lab=ibf}
C {lab_pin.sym} 3520 2100 0 0 {name=l198 lab=vdd}
T {takes ibf, 25 uA} 3540 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MHS model=sg13_lv_pmos spiceprefix=X w=4.5e-06 l=1e-06 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 20 2370 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l200 lab=ibf}
C {lab_pin.sym} 20 2430 0 0 {name=l201 lab=hold}
C {lab_pin.sym} 20 2400 0 0 {name=l202 lab=vdd}
T {42 uA, the DAC at code 2} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2400 0 0 {name=MHE model=sg13_lv_pmos spiceprefix=X w=2e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 520 2370 0 0 {name=l203 lab=hold}
C {lab_pin.sym} 480 2400 0 0 {name=l204 lab=end}
C {lab_pin.sym} 520 2430 0 0 {name=l205 lab=idac}
C {lab_pin.sym} 520 2400 0 0 {name=l206 lab=vdd}
T {steers the hold into idac} 540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2400 0 0 {name=MHF model=sg13_lv_pmos spiceprefix=X w=2e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1020 2370 0 0 {name=l207 lab=hold}
C {lab_pin.sym} 980 2400 0 0 {name=l208 lab=enf}
C {lab_pin.sym} 1020 2430 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=l210 lab=vdd}
T {dumps the hold while en is high} 1040 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MEP1 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1520 2370 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 1480 2400 0 0 {name=l212 lab=en}
C {lab_pin.sym} 1520 2430 0 0 {name=l213 lab=enb}
C {lab_pin.sym} 1520 2400 0 0 {name=l214 lab=vdd}
T {logic, minimum length} 1540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MEN1 model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 2020 2370 0 0 {name=l215 lab=enb}
C {lab_pin.sym} 1980 2400 0 0 {name=l216 lab=en}
C {lab_pin.sym} 2020 2430 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 2020 2400 0 0 {name=l218 lab=vss}
T {logic, half the PMOS} 2040 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 2400 0 0 {name=MEP2 model=sg13_lv_pmos spiceprefix=X w=3e-07 l=1e-06 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 2520 2370 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 2480 2400 0 0 {name=l220 lab=enb}
C {lab_pin.sym} 2520 2430 0 0 {name=l221 lab=end}
C {lab_pin.sym} 2520 2400 0 0 {name=l222 lab=vdd}
T {weak, slow rise, off late} 2540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2400 0 0 {name=MEN2 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 3020 2370 0 0 {name=l223 lab=end}
C {lab_pin.sym} 2980 2400 0 0 {name=l224 lab=enb}
C {lab_pin.sym} 3020 2430 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 3020 2400 0 0 {name=l226 lab=vss}
T {fast fall, on early} 3040 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 2400 0 0 {name=CD2 model=cap_cmim w=3e-06 l=3e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 2370 0 0 {name=l227 lab=end}
C {lab_pin.sym} 3500 2430 0 0 {name=l228 lab=vss}
T {overlap with the DAC slices, 0.3 ns} 3540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MEP3 model=sg13_lv_pmos spiceprefix=X w=3e-07 l=1e-06 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 20 2670 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l230 lab=en}
C {lab_pin.sym} 20 2730 0 0 {name=l231 lab=enf}
C {lab_pin.sym} 20 2700 0 0 {name=l232 lab=vdd}
T {weak, slow rise, off late} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2700 0 0 {name=MEN3 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 520 2670 0 0 {name=l233 lab=enf}
C {lab_pin.sym} 480 2700 0 0 {name=l234 lab=en}
C {lab_pin.sym} 520 2730 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 520 2700 0 0 {name=l236 lab=vss}
T {fast fall, on early} 540 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 2700 0 0 {name=CD3 model=cap_cmim w=3e-06 l=3e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2670 0 0 {name=l237 lab=enf}
C {lab_pin.sym} 1000 2730 0 0 {name=l238 lab=vss}
T {overlap with the DAC slices, 0.3 ns} 1040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2700 0 0 {name=CW_out model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 2670 0 0 {name=l239 lab=out}
C {lab_pin.sym} 1500 2730 0 0 {name=l240 lab=vss}
T {out wire, estimate} 1540 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2700 0 0 {name=CW_inp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 2670 0 0 {name=l241 lab=inp}
C {lab_pin.sym} 2000 2730 0 0 {name=l242 lab=vss}
T {inp wire, estimate} 2040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 2700 0 0 {name=CW_inn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2500 2670 0 0 {name=l243 lab=inn}
C {lab_pin.sym} 2500 2730 0 0 {name=l244 lab=vss}
T {inn wire, estimate} 2540 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 2700 0 0 {name=CW_line model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 2670 0 0 {name=l245 lab=line}
C {lab_pin.sym} 3000 2730 0 0 {name=l246 lab=vss}
T {line wire, estimate} 3040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 2700 0 0 {name=CW_idac model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3500 2670 0 0 {name=l247 lab=idac}
C {lab_pin.sym} 3500 2730 0 0 {name=l248 lab=vss}
T {idac wire, estimate} 3540 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=CW_drive model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l249 lab=drive}
C {lab_pin.sym} 0 3030 0 0 {name=l250 lab=vss}
T {drive wire, estimate} 40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3000 0 0 {name=CW_ibf model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 2970 0 0 {name=l251 lab=ibf}
C {lab_pin.sym} 500 3030 0 0 {name=l252 lab=vss}
T {ibf wire, estimate} 540 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 3000 0 0 {name=CW_hold model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 2970 0 0 {name=l253 lab=hold}
C {lab_pin.sym} 1000 3030 0 0 {name=l254 lab=vss}
T {hold wire, estimate} 1040 3040 0 0 0.2 0.2 {}
