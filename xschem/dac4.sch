v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=iunit}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=code0}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=code1}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=code2}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=code3}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=iout}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD model=sg13_lv_pmos spiceprefix=X w=7e-07 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.38e-13 ad=2.38e-13 ps=2.08e-06 pd=2.08e-06}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iunit}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=iunit}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode, 10 uA, short for a fast gate line} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MU0_0 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=iunit}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=d0}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vdd}
T {unit 20 uA, twice the diode} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MO0 model=sg13_lv_pmos spiceprefix=X w=1.2e-05 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=d0}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=codeb0}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=iout}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=d0}
T {steers to iout, wide for 0.65 V of gate drive} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MX0 model=sg13_lv_pmos spiceprefix=X w=1.2e-05 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=d0}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=code0}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=d0}
T {dumps when off, keeps the source saturated} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MIP0 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=code0}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=codeb0}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
T {logic, minimum length} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MIN0 model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=codeb0}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=code0}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vss}
T {logic, half the PMOS} 2540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MU1_0 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 3020 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=iunit}
C {lab_pin.sym} 3020 30 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 3020 0 0 0 {name=l28 lab=vdd}
T {unit 20 uA, twice the diode} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MU1_1 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 3520 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=iunit}
C {lab_pin.sym} 3520 30 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 3520 0 0 0 {name=l32 lab=vdd}
T {unit 20 uA, twice the diode} 3540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MO1 model=sg13_lv_pmos spiceprefix=X w=2.4e-05 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.16e-12 ad=8.16e-12 ps=4.936e-05 pd=4.936e-05}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=d1}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=codeb1}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=iout}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=d1}
T {steers to iout, wide for 0.65 V of gate drive} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MX1 model=sg13_lv_pmos spiceprefix=X w=2.4e-05 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.16e-12 ad=8.16e-12 ps=4.936e-05 pd=4.936e-05}
C {lab_pin.sym} 520 270 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 480 300 0 0 {name=l38 lab=code1}
C {lab_pin.sym} 520 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l40 lab=d1}
T {dumps when off, keeps the source saturated} 540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1020 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l42 lab=code1}
C {lab_pin.sym} 1020 330 0 0 {name=l43 lab=codeb1}
C {lab_pin.sym} 1020 300 0 0 {name=l44 lab=vdd}
T {logic, minimum length} 1040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=codeb1}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=code1}
C {lab_pin.sym} 1520 330 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vss}
T {logic, half the PMOS} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MU2_0 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 2020 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l50 lab=iunit}
C {lab_pin.sym} 2020 330 0 0 {name=l51 lab=d2}
C {lab_pin.sym} 2020 300 0 0 {name=l52 lab=vdd}
T {unit 20 uA, twice the diode} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 300 0 0 {name=MU2_1 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 2520 270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2480 300 0 0 {name=l54 lab=iunit}
C {lab_pin.sym} 2520 330 0 0 {name=l55 lab=d2}
C {lab_pin.sym} 2520 300 0 0 {name=l56 lab=vdd}
T {unit 20 uA, twice the diode} 2540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=MU2_2 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 3020 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2980 300 0 0 {name=l58 lab=iunit}
C {lab_pin.sym} 3020 330 0 0 {name=l59 lab=d2}
C {lab_pin.sym} 3020 300 0 0 {name=l60 lab=vdd}
T {unit 20 uA, twice the diode} 3040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 300 0 0 {name=MU2_3 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 3520 270 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 3480 300 0 0 {name=l62 lab=iunit}
C {lab_pin.sym} 3520 330 0 0 {name=l63 lab=d2}
C {lab_pin.sym} 3520 300 0 0 {name=l64 lab=vdd}
T {unit 20 uA, twice the diode} 3540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MO2 model=sg13_lv_pmos spiceprefix=X w=4.8e-05 l=1.3e-07 ng=4 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.224e-11 ad=1.224e-11 ps=7.404e-05 pd=7.404e-05}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=d2}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=codeb2}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=iout}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=d2}
T {steers to iout, wide for 0.65 V of gate drive} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MX2 model=sg13_lv_pmos spiceprefix=X w=4.8e-05 l=1.3e-07 ng=4 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.224e-11 ad=1.224e-11 ps=7.404e-05 pd=7.404e-05}
C {lab_pin.sym} 520 570 0 0 {name=l69 lab=d2}
C {lab_pin.sym} 480 600 0 0 {name=l70 lab=code2}
C {lab_pin.sym} 520 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l72 lab=d2}
T {dumps when off, keeps the source saturated} 540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1020 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l74 lab=code2}
C {lab_pin.sym} 1020 630 0 0 {name=l75 lab=codeb2}
C {lab_pin.sym} 1020 600 0 0 {name=l76 lab=vdd}
T {logic, minimum length} 1040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 1520 570 0 0 {name=l77 lab=codeb2}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=code2}
C {lab_pin.sym} 1520 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l80 lab=vss}
T {logic, half the PMOS} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MU3_0 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 2020 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l82 lab=iunit}
C {lab_pin.sym} 2020 630 0 0 {name=l83 lab=d3}
C {lab_pin.sym} 2020 600 0 0 {name=l84 lab=vdd}
T {unit 20 uA, twice the diode} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 600 0 0 {name=MU3_1 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 2520 570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2480 600 0 0 {name=l86 lab=iunit}
C {lab_pin.sym} 2520 630 0 0 {name=l87 lab=d3}
C {lab_pin.sym} 2520 600 0 0 {name=l88 lab=vdd}
T {unit 20 uA, twice the diode} 2540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MU3_2 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 3020 570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2980 600 0 0 {name=l90 lab=iunit}
C {lab_pin.sym} 3020 630 0 0 {name=l91 lab=d3}
C {lab_pin.sym} 3020 600 0 0 {name=l92 lab=vdd}
T {unit 20 uA, twice the diode} 3040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 600 0 0 {name=MU3_3 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 3520 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 3480 600 0 0 {name=l94 lab=iunit}
C {lab_pin.sym} 3520 630 0 0 {name=l95 lab=d3}
C {lab_pin.sym} 3520 600 0 0 {name=l96 lab=vdd}
T {unit 20 uA, twice the diode} 3540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MU3_4 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=iunit}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=d3}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=vdd}
T {unit 20 uA, twice the diode} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MU3_5 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 520 870 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 480 900 0 0 {name=l102 lab=iunit}
C {lab_pin.sym} 520 930 0 0 {name=l103 lab=d3}
C {lab_pin.sym} 520 900 0 0 {name=l104 lab=vdd}
T {unit 20 uA, twice the diode} 540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MU3_6 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 1020 870 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 980 900 0 0 {name=l106 lab=iunit}
C {lab_pin.sym} 1020 930 0 0 {name=l107 lab=d3}
C {lab_pin.sym} 1020 900 0 0 {name=l108 lab=vdd}
T {unit 20 uA, twice the diode} 1040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MU3_7 model=sg13_lv_pmos spiceprefix=X w=1.4e-06 l=1.3e-07 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.76e-13 ad=4.76e-13 ps=4.16e-06 pd=4.16e-06}
C {lab_pin.sym} 1520 870 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1480 900 0 0 {name=l110 lab=iunit}
C {lab_pin.sym} 1520 930 0 0 {name=l111 lab=d3}
C {lab_pin.sym} 1520 900 0 0 {name=l112 lab=vdd}
T {unit 20 uA, twice the diode} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MO3 model=sg13_lv_pmos spiceprefix=X w=9.6e-05 l=1.3e-07 ng=8 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04e-11 ad=2.04e-11 ps=0.0001234 pd=0.0001234}
C {lab_pin.sym} 2020 870 0 0 {name=l113 lab=d3}
C {lab_pin.sym} 1980 900 0 0 {name=l114 lab=codeb3}
C {lab_pin.sym} 2020 930 0 0 {name=l115 lab=iout}
C {lab_pin.sym} 2020 900 0 0 {name=l116 lab=d3}
T {steers to iout, wide for 0.65 V of gate drive} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 900 0 0 {name=MX3 model=sg13_lv_pmos spiceprefix=X w=9.6e-05 l=1.3e-07 ng=8 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04e-11 ad=2.04e-11 ps=0.0001234 pd=0.0001234}
C {lab_pin.sym} 2520 870 0 0 {name=l117 lab=d3}
C {lab_pin.sym} 2480 900 0 0 {name=l118 lab=code3}
C {lab_pin.sym} 2520 930 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2520 900 0 0 {name=l120 lab=d3}
T {dumps when off, keeps the source saturated} 2540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MIP3 model=sg13_lv_pmos spiceprefix=X w=1e-06 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 3020 870 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2980 900 0 0 {name=l122 lab=code3}
C {lab_pin.sym} 3020 930 0 0 {name=l123 lab=codeb3}
C {lab_pin.sym} 3020 900 0 0 {name=l124 lab=vdd}
T {logic, minimum length} 3040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 900 0 0 {name=MIN3 model=sg13_lv_nmos spiceprefix=X w=5e-07 l=1.3e-07 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 3520 870 0 0 {name=l125 lab=codeb3}
C {lab_pin.sym} 3480 900 0 0 {name=l126 lab=code3}
C {lab_pin.sym} 3520 930 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 3520 900 0 0 {name=l128 lab=vss}
T {logic, half the PMOS} 3540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW_iunit model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l129 lab=iunit}
C {lab_pin.sym} 0 1230 0 0 {name=l130 lab=vss}
T {gate line wire, estimate} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 1200 0 0 {name=CW_iout model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l131 lab=iout}
C {lab_pin.sym} 500 1230 0 0 {name=l132 lab=vss}
T {output wire, estimate} 540 1240 0 0 0.2 0.2 {}
