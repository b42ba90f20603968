v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 620 150 0 0 {name=p1 lab=inp}
C {ipin.sym} 1300 150 0 1 {name=p2 lab=inn}
C {ipin.sym} 0 640 0 0 {name=p3 lab=strobe}
C {opin.sym} 3540 300 0 0 {name=p4 lab=out}
C {ipin.sym} 0 240 0 0 {name=p5 lab=ib}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p7 lab=vss}
T {BIAS} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=MN_ib l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
N 0 240 80 240 {}
N 80 240 120 240 {}
N 120 240 120 270 {}
N 80 240 80 300 {}
C {lab_pin.sym} 120 330 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 120 300 0 1 {name=l2 lab=vss}
T {20 uA diode} -60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=CW_ib model=cparasitic C=10f spiceprefix=X}
N 120 240 200 240 {}
N 200 240 200 270 {}
C {lab_pin.sym} 200 330 0 0 {name=l3 lab=vss}
T {ib line} 150 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=MN_ref l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
N 200 240 280 240 {}
N 280 240 280 300 {}
N 280 300 300 300 {}
C {lab_pin.sym} 340 330 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 340 300 0 1 {name=l5 lab=vss}
T {20 uA into the pmos diode} 350 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 120 0 0 {name=MP_ref l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 340 90 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 340 120 0 1 {name=l7 lab=vdd}
N 340 270 340 180 {}
N 340 180 340 150 {}
N 300 120 260 120 {}
N 260 120 260 180 {}
N 260 180 340 180 {}
N 340 180 440 180 {}
C {lab_pin.sym} 440 180 0 1 {name=l8 lab=p_ref}
T {20 uA diode} 370 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 580 0 0 {name=MP_strobe l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 140 550 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 140 580 0 1 {name=l10 lab=vdd}
T {strobe complement, pmos twice the nmos} 170 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 700 0 0 {name=MN_strobe l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 140 730 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 140 700 0 1 {name=l12 lab=vss}
T {logic, near minimum} 170 740 0 0 0.2 0.2 {}
N 0 640 80 640 {}
N 100 580 80 580 {}
N 80 580 80 640 {}
N 80 640 80 700 {}
N 80 700 100 700 {}
N 140 610 140 640 {}
N 140 640 140 670 {}
N 140 640 260 640 {}
C {lab_pin.sym} 260 640 0 1 {name=l13 lab=strobe_n}
T {PREAMPLIFIER} 620 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 0 0 0 {name=MP_tail l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 1000 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1000 0 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l16 lab=p_ref}
T {20 uA preamp tail} 1030 -60 0 0 0.2 0.2 {}
N 1000 30 1000 80 {}
N 900 120 900 80 {}
N 900 80 1000 80 {}
N 1000 80 1100 80 {}
N 1100 80 1100 120 {}
C {lab_wire.sym} 1000 80 0 0 {name=l17 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 150 0 0 {name=MP_inp l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 900 150 0 1 {name=l18 lab=tail}
T {weak inversion, large area for 1/f noise} 640 90 0 0 0.2 0.2 {}
N 620 150 860 150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 150 0 1 {name=MP_inn l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 1100 150 0 0 {name=l19 lab=tail}
T {matched half} 1150 90 0 0 0.2 0.2 {}
N 1140 150 1300 150 {}
N 900 180 900 240 {}
N 900 240 800 240 {}
N 800 240 700 240 {}
N 700 240 600 240 {}
C {lab_wire.sym} 900 240 0 1 {name=l20 lab=pre_a}
N 1100 180 1100 240 {}
N 1100 240 1200 240 {}
N 1200 240 1300 240 {}
N 1300 240 1400 240 {}
N 1400 240 1500 240 {}
C {lab_wire.sym} 1100 240 0 0 {name=l21 lab=pre_b}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RL_a w=0.5e-6 l=48.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 800 240 800 270 {}
C {lab_pin.sym} 800 330 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CK_a model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N 700 240 700 270 {}
C {lab_pin.sym} 700 330 0 0 {name=l23 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CW_pa model=cparasitic C=5f spiceprefix=X}
N 600 240 600 270 {}
C {lab_pin.sym} 600 330 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RL_b w=0.5e-6 l=48.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 240 1200 270 {}
C {lab_pin.sym} 1200 330 0 0 {name=l25 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=CK_b model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
N 1300 240 1300 270 {}
C {lab_pin.sym} 1300 330 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=CW_pb model=cparasitic C=5f spiceprefix=X}
N 1400 240 1400 270 {}
C {lab_pin.sym} 1400 330 0 0 {name=l27 lab=vss}
T {RL_a 25 kohm, gain about 5, output near 0.25 V} 560 460 0 0 0.2 0.2 {}
T {CK_a absorbs the latch kickback and limits the noise bandwidth} 560 490 0 0 0.2 0.2 {}
T {CW_pa route to the latch} 560 520 0 0 0.2 0.2 {}
T {RL_b, CK_b, CW_pb matched} 1180 460 0 0 0.2 0.2 {}
T {LATCH} 1580 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1930 140 0 0 {name=MP_lt l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.87p ad=0.87p ps=6.87u pd=6.87u}
C {lab_pin.sym} 1950 110 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1950 140 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1910 140 0 0 {name=l30 lab=strobe_n}
T {latch tail} 1980 100 0 0 0.2 0.2 {}
N 1950 170 1950 200 {}
N 1800 230 1800 200 {}
N 1800 200 1950 200 {}
N 1950 200 2100 200 {}
N 2100 200 2100 230 {}
C {lab_wire.sym} 1870 200 0 0 {name=l31 lab=lt}
N 900 240 900 400 {}
N 900 400 1740 400 {}
N 1740 400 1740 260 {}
N 1740 260 1760 260 {}
N 1500 240 1500 60 {}
N 1500 60 2160 60 {}
N 2160 60 2160 260 {}
N 2160 260 2140 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 260 0 0 {name=MP_la l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.87p ad=0.87p ps=6.87u pd=6.87u}
C {lab_pin.sym} 1800 260 0 1 {name=l32 lab=vdd}
T {latch input, offset cancelled by the two-order mean} 1600 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 260 0 1 {name=MP_lb l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.87p ad=0.87p ps=6.87u pd=6.87u}
C {lab_pin.sym} 2100 260 0 0 {name=l33 lab=vdd}
T {latch input} 2200 250 0 0 0.2 0.2 {}
N 1800 290 1800 320 {}
N 1800 320 1800 350 {}
N 2100 290 2100 320 {}
N 2100 320 2100 350 {}
C {lab_wire.sym} 1800 320 0 1 {name=l34 lab=xa}
C {lab_wire.sym} 2100 320 0 0 {name=l35 lab=xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 380 0 1 {name=MP_xa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1800 380 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 380 0 0 {name=MP_xb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2100 380 0 1 {name=l37 lab=vdd}
T {cross-coupled pmos} 1860 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 560 0 1 {name=MN_xa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1800 590 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1800 560 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 560 0 0 {name=MN_xb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2100 590 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2100 560 0 1 {name=l41 lab=vss}
T {cross-coupled nmos} 1860 610 0 0 0.2 0.2 {}
N 1800 410 1800 470 {}
N 1800 470 1800 530 {}
N 2100 410 2100 470 {}
N 2100 470 2100 530 {}
N 1840 380 1880 380 {}
N 1880 380 1880 420 {}
N 1880 420 1880 560 {}
N 1880 560 1840 560 {}
N 2060 380 2020 380 {}
N 2020 380 2020 420 {}
N 2020 420 2020 560 {}
N 2020 560 2060 560 {}
N 1800 470 1840 470 {}
N 1840 470 2020 420 {}
N 2100 470 2060 470 {}
N 2060 470 1880 420 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 350 0 0 {name=MR_xa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1620 380 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1620 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1580 350 0 0 {name=l44 lab=strobe_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MR_dec_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1620 530 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1580 500 0 0 {name=l47 lab=strobe_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 350 0 1 {name=MR_xb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2280 380 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 2280 350 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2320 350 0 1 {name=l50 lab=strobe_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 500 0 1 {name=MR_dec_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2280 530 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2280 500 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 2320 500 0 1 {name=l53 lab=strobe_n}
T {resets} 1420 420 0 0 0.2 0.2 {}
T {resets} 2380 420 0 0 0.2 0.2 {}
N 1620 320 1800 320 {}
N 1620 470 1700 470 {}
N 1700 470 1800 470 {}
N 2100 320 2280 320 {}
N 2100 470 2280 470 {}
C {lab_wire.sym} 1700 470 0 0 {name=l54 lab=dec_p}
C {lab_wire.sym} 2200 470 0 0 {name=l55 lab=dec_n}
T {SR LATCH AND OUTPUT} 2540 -120 0 0 0.4 0.4 {}
T {The decision nodes drive two identical inverters, whose load does not depend on the decision} 2540 -70 0 0 0.2 0.2 {}
T {held in the SR latch, so the last decision does not pull the next one.} 2540 -45 0 0 0.2 0.2 {}
N 2280 470 2580 470 {}
N 1700 470 1700 790 {}
N 1700 790 2580 790 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 400 0 0 {name=MP_rn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2640 370 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 2640 400 0 1 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 540 0 0 {name=MN_rn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2640 570 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2640 540 0 1 {name=l59 lab=vss}
N 2600 400 2580 400 {}
N 2580 400 2580 470 {}
N 2580 470 2580 540 {}
N 2580 540 2600 540 {}
N 2640 430 2640 470 {}
N 2640 470 2640 510 {}
N 2640 470 2860 470 {}
C {lab_wire.sym} 2760 470 0 0 {name=l60 lab=rst_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 720 0 0 {name=MP_sn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2640 690 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2640 720 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 860 0 0 {name=MN_sn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2640 890 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2640 860 0 1 {name=l64 lab=vss}
N 2600 720 2580 720 {}
N 2580 720 2580 790 {}
N 2580 790 2580 860 {}
N 2580 860 2600 860 {}
N 2640 750 2640 790 {}
N 2640 790 2640 830 {}
N 2640 790 2860 790 {}
C {lab_wire.sym} 2760 790 0 0 {name=l65 lab=set_n}
T {inverters sized as the cross-coupled pair} 2560 600 0 0 0.2 0.2 {}
T {same} 2560 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 380 0 0 {name=MP_qn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2920 350 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2920 380 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 380 0 1 {name=MP_qn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 3080 350 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 3080 380 0 0 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 500 0 0 {name=MN_qn1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.232p ad=0.232p ps=2.18u pd=2.18u}
C {lab_pin.sym} 2960 500 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 590 0 1 {name=MN_qn2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.232p ad=0.232p ps=2.18u pd=2.18u}
C {lab_pin.sym} 2960 620 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2960 590 0 0 {name=l72 lab=vss}
N 2920 410 2920 440 {}
N 2920 440 2960 440 {}
N 2960 440 3080 440 {}
N 3080 440 3080 410 {}
N 2960 440 2960 470 {}
N 2960 530 2960 560 {}
C {lab_wire.sym} 2960 545 0 1 {name=l73 lab=qn_mid}
N 2860 470 2860 380 {}
N 2860 380 2880 380 {}
N 2860 470 2860 500 {}
N 2860 500 2920 500 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 720 0 0 {name=MP_q1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2920 690 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2920 720 0 1 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 720 0 1 {name=MP_q2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 3080 690 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 3080 720 0 0 {name=l77 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 840 0 0 {name=MN_q1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.232p ad=0.232p ps=2.18u pd=2.18u}
C {lab_pin.sym} 2960 840 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 930 0 1 {name=MN_q2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.232p ad=0.232p ps=2.18u pd=2.18u}
C {lab_pin.sym} 2960 960 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2960 930 0 0 {name=l80 lab=vss}
N 2920 750 2920 780 {}
N 2920 780 2960 780 {}
N 2960 780 3080 780 {}
N 3080 780 3080 750 {}
N 2960 780 2960 810 {}
N 2960 870 2960 900 {}
C {lab_wire.sym} 2960 885 0 1 {name=l81 lab=q_mid}
N 2860 790 2860 720 {}
N 2860 720 2880 720 {}
N 2860 790 2860 840 {}
N 2860 840 2920 840 {}
T {NAND latch, logic near minimum, series nmos 0.8 um} 2750 970 0 0 0.2 0.2 {}
C {lab_wire.sym} 3040 440 0 0 {name=l82 lab=q_n}
C {lab_wire.sym} 3040 780 0 0 {name=l83 lab=q}
N 3080 780 3200 780 {}
N 3200 780 3200 590 {}
N 3200 590 3200 380 {}
N 3200 380 3120 380 {}
N 3200 590 3000 590 {}
N 3080 440 3160 440 {}
N 3160 440 3160 720 {}
N 3160 720 3160 930 {}
N 3160 930 3000 930 {}
N 3160 720 3120 720 {}
N 3160 440 3160 300 {}
N 3160 300 3360 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 240 0 0 {name=MP_out l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 3420 210 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 3420 240 0 1 {name=l85 lab=vdd}
T {output driver, pmos twice the nmos} 3450 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 360 0 0 {name=MN_out l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 3420 390 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 3420 360 0 1 {name=l87 lab=vss}
N 3380 240 3360 240 {}
N 3360 240 3360 300 {}
N 3360 300 3360 360 {}
N 3360 360 3380 360 {}
N 3420 270 3420 300 {}
N 3420 300 3420 330 {}
N 3420 300 3540 300 {}
