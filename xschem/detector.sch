v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1180 0 0 {name=p1 lab=in}
C {ipin.sym} -400 -1160 0 0 {name=p2 lab=sample}
C {opin.sym} -400 -1140 0 0 {name=p3 lab=live}
C {opin.sym} -400 -1120 0 0 {name=p4 lab=held}
C {ipin.sym} -400 -1100 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 -1080 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -1060 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rf}
T {38 fF tap, RFOUT sees about -j600 ohm} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=CW_in model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
T {tap stub at RFOUT} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RB_rf w=0.5e-6 l=38.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=rf}
T {20 kohm base feed, RF-open} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q_rf model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=rf}
C {lab_pin.sym} 920 30 0 0 {name=l9 lab=e_rf}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=vss}
T {5 uA follower, peak detector} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CE_rf model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=e_rf}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
T {hold, ripple under 1 mV at 5 uA} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN_erf l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=e_rf}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {5 uA sink, 1/4 of ib} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CC_ref model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l17 lab=rf_ref}
C {lab_pin.sym} 1800 30 0 0 {name=l18 lab=vss}
T {matches the tap load on the replica base} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RB_ref w=0.5e-6 l=38.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2100 30 0 0 {name=l20 lab=rf_ref}
T {same base feed} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q_ref model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=rf_ref}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=e_ref}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {replica follower} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=CE_ref model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l25 lab=e_ref}
C {lab_pin.sym} 300 290 0 0 {name=l26 lab=vss}
T {same hold} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN_eref l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=e_ref}
C {lab_pin.sym} 580 260 0 0 {name=l28 lab=ib}
C {lab_pin.sym} 620 290 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 620 260 0 0 {name=l30 lab=vss}
T {5 uA sink} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MN_ib l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 880 260 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 920 290 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 920 260 0 0 {name=l34 lab=vss}
T {20 uA diode} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 260 0 0 {name=CW_ib model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l35 lab=ib}
C {lab_pin.sym} 1200 290 0 0 {name=l36 lab=vss}
T {ib line} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MN_tail l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.61p ad=2.61p ps=20.61u pd=20.61u}
C {lab_pin.sym} 1520 230 0 0 {name=l37 lab=p_ref}
C {lab_pin.sym} 1480 260 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 1520 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1520 260 0 0 {name=l40 lab=vss}
T {40 uA into the pmos diode} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MP_ref l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 1820 290 0 0 {name=l41 lab=p_ref}
C {lab_pin.sym} 1780 260 0 0 {name=l42 lab=p_ref}
C {lab_pin.sym} 1820 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 260 0 0 {name=l44 lab=vdd}
T {40 uA diode} 1740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MP_tail l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.61p ad=2.61p ps=20.61u pd=20.61u}
C {lab_pin.sym} 2120 290 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 2080 260 0 0 {name=l46 lab=p_ref}
C {lab_pin.sym} 2120 230 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l48 lab=vdd}
T {80 uA tail} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP_rf l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.57p ad=9.57p ps=75.57u pd=75.57u}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=d_rf}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=e_rf}
C {lab_pin.sym} 20 490 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=tail}
T {weak inversion for gm} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MP_refin l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.57p ad=9.57p ps=75.57u pd=75.57u}
C {lab_pin.sym} 320 550 0 0 {name=l53 lab=live}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=e_ref}
C {lab_pin.sym} 320 490 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 320 520 0 0 {name=l56 lab=tail}
T {matched half, live rises with e_rf} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MN_mirin l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.61p ad=2.61p ps=20.61u pd=20.61u}
C {lab_pin.sym} 620 490 0 0 {name=l57 lab=d_rf}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=d_rf}
C {lab_pin.sym} 620 550 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 520 0 0 {name=l60 lab=vss}
T {mirror input} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MN_mirout l=1u w=12.8u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.165p ad=2.165p ps=16.96u pd=16.96u}
C {lab_pin.sym} 920 490 0 0 {name=l61 lab=live}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=d_rf}
C {lab_pin.sym} 920 550 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 520 0 0 {name=l64 lab=vss}
T {0.8 of the input, gain 0.9 gm RL, live near 0.17 V without RF} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 520 0 0 {name=RL_live w=0.5e-6 l=40.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l65 lab=live}
C {lab_pin.sym} 1200 550 0 0 {name=l66 lab=vss}
T {21 kohm, sets gain and the sampling time constant} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 520 0 0 {name=CW_live model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l67 lab=live}
C {lab_pin.sym} 1500 550 0 0 {name=l68 lab=vss}
T {route to the comparator} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MP_sample l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1820 550 0 0 {name=l69 lab=sample_n}
C {lab_pin.sym} 1780 520 0 0 {name=l70 lab=sample}
C {lab_pin.sym} 1820 490 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 520 0 0 {name=l72 lab=vdd}
T {sample complement, pmos twice the nmos} 1740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MN_sample l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 2120 490 0 0 {name=l73 lab=sample_n}
C {lab_pin.sym} 2080 520 0 0 {name=l74 lab=sample}
C {lab_pin.sym} 2120 550 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l76 lab=vss}
T {logic, near minimum} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MS_hold l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.6525p ad=0.6525p ps=5.37u pd=5.37u}
C {lab_pin.sym} 20 750 0 0 {name=l77 lab=held}
C {lab_pin.sym} -20 780 0 0 {name=l78 lab=sample}
C {lab_pin.sym} 20 810 0 0 {name=l79 lab=live}
C {lab_pin.sym} 20 780 0 0 {name=l80 lab=vss}
T {sample switch, wide for the low VGS at 1.08 V and -40 C} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MD_hold l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.3625p ad=0.3625p ps=3.08u pd=3.08u}
C {lab_pin.sym} 320 750 0 0 {name=l81 lab=held}
C {lab_pin.sym} 280 780 0 0 {name=l82 lab=sample_n}
C {lab_pin.sym} 320 810 0 0 {name=l83 lab=held}
C {lab_pin.sym} 320 780 0 0 {name=l84 lab=vss}
T {dummy, width set from the simulated injection} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 780 0 0 {name=CH model=cap_cmim w=14.0e-6 l=14.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l85 lab=held}
C {lab_pin.sym} 600 810 0 0 {name=l86 lab=vss}
T {0.29 pF sample cap} 540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 780 0 0 {name=CW_held model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l87 lab=held}
C {lab_pin.sym} 900 810 0 0 {name=l88 lab=vss}
T {route to the comparator} 840 830 0 0 0.2 0.2 {}
