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
C {iopin.sym} -400 -500 0 0 {name=p6 lab=ibf}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=stby}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QAp model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bap}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=eap}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2.0 mA at code 15, 0.33 mA per stripe} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 0 0 0 {name=REAp w=1.92e-05 l=3e-06 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l5 lab=eap}
C {lab_pin.sym} 500 30 0 0 {name=l6 lab=vss}
T {gm*RE about 0.12 at code 15, law stays near linear} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CCAp model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 1000 30 0 0 {name=l8 lab=bap}
T {600 fF, 10 ohm at 28 GHz} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RBAp w=3e-06 l=6.7e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l9 lab=la}
C {lab_pin.sym} 1500 30 0 0 {name=l10 lab=bap}
T {600 ohm, RB*C about 0.4 ns} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=CWAp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=bap}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=vss}
T {base wire, estimate} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2500 0 0 0 {name=QAn model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2520 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=l14 lab=ban}
C {lab_pin.sym} 2520 30 0 0 {name=l15 lab=ean}
C {lab_pin.sym} 2520 0 0 0 {name=l16 lab=vss}
T {2.0 mA at code 15, 0.33 mA per stripe} 2540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3000 0 0 0 {name=REAn w=1.92e-05 l=3e-06 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 0 {name=l17 lab=ean}
C {lab_pin.sym} 3000 30 0 0 {name=l18 lab=vss}
T {gm*RE about 0.12 at code 15, law stays near linear} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CCAn model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 3500 30 0 0 {name=l20 lab=ban}
T {600 fF, 10 ohm at 28 GHz} 3540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RBAn w=3e-06 l=6.7e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=la}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=ban}
T {600 ohm, RB*C about 0.4 ns} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 300 0 0 {name=CWAn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 270 0 0 {name=l23 lab=ban}
C {lab_pin.sym} 500 330 0 0 {name=l24 lab=vss}
T {base wire, estimate} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 300 0 0 {name=QBp model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1020 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=bbp}
C {lab_pin.sym} 1020 330 0 0 {name=l27 lab=ebp}
C {lab_pin.sym} 1020 300 0 0 {name=l28 lab=vss}
T {2.0 mA at code 15, 0.33 mA per stripe} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 300 0 0 {name=REBp w=1.92e-05 l=3e-06 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 270 0 0 {name=l29 lab=ebp}
C {lab_pin.sym} 1500 330 0 0 {name=l30 lab=vss}
T {gm*RE about 0.12 at code 15, law stays near linear} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CCBp model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l31 lab=inp}
C {lab_pin.sym} 2000 330 0 0 {name=l32 lab=bbp}
T {600 fF, 10 ohm at 28 GHz} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 300 0 0 {name=RBBp w=3e-06 l=6.7e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 270 0 0 {name=l33 lab=lb}
C {lab_pin.sym} 2500 330 0 0 {name=l34 lab=bbp}
T {600 ohm, RB*C about 0.4 ns} 2540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 300 0 0 {name=CWBp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 270 0 0 {name=l35 lab=bbp}
C {lab_pin.sym} 3000 330 0 0 {name=l36 lab=vss}
T {base wire, estimate} 3040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 300 0 0 {name=QBn model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 3520 270 0 0 {name=l37 lab=out}
C {lab_pin.sym} 3480 300 0 0 {name=l38 lab=bbn}
C {lab_pin.sym} 3520 330 0 0 {name=l39 lab=ebn}
C {lab_pin.sym} 3520 300 0 0 {name=l40 lab=vss}
T {2.0 mA at code 15, 0.33 mA per stripe} 3540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=REBn w=1.92e-05 l=3e-06 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=ebn}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=vss}
T {gm*RE about 0.12 at code 15, law stays near linear} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CCBn model=cap_cmim w=2e-05 l=2e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 500 630 0 0 {name=l44 lab=bbn}
T {600 fF, 10 ohm at 28 GHz} 540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RBBn w=3e-06 l=6.7e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=l45 lab=lb}
C {lab_pin.sym} 1000 630 0 0 {name=l46 lab=bbn}
T {600 ohm, RB*C about 0.4 ns} 1040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=CWBn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l47 lab=bbn}
C {lab_pin.sym} 1500 630 0 0 {name=l48 lab=vss}
T {base wire, estimate} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 2020 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l50 lab=stby}
C {lab_pin.sym} 2020 630 0 0 {name=l51 lab=stbyb}
C {lab_pin.sym} 2020 600 0 0 {name=l52 lab=vdd}
T {logic, minimum length} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 2520 570 0 0 {name=l53 lab=stbyb}
C {lab_pin.sym} 2480 600 0 0 {name=l54 lab=stby}
C {lab_pin.sym} 2520 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2520 600 0 0 {name=l56 lab=vss}
T {logic, half the PMOS} 2540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 3020 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2980 600 0 0 {name=l58 lab=sign}
C {lab_pin.sym} 3020 630 0 0 {name=l59 lab=signb}
C {lab_pin.sym} 3020 600 0 0 {name=l60 lab=vdd}
T {logic, minimum length} 3040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 3520 570 0 0 {name=l61 lab=signb}
C {lab_pin.sym} 3480 600 0 0 {name=l62 lab=sign}
C {lab_pin.sym} 3520 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 3520 600 0 0 {name=l64 lab=vss}
T {logic, half the PMOS} 3540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MNPA1 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 870 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=stbyb}
C {lab_pin.sym} 20 930 0 0 {name=l67 lab=cuta}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=vdd}
T {NAND, drives two switch gates} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MNPA2 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 520 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 480 900 0 0 {name=l70 lab=signb}
C {lab_pin.sym} 520 930 0 0 {name=l71 lab=cuta}
C {lab_pin.sym} 520 900 0 0 {name=l72 lab=vdd}
T {NAND pull-up} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MNNA1 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1020 870 0 0 {name=l73 lab=cuta}
C {lab_pin.sym} 980 900 0 0 {name=l74 lab=stbyb}
C {lab_pin.sym} 1020 930 0 0 {name=l75 lab=na}
C {lab_pin.sym} 1020 900 0 0 {name=l76 lab=vss}
T {NAND stack} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MNNA2 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1520 870 0 0 {name=l77 lab=na}
C {lab_pin.sym} 1480 900 0 0 {name=l78 lab=signb}
C {lab_pin.sym} 1520 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 900 0 0 {name=l80 lab=vss}
T {NAND stack} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MSA model=sg13_lv_pmos spiceprefix=X w=1.6e-05 l=1.3e-07 ng=4 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08e-12 ad=4.08e-12 ps=2.604e-05 pd=2.604e-05}
C {lab_pin.sym} 2020 870 0 0 {name=l81 lab=line}
C {lab_pin.sym} 1980 900 0 0 {name=l82 lab=cuta}
C {lab_pin.sym} 2020 930 0 0 {name=l83 lab=la}
C {lab_pin.sym} 2020 900 0 0 {name=l84 lab=line}
T {passes base charge, 1 mA peak, well on the line} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 900 0 0 {name=MCA model=sg13_lv_nmos spiceprefix=X w=4e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 2520 870 0 0 {name=l85 lab=la}
C {lab_pin.sym} 2480 900 0 0 {name=l86 lab=cuta}
C {lab_pin.sym} 2520 930 0 0 {name=l87 lab=park}
C {lab_pin.sym} 2520 900 0 0 {name=l88 lab=vss}
T {pulls a cut base line to park} 2540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MNPB1 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 3020 870 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2980 900 0 0 {name=l90 lab=stbyb}
C {lab_pin.sym} 3020 930 0 0 {name=l91 lab=cutb}
C {lab_pin.sym} 3020 900 0 0 {name=l92 lab=vdd}
T {NAND, drives two switch gates} 3040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 900 0 0 {name=MNPB2 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 3520 870 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 3480 900 0 0 {name=l94 lab=sign}
C {lab_pin.sym} 3520 930 0 0 {name=l95 lab=cutb}
C {lab_pin.sym} 3520 900 0 0 {name=l96 lab=vdd}
T {NAND pull-up} 3540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNNB1 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=cutb}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=stbyb}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=nb}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
T {NAND stack} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=MNNB2 model=sg13_lv_nmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 520 1170 0 0 {name=l101 lab=nb}
C {lab_pin.sym} 480 1200 0 0 {name=l102 lab=sign}
C {lab_pin.sym} 520 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l104 lab=vss}
T {NAND stack} 540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MSB model=sg13_lv_pmos spiceprefix=X w=1.6e-05 l=1.3e-07 ng=4 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08e-12 ad=4.08e-12 ps=2.604e-05 pd=2.604e-05}
C {lab_pin.sym} 1020 1170 0 0 {name=l105 lab=line}
C {lab_pin.sym} 980 1200 0 0 {name=l106 lab=cutb}
C {lab_pin.sym} 1020 1230 0 0 {name=l107 lab=lb}
C {lab_pin.sym} 1020 1200 0 0 {name=l108 lab=line}
T {passes base charge, 1 mA peak, well on the line} 1040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MCB model=sg13_lv_nmos spiceprefix=X w=4e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1520 1170 0 0 {name=l109 lab=lb}
C {lab_pin.sym} 1480 1200 0 0 {name=l110 lab=cutb}
C {lab_pin.sym} 1520 1230 0 0 {name=l111 lab=park}
C {lab_pin.sym} 1520 1200 0 0 {name=l112 lab=vss}
T {pulls a cut base line to park} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MK model=sg13_lv_nmos spiceprefix=X w=1e-05 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.136e-05 pd=2.136e-05}
C {lab_pin.sym} 2020 1170 0 0 {name=l113 lab=park}
C {lab_pin.sym} 1980 1200 0 0 {name=l114 lab=park}
C {lab_pin.sym} 2020 1230 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l116 lab=vss}
T {park diode, sinks the base charge of a cut pair} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1200 0 0 {name=MKB model=sg13_lv_pmos spiceprefix=X w=5e-07 l=2e-06 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 2520 1170 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2480 1200 0 0 {name=l118 lab=drive}
C {lab_pin.sym} 2520 1230 0 0 {name=l119 lab=park}
C {lab_pin.sym} 2520 1200 0 0 {name=l120 lab=vdd}
T {park bias, about 0.5 uA} 2540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 1200 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 1170 0 0 {name=l121 lab=idac}
C {lab_pin.sym} 2980 1200 0 0 {name=l122 lab=refb}
C {lab_pin.sym} 3020 1230 0 0 {name=l123 lab=refe}
C {lab_pin.sym} 3020 1200 0 0 {name=l124 lab=vss}
T {1/6 of an output device} 3040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3500 1200 0 0 {name=RER w=3.2e-06 l=3e-06 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 1170 0 0 {name=l125 lab=refe}
C {lab_pin.sym} 3500 1230 0 0 {name=l126 lab=vss}
T {6 times RE} 3540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RM w=5e-07 l=6.7e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l127 lab=line}
C {lab_pin.sym} 0 1530 0 0 {name=l128 lab=refb}
T {6 times RB, matches the base drop} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1500 0 0 {name=CM model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1470 0 0 {name=l129 lab=line}
C {lab_pin.sym} 500 1530 0 0 {name=l130 lab=refb}
T {bypasses RM inside the loop} 540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MN model=sg13_lv_nmos spiceprefix=X w=4e-06 l=2.5e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1020 1470 0 0 {name=l131 lab=drive}
C {lab_pin.sym} 980 1500 0 0 {name=l132 lab=idac}
C {lab_pin.sym} 1020 1530 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l134 lab=vss}
T {senses the reference collector} 1040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MY model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1520 1470 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1480 1500 0 0 {name=l136 lab=drive}
C {lab_pin.sym} 1520 1530 0 0 {name=l137 lab=drive}
C {lab_pin.sym} 1520 1500 0 0 {name=l138 lab=vdd}
T {mirror input} 1540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MP model=sg13_lv_pmos spiceprefix=X w=8e-06 l=1.3e-07 ng=8 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-12 ad=1.7e-12 ps=1.34e-05 pd=1.34e-05}
C {lab_pin.sym} 2020 1470 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1980 1500 0 0 {name=l140 lab=drive}
C {lab_pin.sym} 2020 1530 0 0 {name=l141 lab=line}
C {lab_pin.sym} 2020 1500 0 0 {name=l142 lab=vdd}
T {8 times MY, mA at wake} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1500 0 0 {name=MCL model=sg13_lv_nmos spiceprefix=X w=1.5e-07 l=1.5e-06 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {lab_pin.sym} 2520 1470 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2480 1500 0 0 {name=l144 lab=drive}
C {lab_pin.sym} 2520 1530 0 0 {name=l145 lab=idac}
C {lab_pin.sym} 2520 1500 0 0 {name=l146 lab=vss}
T {keeps QR out of saturation} 2540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1500 0 0 {name=CMIL model=cap_cmim w=1.8e-05 l=1.8e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1470 0 0 {name=l147 lab=line}
C {lab_pin.sym} 3000 1530 0 0 {name=l148 lab=idac}
T {Miller cap, loop crossover near 250 MHz} 3040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 1500 0 0 {name=CL model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 1470 0 0 {name=l149 lab=line}
C {lab_pin.sym} 3500 1530 0 0 {name=l150 lab=vss}
T {RF ground of the line} 3540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RPD w=5e-07 l=6e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l151 lab=line}
C {lab_pin.sym} 0 1830 0 0 {name=l152 lab=vss}
T {27 uA load of MP, same in standby} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1800 0 0 {name=CW_out model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=l153 lab=out}
C {lab_pin.sym} 500 1830 0 0 {name=l154 lab=vss}
T {out wire, estimate} 540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1800 0 0 {name=CW_inp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l155 lab=inp}
C {lab_pin.sym} 1000 1830 0 0 {name=l156 lab=vss}
T {inp wire, estimate} 1040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=CW_inn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l157 lab=inn}
C {lab_pin.sym} 1500 1830 0 0 {name=l158 lab=vss}
T {inn wire, estimate} 1540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1800 0 0 {name=CW_line model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l159 lab=line}
C {lab_pin.sym} 2000 1830 0 0 {name=l160 lab=vss}
T {line wire, estimate} 2040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1800 0 0 {name=CW_idac model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2500 1770 0 0 {name=l161 lab=idac}
C {lab_pin.sym} 2500 1830 0 0 {name=l162 lab=vss}
T {idac wire, estimate} 2540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1800 0 0 {name=CW_drive model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 1770 0 0 {name=l163 lab=drive}
C {lab_pin.sym} 3000 1830 0 0 {name=l164 lab=vss}
T {drive wire, estimate} 3040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 1800 0 0 {name=CW_la model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3500 1770 0 0 {name=l165 lab=la}
C {lab_pin.sym} 3500 1830 0 0 {name=l166 lab=vss}
T {la wire, estimate} 3540 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=CW_lb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l167 lab=lb}
C {lab_pin.sym} 0 2130 0 0 {name=l168 lab=vss}
T {lb wire, estimate} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2100 0 0 {name=CW_park model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 2070 0 0 {name=l169 lab=park}
C {lab_pin.sym} 500 2130 0 0 {name=l170 lab=vss}
T {park wire, estimate} 540 2140 0 0 0.2 0.2 {}
