v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 520 0 1 {name=p1 lab=in}
C {ipin.sym} -300 880 0 0 {name=p2 lab=sample}
C {opin.sym} 2700 220 0 0 {name=p3 lab=live}
C {opin.sym} 2700 460 0 0 {name=p4 lab=held}
C {ipin.sym} -300 40 0 0 {name=p5 lab=ib}
C {iopin.sym} -300 -1000 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -960 0 0 {name=p7 lab=vss}
T {REPLICA FOLLOWER} -100 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 400 -560 0 0 {name=Q_ref model=npn13G2 spiceprefix=X Nx=1}
T {replica follower} 460 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -650 0 0 {name=RB_ref w=0.5e-6 l=38.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same base feed} 190 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 140 -520 0 0 {name=CC_ref model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
T {matches the tap load
on the replica base} -90 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -430 0 0 {name=CE_ref model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
T {same hold} 600 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MN_eref l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
T {5 uA sink} 230 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -680 0 1 {name=l1 lab=vdd}
N 420 -590 420 -680 {}
C {lab_pin.sym} 420 -680 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 420 -560 0 1 {name=l3 lab=vss}
N 300 -620 300 -560 {}
N 140 -550 140 -560 {}
N 140 -560 300 -560 {}
N 300 -560 380 -560 {}
C {lab_pin.sym} 140 -490 0 1 {name=l4 lab=vss}
C {lab_wire.sym} 220 -560 0 0 {name=l5 lab=rf_ref}
N 420 -530 420 -460 {}
N 420 -460 420 -430 {}
N 420 -460 560 -460 {}
C {lab_pin.sym} 560 -400 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 380 -400 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 420 -370 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 420 -400 0 1 {name=l9 lab=vss}
T {BIAS} -100 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN_ib l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
T {20 uA diode} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 70 0 0 {name=CW_ib model=cparasitic C=10f spiceprefix=X}
T {ib line} 180 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN_tail l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.61p ad=2.61p ps=20.61u pd=20.61u}
T {40 uA into the
pmos diode} 460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -80 0 1 {name=MP_ref l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
T {40 uA diode} 250 -120 0 0 0.2 0.2 {}
N -300 40 60 40 {}
N 60 40 120 40 {}
N 120 40 120 70 {}
N 60 40 60 100 {}
N 60 100 80 100 {}
N 120 40 200 40 {}
N 200 40 340 40 {}
N 340 40 340 100 {}
N 340 100 380 100 {}
C {lab_pin.sym} 120 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 200 100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 420 130 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 -110 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 420 -80 0 0 {name=l16 lab=vdd}
N 420 70 420 0 {}
N 420 0 420 -50 {}
N 460 -80 570 -80 {}
N 570 -80 570 0 {}
N 570 0 420 0 {}
C {lab_wire.sym} 500 0 0 0 {name=l17 lab=p_ref}
T {RF TAP AND PEAK FOLLOWER} -100 240 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 400 520 0 0 {name=Q_rf model=npn13G2 spiceprefix=X Nx=1}
T {5 uA follower,
peak detector} 460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 430 0 0 {name=RB_rf w=0.5e-6 l=38.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm base
feed, RF-open} 190 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 520 3 0 {name=CC model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
T {38 fF tap, RFOUT
sees about -j600
ohm} 100 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 550 0 0 {name=CW_in model=cparasitic C=5f spiceprefix=X}
T {tap stub at
RFOUT} -110 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 650 0 0 {name=CE_rf model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
T {hold, ripple
under 1 mV at 5
uA} 600 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 680 0 0 {name=MN_erf l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
T {5 uA sink, 1/4
of ib} 230 710 0 0 0.2 0.2 {}
N -300 520 40 520 {}
N 40 520 170 520 {}
C {lab_pin.sym} 40 580 0 1 {name=l18 lab=vss}
N 230 520 300 520 {}
N 300 520 380 520 {}
N 300 460 300 520 {}
C {lab_wire.sym} 270 520 0 0 {name=l19 lab=rf}
C {lab_pin.sym} 300 400 0 1 {name=l20 lab=vdd}
N 420 490 420 400 {}
C {lab_pin.sym} 420 400 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 420 520 0 1 {name=l22 lab=vss}
N 420 550 420 620 {}
N 420 620 420 650 {}
N 420 620 560 620 {}
C {lab_pin.sym} 560 680 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 680 0 0 {name=l24 lab=ib}
C {lab_pin.sym} 420 710 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 420 680 0 1 {name=l26 lab=vss}
T {ENVELOPE PAIR AND LIVE OUTPUT} 900 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 -80 0 0 {name=MP_tail l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.61p ad=2.61p ps=20.61u pd=20.61u}
T {80 uA tail} 1190 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1150 -110 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1150 -80 0 1 {name=l28 lab=vdd}
N 570 -80 1110 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MP_rf l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.57p ad=9.57p ps=75.57u pd=75.57u}
T {weak inversion
for gm} 850 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 1 {name=MP_refin l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.57p ad=9.57p ps=75.57u pd=75.57u}
T {matched half, live
rises with e_rf} 1380 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 1 {name=MN_mirin l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.61p ad=2.61p ps=20.61u pd=20.61u}
T {mirror input} 850 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 300 0 0 {name=MN_mirout l=1u w=12.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.165p ad=2.165p ps=16.96u pd=16.96u}
T {0.8 of the input, gain
0.9 gm RL, live near
0.17 V without RF} 1320 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 250 0 0 {name=RL_live w=0.5e-6 l=40.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {21 kohm, sets gain
and the sampling
time constant} 1510 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1620 250 0 0 {name=CW_live model=cparasitic C=10f spiceprefix=X}
T {route to the
comparator} 1650 290 0 0 0.2 0.2 {}
N 1150 -50 1150 30 {}
N 1020 70 1020 30 {}
N 1020 30 1150 30 {}
N 1150 30 1280 30 {}
N 1280 30 1280 70 {}
C {lab_wire.sym} 1220 30 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1020 100 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 1280 100 0 0 {name=l31 lab=tail}
N 560 620 900 620 {}
N 900 620 900 100 {}
N 900 100 980 100 {}
C {lab_wire.sym} 800 620 0 0 {name=l32 lab=e_rf}
N 560 -460 1360 -460 {}
N 1360 -460 1360 100 {}
N 1360 100 1320 100 {}
C {lab_wire.sym} 800 -460 0 0 {name=l33 lab=e_ref}
N 1020 130 1020 180 {}
N 1020 180 1020 270 {}
N 1060 300 1150 300 {}
N 1150 300 1240 300 {}
N 1150 300 1150 180 {}
N 1150 180 1020 180 {}
C {lab_wire.sym} 1080 180 0 0 {name=l34 lab=d_rf}
C {lab_pin.sym} 1020 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1280 330 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1280 300 0 1 {name=l38 lab=vss}
N 1280 130 1280 220 {}
N 1280 220 1280 270 {}
N 1280 220 1480 220 {}
N 1480 220 1620 220 {}
N 1620 220 2060 220 {}
N 2060 220 2700 220 {}
C {lab_pin.sym} 1480 280 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1620 280 0 1 {name=l40 lab=vss}
C {lab_wire.sym} 2600 220 0 0 {name=l41 lab=live}
T {SAMPLE SWITCH AND HOLD} 1800 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 340 2 1 {name=MS_hold l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.6525p ad=0.6525p ps=5.37u pd=5.37u}
T {sample switch, wide
for the low VGS at
1.08 V and -40 C} 2080 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 520 0 0 {name=MD_hold l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.3625p ad=0.3625p ps=3.08u pd=3.08u}
T {dummy, width set
from the simulated
injection} 2360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2540 490 0 0 {name=CH model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
T {0.29 pF
sample cap} 2570 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2680 490 0 0 {name=CW_held model=cparasitic C=10f spiceprefix=X}
T {route to the
comparator} 2710 530 0 0 0.2 0.2 {}
N 2060 220 2060 310 {}
C {lab_pin.sym} 2060 340 0 1 {name=l42 lab=vss}
N 2060 370 2060 460 {}
N 2060 460 2300 460 {}
N 2300 460 2380 460 {}
N 2380 460 2540 460 {}
N 2540 460 2680 460 {}
N 2680 460 2700 460 {}
N 2300 490 2300 460 {}
N 2300 550 2300 580 {}
N 2300 580 2380 580 {}
N 2380 580 2380 460 {}
C {lab_pin.sym} 2300 520 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2540 520 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2680 520 0 1 {name=l45 lab=vss}
C {lab_wire.sym} 2600 460 0 0 {name=l46 lab=held}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 660 0 0 {name=MP_sample l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
T {sample complement,
pmos twice the
nmos} 1920 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 800 0 0 {name=MN_sample l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
T {logic, near
minimum} 1920 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 630 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1880 660 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1880 830 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1880 800 0 1 {name=l50 lab=vss}
N -300 880 1800 880 {}
N 2020 340 1800 340 {}
N 1800 340 1800 660 {}
N 1800 660 1800 800 {}
N 1800 800 1800 880 {}
N 1800 660 1840 660 {}
N 1800 800 1840 800 {}
N 1880 690 1880 730 {}
N 1880 730 1880 770 {}
N 1880 730 2200 730 {}
N 2200 730 2200 520 {}
N 2200 520 2260 520 {}
C {lab_wire.sym} 2040 730 0 0 {name=l51 lab=sample_n}
