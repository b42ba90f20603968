v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1180 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -1160 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -1140 0 0 {name=p3 lab=strobe}
C {opin.sym} -400 -1120 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -1100 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 -1080 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -1060 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN_ib l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {20 uA diode} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=CW_ib model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
T {ib line} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN_ref l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=p_ref}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=ib}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=vss}
T {20 uA into the pmos diode} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP_ref l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=p_ref}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=p_ref}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l14 lab=vdd}
T {20 uA diode} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP_tail l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=p_ref}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vdd}
T {20 uA preamp tail} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP_inp l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=pre_a}
C {lab_pin.sym} 1480 0 0 0 {name=l20 lab=inp}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1520 0 0 0 {name=l22 lab=tail}
T {weak inversion, large area for 1/f noise} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP_inn l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=pre_b}
C {lab_pin.sym} 1780 0 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1820 0 0 0 {name=l26 lab=tail}
T {matched half} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RL_a w=0.5e-6 l=48.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l27 lab=pre_a}
C {lab_pin.sym} 2100 30 0 0 {name=l28 lab=vss}
T {25 kohm, gain about 5, output near 0.25 V} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RL_b w=0.5e-6 l=48.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l29 lab=pre_b}
C {lab_pin.sym} 0 290 0 0 {name=l30 lab=vss}
T {matched load} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 260 0 0 {name=CW_pa model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l31 lab=pre_a}
C {lab_pin.sym} 300 290 0 0 {name=l32 lab=vss}
T {preamp to latch} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=CW_pb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l33 lab=pre_b}
C {lab_pin.sym} 600 290 0 0 {name=l34 lab=vss}
T {preamp to latch} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=CK_a model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l35 lab=pre_a}
C {lab_pin.sym} 900 290 0 0 {name=l36 lab=vss}
T {absorbs the latch kickback, also limits the noise bandwidth} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=CK_b model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l37 lab=pre_b}
C {lab_pin.sym} 1200 290 0 0 {name=l38 lab=vss}
T {matched} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MP_strobe l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1520 290 0 0 {name=l39 lab=strobe_n}
C {lab_pin.sym} 1480 260 0 0 {name=l40 lab=strobe}
C {lab_pin.sym} 1520 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1520 260 0 0 {name=l42 lab=vdd}
T {strobe complement, drives the latch tail, pmos twice the nmos} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MN_strobe l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1820 230 0 0 {name=l43 lab=strobe_n}
C {lab_pin.sym} 1780 260 0 0 {name=l44 lab=strobe}
C {lab_pin.sym} 1820 290 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1820 260 0 0 {name=l46 lab=vss}
T {logic, near minimum} 1740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MP_lt l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.87p ad=0.87p ps=6.87u pd=6.87u}
C {lab_pin.sym} 2120 290 0 0 {name=l47 lab=lt}
C {lab_pin.sym} 2080 260 0 0 {name=l48 lab=strobe_n}
C {lab_pin.sym} 2120 230 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l50 lab=vdd}
T {latch tail} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP_la l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.87p ad=0.87p ps=6.87u pd=6.87u}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=xa}
C {lab_pin.sym} -20 520 0 0 {name=l52 lab=pre_a}
C {lab_pin.sym} 20 490 0 0 {name=l53 lab=lt}
C {lab_pin.sym} 20 520 0 0 {name=l54 lab=vdd}
T {latch input, offset cancelled by the two-order mean} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MP_lb l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.87p ad=0.87p ps=6.87u pd=6.87u}
C {lab_pin.sym} 320 550 0 0 {name=l55 lab=xb}
C {lab_pin.sym} 280 520 0 0 {name=l56 lab=pre_b}
C {lab_pin.sym} 320 490 0 0 {name=l57 lab=lt}
C {lab_pin.sym} 320 520 0 0 {name=l58 lab=vdd}
T {latch input} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MP_xa l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 620 550 0 0 {name=l59 lab=dec_p}
C {lab_pin.sym} 580 520 0 0 {name=l60 lab=dec_n}
C {lab_pin.sym} 620 490 0 0 {name=l61 lab=xa}
C {lab_pin.sym} 620 520 0 0 {name=l62 lab=vdd}
T {cross-coupled pmos} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MP_xb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 920 550 0 0 {name=l63 lab=dec_n}
C {lab_pin.sym} 880 520 0 0 {name=l64 lab=dec_p}
C {lab_pin.sym} 920 490 0 0 {name=l65 lab=xb}
C {lab_pin.sym} 920 520 0 0 {name=l66 lab=vdd}
T {cross-coupled pmos} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MN_xa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1220 490 0 0 {name=l67 lab=dec_p}
C {lab_pin.sym} 1180 520 0 0 {name=l68 lab=dec_n}
C {lab_pin.sym} 1220 550 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1220 520 0 0 {name=l70 lab=vss}
T {cross-coupled nmos} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MN_xb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1520 490 0 0 {name=l71 lab=dec_n}
C {lab_pin.sym} 1480 520 0 0 {name=l72 lab=dec_p}
C {lab_pin.sym} 1520 550 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1520 520 0 0 {name=l74 lab=vss}
T {cross-coupled nmos} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MR_dec_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1820 490 0 0 {name=l75 lab=dec_p}
C {lab_pin.sym} 1780 520 0 0 {name=l76 lab=strobe_n}
C {lab_pin.sym} 1820 550 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1820 520 0 0 {name=l78 lab=vss}
T {reset} 1740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MR_dec_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2120 490 0 0 {name=l79 lab=dec_n}
C {lab_pin.sym} 2080 520 0 0 {name=l80 lab=strobe_n}
C {lab_pin.sym} 2120 550 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l82 lab=vss}
T {reset} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MR_xa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 20 750 0 0 {name=l83 lab=xa}
C {lab_pin.sym} -20 780 0 0 {name=l84 lab=strobe_n}
C {lab_pin.sym} 20 810 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l86 lab=vss}
T {reset} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=MR_xb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 320 750 0 0 {name=l87 lab=xb}
C {lab_pin.sym} 280 780 0 0 {name=l88 lab=strobe_n}
C {lab_pin.sym} 320 810 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 320 780 0 0 {name=l90 lab=vss}
T {reset} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MP_q1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 620 810 0 0 {name=l91 lab=q_mid}
C {lab_pin.sym} 580 780 0 0 {name=l92 lab=dec_n}
C {lab_pin.sym} 620 750 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l94 lab=vdd}
T {q = nor(dec_n, q_n)} 540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MP_q2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 920 810 0 0 {name=l95 lab=q}
C {lab_pin.sym} 880 780 0 0 {name=l96 lab=q_n}
C {lab_pin.sym} 920 750 0 0 {name=l97 lab=q_mid}
C {lab_pin.sym} 920 780 0 0 {name=l98 lab=vdd}
T {stacked pull-up} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MN_q1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.116p ad=0.116p ps=1.38u pd=1.38u}
C {lab_pin.sym} 1220 750 0 0 {name=l99 lab=q}
C {lab_pin.sym} 1180 780 0 0 {name=l100 lab=dec_n}
C {lab_pin.sym} 1220 810 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l102 lab=vss}
T {logic, near minimum} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=MN_q2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.116p ad=0.116p ps=1.38u pd=1.38u}
C {lab_pin.sym} 1520 750 0 0 {name=l103 lab=q}
C {lab_pin.sym} 1480 780 0 0 {name=l104 lab=q_n}
C {lab_pin.sym} 1520 810 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1520 780 0 0 {name=l106 lab=vss}
T {logic, near minimum} 1440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MP_qn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1820 810 0 0 {name=l107 lab=qn_mid}
C {lab_pin.sym} 1780 780 0 0 {name=l108 lab=dec_p}
C {lab_pin.sym} 1820 750 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1820 780 0 0 {name=l110 lab=vdd}
T {q_n = nor(dec_p, q)} 1740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MP_qn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2120 810 0 0 {name=l111 lab=q_n}
C {lab_pin.sym} 2080 780 0 0 {name=l112 lab=q}
C {lab_pin.sym} 2120 750 0 0 {name=l113 lab=qn_mid}
C {lab_pin.sym} 2120 780 0 0 {name=l114 lab=vdd}
T {stacked pull-up} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MN_qn1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.116p ad=0.116p ps=1.38u pd=1.38u}
C {lab_pin.sym} 20 1010 0 0 {name=l115 lab=q_n}
C {lab_pin.sym} -20 1040 0 0 {name=l116 lab=dec_p}
C {lab_pin.sym} 20 1070 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l118 lab=vss}
T {logic, near minimum} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MN_qn2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.116p ad=0.116p ps=1.38u pd=1.38u}
C {lab_pin.sym} 320 1010 0 0 {name=l119 lab=q_n}
C {lab_pin.sym} 280 1040 0 0 {name=l120 lab=q}
C {lab_pin.sym} 320 1070 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 320 1040 0 0 {name=l122 lab=vss}
T {logic, near minimum} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MP_out l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 620 1070 0 0 {name=l123 lab=out}
C {lab_pin.sym} 580 1040 0 0 {name=l124 lab=q_n}
C {lab_pin.sym} 620 1010 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l126 lab=vdd}
T {output driver, pmos twice the nmos} 540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=MN_out l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 920 1010 0 0 {name=l127 lab=out}
C {lab_pin.sym} 880 1040 0 0 {name=l128 lab=q_n}
C {lab_pin.sym} 920 1070 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 920 1040 0 0 {name=l130 lab=vss}
T {logic, near minimum} 840 1090 0 0 0.2 0.2 {}
