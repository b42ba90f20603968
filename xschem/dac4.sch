v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -420 0 0 {name=p1 lab=iunit}
C {iopin.sym} -700 -395 0 0 {name=p2 lab=code0}
C {iopin.sym} -700 -370 0 0 {name=p3 lab=code1}
C {iopin.sym} -700 -345 0 0 {name=p4 lab=code2}
C {iopin.sym} -700 -320 0 0 {name=p5 lab=code3}
C {iopin.sym} -700 -295 0 0 {name=p6 lab=iout}
C {iopin.sym} -700 -270 0 0 {name=p7 lab=vdd}
C {iopin.sym} -700 -245 0 0 {name=p8 lab=vss}
T {dac4} -700 -560 0 0 0.6 0.6 {}
N -120 -70 2920 -70 {lab=iunit}
N -120 -110 2960 -110 {lab=vdd}
C {lab_pin.sym} -120 -70 0 0 {name=l1 lab=iunit}
C {lab_pin.sym} -120 -110 0 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MR0 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N -20 0 -20 -70 {}
N 20 -30 20 -110 {}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
N 20 30 20 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 0 0 0 {name=MR1 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 110 0 110 -70 {}
N 150 -30 150 -110 {}
C {lab_pin.sym} 150 0 0 1 {name=l4 lab=vdd}
N 150 30 150 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MR2 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 240 0 240 -70 {}
N 280 -30 280 -110 {}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=vdd}
N 280 30 280 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 0 0 0 {name=MR3 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 370 0 370 -70 {}
N 410 -30 410 -110 {}
C {lab_pin.sym} 410 0 0 1 {name=l6 lab=vdd}
N 410 30 410 60 {}
N 20 60 410 60 {}
N 20 60 -60 60 {}
N -60 60 -60 -70 {}
T {reference, 4 units fed 80 uA} -40 100 0 0 0.2 0.2 {}
T {4 units make the gate line four times faster} -40 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 670 0 0 0 {name=MU0_0 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 650 0 650 -70 {}
N 690 -30 690 -110 {}
C {lab_pin.sym} 690 0 0 1 {name=l7 lab=vdd}
N 690 30 690 80 {}
N 690 80 690 80 {lab=d0}
C {lab_pin.sym} 690 80 0 1 {name=l8 lab=d0}
T {bit 0: 1 unit} 650 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 0 0 0 {name=MU1_0 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 930 0 930 -70 {}
N 970 -30 970 -110 {}
C {lab_pin.sym} 970 0 0 1 {name=l9 lab=vdd}
N 970 30 970 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MU1_1 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 1060 0 1060 -70 {}
N 1100 -30 1100 -110 {}
C {lab_pin.sym} 1100 0 0 1 {name=l10 lab=vdd}
N 1100 30 1100 80 {}
N 970 80 1100 80 {lab=d1}
C {lab_pin.sym} 1100 80 0 1 {name=l11 lab=d1}
T {bit 1: 2 units} 930 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MU2_0 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 1340 0 1340 -70 {}
N 1380 -30 1380 -110 {}
C {lab_pin.sym} 1380 0 0 1 {name=l12 lab=vdd}
N 1380 30 1380 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1490 0 0 0 {name=MU2_1 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 1470 0 1470 -70 {}
N 1510 -30 1510 -110 {}
C {lab_pin.sym} 1510 0 0 1 {name=l13 lab=vdd}
N 1510 30 1510 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 0 0 0 {name=MU2_2 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 1600 0 1600 -70 {}
N 1640 -30 1640 -110 {}
C {lab_pin.sym} 1640 0 0 1 {name=l14 lab=vdd}
N 1640 30 1640 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=MU2_3 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 1730 0 1730 -70 {}
N 1770 -30 1770 -110 {}
C {lab_pin.sym} 1770 0 0 1 {name=l15 lab=vdd}
N 1770 30 1770 80 {}
N 1380 80 1770 80 {lab=d2}
C {lab_pin.sym} 1770 80 0 1 {name=l16 lab=d2}
T {bit 2: 4 units} 1340 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2030 0 0 0 {name=MU3_0 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 2010 0 2010 -70 {}
N 2050 -30 2050 -110 {}
C {lab_pin.sym} 2050 0 0 1 {name=l17 lab=vdd}
N 2050 30 2050 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MU3_1 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 2140 0 2140 -70 {}
N 2180 -30 2180 -110 {}
C {lab_pin.sym} 2180 0 0 1 {name=l18 lab=vdd}
N 2180 30 2180 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2290 0 0 0 {name=MU3_2 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 2270 0 2270 -70 {}
N 2310 -30 2310 -110 {}
C {lab_pin.sym} 2310 0 0 1 {name=l19 lab=vdd}
N 2310 30 2310 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 0 0 0 {name=MU3_3 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 2400 0 2400 -70 {}
N 2440 -30 2440 -110 {}
C {lab_pin.sym} 2440 0 0 1 {name=l20 lab=vdd}
N 2440 30 2440 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 0 0 0 {name=MU3_4 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 2530 0 2530 -70 {}
N 2570 -30 2570 -110 {}
C {lab_pin.sym} 2570 0 0 1 {name=l21 lab=vdd}
N 2570 30 2570 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 0 0 0 {name=MU3_5 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 2660 0 2660 -70 {}
N 2700 -30 2700 -110 {}
C {lab_pin.sym} 2700 0 0 1 {name=l22 lab=vdd}
N 2700 30 2700 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2810 0 0 0 {name=MU3_6 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 2790 0 2790 -70 {}
N 2830 -30 2830 -110 {}
C {lab_pin.sym} 2830 0 0 1 {name=l23 lab=vdd}
N 2830 30 2830 80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 0 0 0 {name=MU3_7 model=sg13_lv_pmos spiceprefix=X w=8e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
N 2920 0 2920 -70 {}
N 2960 -30 2960 -110 {}
C {lab_pin.sym} 2960 0 0 1 {name=l24 lab=vdd}
N 2960 30 2960 80 {}
N 2050 80 2960 80 {lab=d3}
C {lab_pin.sym} 2960 80 0 1 {name=l25 lab=d3}
T {bit 3: 8 units} 2010 -170 0 0 0.25 0.25 {}
T {units 8/1 um, 20 uA, VT sigma 0.8 mV, low overdrive for headroom} 650 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 670 220 0 0 {name=MO0 model=sg13_lv_pmos spiceprefix=X w=12e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MX0 model=sg13_lv_pmos spiceprefix=X w=12e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08e-12 ad=4.08e-12 ps=2.468e-05 pd=2.468e-05}
N 690 80 690 190 {}
N 690 150 800 150 {}
N 800 150 800 190 {}
C {lab_pin.sym} 650 220 0 0 {name=l26 lab=codeb0}
C {lab_pin.sym} 760 220 0 0 {name=l27 lab=code0}
C {lab_pin.sym} 690 220 0 1 {name=l28 lab=d0}
C {lab_pin.sym} 800 220 0 1 {name=l29 lab=d0}
N 690 250 690 320 {}
N 800 250 800 280 {}
C {lab_pin.sym} 800 280 0 1 {name=l30 lab=vss}
T {12 um, 12 um per unit} 650 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 220 0 0 {name=MO1 model=sg13_lv_pmos spiceprefix=X w=24e-6 l=0.13e-6 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.16e-12 ad=8.16e-12 ps=4.936e-05 pd=4.936e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 220 0 0 {name=MX1 model=sg13_lv_pmos spiceprefix=X w=24e-6 l=0.13e-6 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.16e-12 ad=8.16e-12 ps=4.936e-05 pd=4.936e-05}
N 970 80 970 190 {}
N 970 150 1080 150 {}
N 1080 150 1080 190 {}
C {lab_pin.sym} 930 220 0 0 {name=l31 lab=codeb1}
C {lab_pin.sym} 1040 220 0 0 {name=l32 lab=code1}
C {lab_pin.sym} 970 220 0 1 {name=l33 lab=d1}
C {lab_pin.sym} 1080 220 0 1 {name=l34 lab=d1}
N 970 250 970 320 {}
N 1080 250 1080 280 {}
C {lab_pin.sym} 1080 280 0 1 {name=l35 lab=vss}
T {24 um, 12 um per unit} 930 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 220 0 0 {name=MO2 model=sg13_lv_pmos spiceprefix=X w=48e-6 l=0.13e-6 ng=4 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.632e-11 ad=1.632e-11 ps=9.872e-05 pd=9.872e-05}
C {sg13g2_pr/sg13_lv_pmos.sym} 1470 220 0 0 {name=MX2 model=sg13_lv_pmos spiceprefix=X w=48e-6 l=0.13e-6 ng=4 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.632e-11 ad=1.632e-11 ps=9.872e-05 pd=9.872e-05}
N 1380 80 1380 190 {}
N 1380 150 1490 150 {}
N 1490 150 1490 190 {}
C {lab_pin.sym} 1340 220 0 0 {name=l36 lab=codeb2}
C {lab_pin.sym} 1450 220 0 0 {name=l37 lab=code2}
C {lab_pin.sym} 1380 220 0 1 {name=l38 lab=d2}
C {lab_pin.sym} 1490 220 0 1 {name=l39 lab=d2}
N 1380 250 1380 320 {}
N 1490 250 1490 280 {}
C {lab_pin.sym} 1490 280 0 1 {name=l40 lab=vss}
T {48 um, 12 um per unit} 1340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2030 220 0 0 {name=MO3 model=sg13_lv_pmos spiceprefix=X w=96e-6 l=0.13e-6 ng=8 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.264e-11 ad=3.264e-11 ps=0.0001974 pd=0.0001974}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 220 0 0 {name=MX3 model=sg13_lv_pmos spiceprefix=X w=96e-6 l=0.13e-6 ng=8 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.264e-11 ad=3.264e-11 ps=0.0001974 pd=0.0001974}
N 2050 80 2050 190 {}
N 2050 150 2160 150 {}
N 2160 150 2160 190 {}
C {lab_pin.sym} 2010 220 0 0 {name=l41 lab=codeb3}
C {lab_pin.sym} 2120 220 0 0 {name=l42 lab=code3}
C {lab_pin.sym} 2050 220 0 1 {name=l43 lab=d3}
C {lab_pin.sym} 2160 220 0 1 {name=l44 lab=d3}
N 2050 250 2050 320 {}
N 2160 250 2160 280 {}
C {lab_pin.sym} 2160 280 0 1 {name=l45 lab=vss}
T {96 um, 12 um per unit} 2010 360 0 0 0.2 0.2 {}
N 690 320 2050 320 {lab=iout}
N 2050 320 2960 320 {lab=iout}
C {lab_pin.sym} 2960 320 0 1 {name=l46 lab=iout}
T {MO steers to iout, MX to VSS, wells on the slice} 950 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 560 0 0 {name=MIP0 model=sg13_lv_pmos spiceprefix=X w=1e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 660 0 0 {name=MIN0 model=sg13_lv_nmos spiceprefix=X w=0.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
N -580 590 -580 630 {}
N -620 560 -620 660 {}
C {lab_pin.sym} -620 610 0 0 {name=l47 lab=code0}
N -620 610 -620 610 {}
C {lab_pin.sym} -580 610 0 1 {name=l48 lab=codeb0}
C {lab_pin.sym} -580 530 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -580 560 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -580 690 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -580 660 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 560 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=1e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 660 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=0.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
N -320 590 -320 630 {}
N -360 560 -360 660 {}
C {lab_pin.sym} -360 610 0 0 {name=l53 lab=code1}
N -360 610 -360 610 {}
C {lab_pin.sym} -320 610 0 1 {name=l54 lab=codeb1}
C {lab_pin.sym} -320 530 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -320 560 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} -320 690 0 0 {name=l57 lab=vss}
C {lab_pin.sym} -320 660 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 560 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=1e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 660 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=0.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
N -60 590 -60 630 {}
N -100 560 -100 660 {}
C {lab_pin.sym} -100 610 0 0 {name=l59 lab=code2}
N -100 610 -100 610 {}
C {lab_pin.sym} -60 610 0 1 {name=l60 lab=codeb2}
C {lab_pin.sym} -60 530 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -60 560 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} -60 690 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -60 660 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 560 0 0 {name=MIP3 model=sg13_lv_pmos spiceprefix=X w=1e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 660 0 0 {name=MIN3 model=sg13_lv_nmos spiceprefix=X w=0.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
N 200 590 200 630 {}
N 160 560 160 660 {}
C {lab_pin.sym} 160 610 0 0 {name=l65 lab=code3}
N 160 610 160 610 {}
C {lab_pin.sym} 200 610 0 1 {name=l66 lab=codeb3}
C {lab_pin.sym} 200 530 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 200 560 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 200 690 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 200 660 0 1 {name=l70 lab=vss}
T {code inverters, minimum length} -600 730 0 0 0.2 0.2 {}
