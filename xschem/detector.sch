v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 520 0 1 {name=p1 lab=in}
C {ipin.sym} -560 900 0 0 {name=p2 lab=sample}
C {opin.sym} 3000 220 0 0 {name=p3 lab=live}
C {opin.sym} 3000 460 0 0 {name=p4 lab=held}
C {ipin.sym} -560 40 0 0 {name=p5 lab=ib}
C {iopin.sym} -560 -900 0 0 {name=p6 lab=vdd}
C {iopin.sym} -560 -860 0 0 {name=p7 lab=vss}
T {REPLICA FOLLOWER} -300 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 300 -560 0 0 {name=Q_ref model=npn13G2 spiceprefix=X Nx=1}
T {replica follower} 400 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -710 0 1 {name=RB_ref w=0.5e-6 l=38.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same base feed} 175 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 -430 0 0 {name=CE_ref model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
T {same hold} 510 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MN_eref l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
T {5 uA sink} 150 -355 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 -740 0 1 {name=l1 lab=vdd}
N 150 -680 150 -560 {}
N 320 -590 320 -640 {}
C {lab_pin.sym} 320 -640 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 320 -560 0 1 {name=l3 lab=vss}
N 320 -530 320 -460 {}
N 320 -460 320 -430 {}
N 320 -460 560 -460 {}
C {lab_pin.sym} 560 -400 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 280 -400 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 320 -370 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 -400 0 1 {name=l7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -530 0 0 {name=CC_ref model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
T {matches the tap load
on the replica base} -90 -460 0 0 0.2 0.2 {}
N 0 -560 150 -560 {}
N 150 -560 280 -560 {}
C {lab_pin.sym} 0 -500 0 1 {name=l8 lab=vss}
C {lab_wire.sym} 90 -560 0 0 {name=l9 lab=rf_ref}
T {BIAS} -300 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN_ib l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
T {20 uA diode} -130 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 70 0 0 {name=CW_ib model=cparasitic C=10f spiceprefix=X}
T {ib line} 130 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN_tail l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.61p ad=2.61p ps=20.61u pd=20.61u}
T {40 uA into the
pmos diode} 415 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -80 0 1 {name=MP_ref l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
T {40 uA diode} 190 -230 0 0 0.2 0.2 {}
N -560 40 -60 40 {}
N -60 40 20 40 {}
N 20 40 20 70 {}
N -60 40 -60 100 {}
N -60 100 -20 100 {}
N 20 40 150 40 {}
N 150 40 240 40 {}
N 240 40 240 100 {}
N 240 100 280 100 {}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 150 100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 320 130 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 320 -110 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -80 0 0 {name=l16 lab=vdd}
N 320 70 320 0 {}
N 320 0 320 -50 {}
N 360 -80 470 -80 {}
N 470 -80 470 0 {}
N 470 0 320 0 {}
C {lab_wire.sym} 400 0 0 0 {name=l17 lab=p_ref}
T {RF TAP AND PEAK FOLLOWER} -300 240 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 300 520 0 0 {name=Q_rf model=npn13G2 spiceprefix=X Nx=1}
T {5 uA follower,
peak detector} 400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 370 0 1 {name=RB_rf w=0.5e-6 l=38.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm base feed,
RF-open} 175 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 650 0 0 {name=CE_rf model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
T {hold, ripple under
1 mV at 5 uA} 510 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 680 0 0 {name=MN_erf l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
T {5 uA sink, 1/4 of ib} 150 725 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 340 0 1 {name=l18 lab=vdd}
N 150 400 150 520 {}
N 320 490 320 440 {}
C {lab_pin.sym} 320 440 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 520 0 1 {name=l20 lab=vss}
N 320 550 320 620 {}
N 320 620 320 650 {}
N 320 620 560 620 {}
C {lab_pin.sym} 560 680 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 280 680 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 320 710 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 680 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 520 3 0 {name=CC model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
T {38 fF tap, RFOUT sees
about -j600 ohm} -80 610 0 0 0.2 0.2 {}
N 30 520 150 520 {}
N 150 520 280 520 {}
C {lab_wire.sym} 90 520 0 0 {name=l25 lab=rf}
C {sg13g2_pr/cap_cpara.sym} -200 550 0 0 {name=CW_in model=cparasitic C=5f spiceprefix=X}
T {tap stub at
RFOUT} -260 620 0 0 0.2 0.2 {}
N -560 520 -200 520 {}
N -200 520 -30 520 {}
C {lab_pin.sym} -200 580 0 1 {name=l26 lab=vss}
T {ENVELOPE PAIR AND LIVE OUTPUT} 720 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 -80 0 0 {name=MP_tail l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.61p ad=2.61p ps=20.61u pd=20.61u}
T {80 uA tail} 1155 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MP_rf l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.57p ad=9.57p ps=75.57u pd=75.57u}
T {weak inversion
for gm} 775 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 1 {name=MP_refin l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.57p ad=9.57p ps=75.57u pd=75.57u}
T {matched half, live
rises with e_rf} 1280 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 1 {name=MN_mirin l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.61p ad=2.61p ps=20.61u pd=20.61u}
T {mirror input} 860 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 300 0 0 {name=MN_mirout l=1u w=12.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.165p ad=2.165p ps=16.96u pd=16.96u}
T {0.8 of the input, gain
0.9 gm RL, live near
0.23 V without RF} 1120 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 250 0 0 {name=CW_live model=cparasitic C=10f spiceprefix=X}
T {route to the
comparator} 1300 325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 250 0 0 {name=RL_live w=0.5e-6 l=40.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {21 kohm, sets gain and
the sampling time
constant} 1420 325 0 0 0.2 0.2 {}
C {lab_pin.sym} 1050 -110 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1050 -80 0 1 {name=l28 lab=vdd}
N 470 -80 1010 -80 {}
N 1050 -50 1050 30 {}
N 920 70 920 30 {}
N 920 30 1050 30 {}
N 1050 30 1180 30 {}
N 1180 30 1180 70 {}
C {lab_wire.sym} 1120 30 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 920 100 0 1 {name=l30 lab=tail}
C {lab_pin.sym} 1180 100 0 0 {name=l31 lab=tail}
N 560 620 760 620 {}
N 760 620 760 100 {}
N 760 100 880 100 {}
C {lab_wire.sym} 680 620 0 0 {name=l32 lab=e_rf}
N 560 -460 1260 -460 {}
N 1260 -460 1260 100 {}
N 1260 100 1220 100 {}
C {lab_wire.sym} 680 -460 0 0 {name=l33 lab=e_ref}
N 920 130 920 180 {}
N 920 180 920 270 {}
N 960 300 1050 300 {}
N 1050 300 1140 300 {}
N 1050 300 1050 180 {}
N 1050 180 920 180 {}
C {lab_wire.sym} 990 180 0 0 {name=l34 lab=d_rf}
C {lab_pin.sym} 920 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1180 330 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1180 300 0 1 {name=l38 lab=vss}
N 1180 130 1180 220 {}
N 1180 220 1180 270 {}
N 1180 220 1320 220 {}
N 1320 220 1440 220 {}
N 1440 220 2160 220 {}
N 2160 220 3000 220 {}
C {lab_pin.sym} 1440 280 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1320 280 0 1 {name=l40 lab=vss}
T {SAMPLE SWITCH AND HOLD} 1900 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 340 2 1 {name=MS_hold l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.6525p ad=0.6525p ps=5.37u pd=5.37u}
T {sample switch, wide
for the low VGS at
1.08 V and -40 C} 2260 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 520 0 0 {name=MD_hold l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.3625p ad=0.3625p ps=3.08u pd=3.08u}
T {dummy, width set from
the simulated
injection} 2340 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2660 490 0 0 {name=CH model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
T {0.29 pF
sample cap} 2630 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 490 0 0 {name=CW_held model=cparasitic C=10f spiceprefix=X}
T {route to the
comparator} 2770 550 0 0 0.2 0.2 {}
N 2160 220 2160 310 {}
C {lab_pin.sym} 2160 340 0 1 {name=l41 lab=vss}
N 2160 370 2160 460 {}
N 2160 460 2400 460 {}
N 2400 460 2520 460 {}
N 2520 460 2660 460 {}
N 2660 460 2800 460 {}
N 2800 460 3000 460 {}
N 2400 490 2400 460 {}
N 2400 550 2400 580 {}
N 2400 580 2520 580 {}
N 2520 580 2520 460 {}
C {lab_pin.sym} 2400 520 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2660 520 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2800 520 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 680 0 0 {name=MP_sample l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
T {sample complement,
pmos twice the nmos} 2090 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 820 0 0 {name=MN_sample l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
T {logic, near minimum} 2090 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 650 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 680 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1980 850 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1980 820 0 1 {name=l48 lab=vss}
N -560 900 1900 900 {}
N 2120 340 1900 340 {}
N 1900 340 1900 680 {}
N 1900 680 1900 820 {}
N 1900 820 1900 900 {}
N 1900 680 1940 680 {}
N 1900 820 1940 820 {}
N 1980 710 1980 750 {}
N 1980 750 1980 790 {}
N 1980 750 2300 750 {}
N 2300 750 2300 520 {}
N 2300 520 2360 520 {}
C {lab_wire.sym} 2140 750 0 0 {name=l49 lab=sample_n}
