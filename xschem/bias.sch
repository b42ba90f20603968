v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1180 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -1160 0 0 {name=p2 lab=stby}
C {ipin.sym} -400 -1140 0 0 {name=p3 lab=bal0}
C {ipin.sym} -400 -1120 0 0 {name=p4 lab=bal1}
C {ipin.sym} -400 -1100 0 0 {name=p5 lab=bal2}
C {ipin.sym} -400 -1080 0 0 {name=p6 lab=bal3}
C {ipin.sym} -400 -1060 0 0 {name=p7 lab=bal4}
C {ipin.sym} -400 -1040 0 0 {name=p8 lab=det_en}
C {opin.sym} -400 -1020 0 0 {name=p9 lab=ib_cb}
C {opin.sym} -400 -1000 0 0 {name=p10 lab=ib_ce}
C {opin.sym} -400 -980 0 0 {name=p11 lab=ib_buf}
C {opin.sym} -400 -960 0 0 {name=p12 lab=iu_i}
C {opin.sym} -400 -940 0 0 {name=p13 lab=iu_q}
C {opin.sym} -400 -920 0 0 {name=p14 lab=ibf_i}
C {opin.sym} -400 -900 0 0 {name=p15 lab=ibf_q}
C {opin.sym} -400 -880 0 0 {name=p16 lab=ib_det}
C {opin.sym} -400 -860 0 0 {name=p17 lab=ib_cmp}
C {iopin.sym} -400 -840 0 0 {name=p18 lab=vdd}
C {iopin.sym} -400 -820 0 0 {name=p19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_stby l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=stby_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=stby}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {standby complement, pmos twice the nmos} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN_stby l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=stby_n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=stby}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {logic, near minimum} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP_bal4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=bal4_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=bal4}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {bal4 complement, pmos twice the nmos} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN_bal4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=bal4_n}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=bal4}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {logic, near minimum} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP_den l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=det_off}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=det_en}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {det_off = nand(det_en, stby_n)} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP_dst l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=det_off}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=stby_n}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {nand pull-up} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN_den l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=det_off}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=det_en}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=nand_mid}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {stacked pull-down, doubled width} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN_dst l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=nand_mid}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=stby_n}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
T {stacked pull-down, doubled width} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN_ref l=1u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.087p ad=1.087p ps=8.37u pd=8.37u}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=iref}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=iref}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {50 uA master, moderate inversion} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 260 0 0 {name=CW_nb model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 230 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 300 290 0 0 {name=l38 lab=vss}
T {nmos gate line} 240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN_pref l=1u w=2.465u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.7148p ad=0.7148p ps=5.51u pd=5.51u}
C {lab_pin.sym} 620 230 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 580 260 0 0 {name=l40 lab=iref}
C {lab_pin.sym} 620 290 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 260 0 0 {name=l42 lab=vss}
T {25 uA into the pmos diode} 540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MP_ref l=0.3u w=7.576u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.373p ad=1.373p ps=10.92u pd=10.92u}
C {lab_pin.sym} 920 290 0 0 {name=l43 lab=pg}
C {lab_pin.sym} 880 260 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 920 230 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 920 260 0 0 {name=l46 lab=vdd}
T {25 uA diode, low VDSAT for the npn loads} 840 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 260 0 0 {name=CW_pg model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 1200 290 0 0 {name=l48 lab=vss}
T {pmos gate line} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=CK_p model=cap_cmim w=2.2e-6 l=2.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l49 lab=stby_n}
C {lab_pin.sym} 1500 290 0 0 {name=l50 lab=pg}
T {cancels the pg kick of the main slices} 1440 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MP_cb l=0.3u w=7.576u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.373p ad=1.373p ps=10.92u pd=10.92u}
C {lab_pin.sym} 1820 290 0 0 {name=l51 lab=ib_cb}
C {lab_pin.sym} 1780 260 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 1820 230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1820 260 0 0 {name=l54 lab=vdd}
T {25 uA, always on} 1740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MP_cet l=0.3u w=0.3788u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1098p ad=0.1098p ps=1.338u pd=1.338u}
C {lab_pin.sym} 2120 290 0 0 {name=l55 lab=ib_ce}
C {lab_pin.sym} 2080 260 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 2120 230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l58 lab=vdd}
T {5 % trickle} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP_cem l=0.3u w=7.197u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.304p ad=1.304p ps=10.45u pd=10.45u}
C {lab_pin.sym} 20 550 0 0 {name=l59 lab=ce_m}
C {lab_pin.sym} -20 520 0 0 {name=l60 lab=pg}
C {lab_pin.sym} 20 490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l62 lab=vdd}
T {95 % main slice} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MS_ce l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.87p ad=0.87p ps=6.87u pd=6.87u}
C {lab_pin.sym} 320 550 0 0 {name=l63 lab=ib_ce}
C {lab_pin.sym} 280 520 0 0 {name=l64 lab=stby}
C {lab_pin.sym} 320 490 0 0 {name=l65 lab=ce_m}
C {lab_pin.sym} 320 520 0 0 {name=l66 lab=vdd}
T {standby switch, 15 mV drop} 240 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MP_buft l=0.3u w=1.515u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4394p ad=0.4394p ps=3.61u pd=3.61u}
C {lab_pin.sym} 620 550 0 0 {name=l67 lab=ib_buf}
C {lab_pin.sym} 580 520 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 620 490 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 620 520 0 0 {name=l70 lab=vdd}
T {5 % trickle} 540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=MP_bufm l=0.3u w=29.39u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.546p ad=4.546p ps=35.99u pd=35.99u}
C {lab_pin.sym} 920 550 0 0 {name=l71 lab=buf_m}
C {lab_pin.sym} 880 520 0 0 {name=l72 lab=pg}
C {lab_pin.sym} 920 490 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 920 520 0 0 {name=l74 lab=vdd}
T {95 % main slice} 840 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MS_buf l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.03p ad=2.03p ps=16.03u pd=16.03u}
C {lab_pin.sym} 1220 550 0 0 {name=l75 lab=ib_buf}
C {lab_pin.sym} 1180 520 0 0 {name=l76 lab=stby}
C {lab_pin.sym} 1220 490 0 0 {name=l77 lab=buf_m}
C {lab_pin.sym} 1220 520 0 0 {name=l78 lab=vdd}
T {standby switch, 20 mV drop} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MP_det l=0.3u w=6.061u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.172p ad=1.172p ps=9.241u pd=9.241u}
C {lab_pin.sym} 1520 550 0 0 {name=l79 lab=det_m}
C {lab_pin.sym} 1480 520 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 1520 490 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1520 520 0 0 {name=l82 lab=vdd}
T {20 uA, off unless det_en} 1440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MS_det l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.87p ad=0.87p ps=6.87u pd=6.87u}
C {lab_pin.sym} 1820 550 0 0 {name=l83 lab=ib_det}
C {lab_pin.sym} 1780 520 0 0 {name=l84 lab=det_off}
C {lab_pin.sym} 1820 490 0 0 {name=l85 lab=det_m}
C {lab_pin.sym} 1820 520 0 0 {name=l86 lab=vdd}
T {enable switch} 1740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MP_cmp l=0.3u w=6.061u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.172p ad=1.172p ps=9.241u pd=9.241u}
C {lab_pin.sym} 2120 550 0 0 {name=l87 lab=cmp_m}
C {lab_pin.sym} 2080 520 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 2120 490 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2120 520 0 0 {name=l90 lab=vdd}
T {20 uA, off unless det_en} 2040 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MS_cmp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.87p ad=0.87p ps=6.87u pd=6.87u}
C {lab_pin.sym} 20 810 0 0 {name=l91 lab=ib_cmp}
C {lab_pin.sym} -20 780 0 0 {name=l92 lab=det_off}
C {lab_pin.sym} 20 750 0 0 {name=l93 lab=cmp_m}
C {lab_pin.sym} 20 780 0 0 {name=l94 lab=vdd}
T {enable switch} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 780 0 0 {name=CW_ib_cb model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 300 750 0 0 {name=l95 lab=ib_cb}
C {lab_pin.sym} 300 810 0 0 {name=l96 lab=vss}
T {route to the consumer} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 780 0 0 {name=CW_ib_ce model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l97 lab=ib_ce}
C {lab_pin.sym} 600 810 0 0 {name=l98 lab=vss}
T {route to the consumer} 540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 780 0 0 {name=CW_ib_buf model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l99 lab=ib_buf}
C {lab_pin.sym} 900 810 0 0 {name=l100 lab=vss}
T {route to the consumer} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 780 0 0 {name=CW_ib_det model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l101 lab=ib_det}
C {lab_pin.sym} 1200 810 0 0 {name=l102 lab=vss}
T {route to the consumer} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 780 0 0 {name=CW_ib_cmp model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1500 750 0 0 {name=l103 lab=ib_cmp}
C {lab_pin.sym} 1500 810 0 0 {name=l104 lab=vss}
T {route to the consumer} 1440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MN_iit l=7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 1820 750 0 0 {name=l105 lab=iu_i}
C {lab_pin.sym} 1780 780 0 0 {name=l106 lab=iref}
C {lab_pin.sym} 1820 810 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1820 780 0 0 {name=l108 lab=vss}
T {0.5 uA trickle} 1740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MN_iim l=1u w=0.978u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.2836p ad=0.2836p ps=2.536u pd=2.536u}
C {lab_pin.sym} 2120 750 0 0 {name=l109 lab=ii_m}
C {lab_pin.sym} 2080 780 0 0 {name=l110 lab=iref}
C {lab_pin.sym} 2120 810 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2120 780 0 0 {name=l112 lab=vss}
T {9.5 uA main slice} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MS_ii l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.87p ad=0.87p ps=6.87u pd=6.87u}
C {lab_pin.sym} 20 1010 0 0 {name=l113 lab=iu_i}
C {lab_pin.sym} -20 1040 0 0 {name=l114 lab=stby_n}
C {lab_pin.sym} 20 1070 0 0 {name=l115 lab=ii_m}
C {lab_pin.sym} 20 1040 0 0 {name=l116 lab=vss}
T {standby switch, wide for the low VGS at 1.08 V} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MN_bfit l=1u w=0.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.0348p ad=0.0348p ps=0.82u pd=0.82u}
C {lab_pin.sym} 320 1010 0 0 {name=l117 lab=ibf_i}
C {lab_pin.sym} 280 1040 0 0 {name=l118 lab=iref}
C {lab_pin.sym} 320 1070 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 320 1040 0 0 {name=l120 lab=vss}
T {5 % trickle} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MN_bfim l=1u w=2.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.6699p ad=0.6699p ps=5.2u pd=5.2u}
C {lab_pin.sym} 620 1010 0 0 {name=l121 lab=bfi_m}
C {lab_pin.sym} 580 1040 0 0 {name=l122 lab=iref}
C {lab_pin.sym} 620 1070 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 620 1040 0 0 {name=l124 lab=vss}
T {95 % main slice} 540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=MS_bfi l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 920 1010 0 0 {name=l125 lab=ibf_i}
C {lab_pin.sym} 880 1040 0 0 {name=l126 lab=stby_n}
C {lab_pin.sym} 920 1070 0 0 {name=l127 lab=bfi_m}
C {lab_pin.sym} 920 1040 0 0 {name=l128 lab=vss}
T {standby switch, wide for the low VGS at 1.08 V} 840 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MN_bfqt l=1u w=0.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.0348p ad=0.0348p ps=0.82u pd=0.82u}
C {lab_pin.sym} 1220 1010 0 0 {name=l129 lab=ibf_q}
C {lab_pin.sym} 1180 1040 0 0 {name=l130 lab=iref}
C {lab_pin.sym} 1220 1070 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1220 1040 0 0 {name=l132 lab=vss}
T {5 % trickle} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MN_bfqm l=1u w=2.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.6699p ad=0.6699p ps=5.2u pd=5.2u}
C {lab_pin.sym} 1520 1010 0 0 {name=l133 lab=bfq_m}
C {lab_pin.sym} 1480 1040 0 0 {name=l134 lab=iref}
C {lab_pin.sym} 1520 1070 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1520 1040 0 0 {name=l136 lab=vss}
T {95 % main slice} 1440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MS_bfq l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.45p ad=1.45p ps=11.45u pd=11.45u}
C {lab_pin.sym} 1820 1010 0 0 {name=l137 lab=ibf_q}
C {lab_pin.sym} 1780 1040 0 0 {name=l138 lab=stby_n}
C {lab_pin.sym} 1820 1070 0 0 {name=l139 lab=bfq_m}
C {lab_pin.sym} 1820 1040 0 0 {name=l140 lab=vss}
T {standby switch, wide for the low VGS at 1.08 V} 1740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MN_iqt l=7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 2120 1010 0 0 {name=l141 lab=iu_q}
C {lab_pin.sym} 2080 1040 0 0 {name=l142 lab=iref}
C {lab_pin.sym} 2120 1070 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2120 1040 0 0 {name=l144 lab=vss}
T {0.5 uA trickle} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN_qbase l=1u w=0.761u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.2207p ad=0.2207p ps=2.102u pd=2.102u}
C {lab_pin.sym} 20 1270 0 0 {name=l145 lab=qb_m}
C {lab_pin.sym} -20 1300 0 0 {name=l146 lab=iref}
C {lab_pin.sym} 20 1330 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l148 lab=vss}
T {0.794 of iu_i with the trickle} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MS_qb l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.16p ad=1.16p ps=9.16u pd=9.16u}
C {lab_pin.sym} 320 1270 0 0 {name=l149 lab=iu_q}
C {lab_pin.sym} 280 1300 0 0 {name=l150 lab=stby_n}
C {lab_pin.sym} 320 1330 0 0 {name=l151 lab=qb_m}
C {lab_pin.sym} 320 1300 0 0 {name=l152 lab=vss}
T {standby switch, wide for the low VGS at 1.08 V} 240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MP_lo l=0.3u w=0.383u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1111p ad=0.1111p ps=1.346u pd=1.346u}
C {lab_pin.sym} 620 1330 0 0 {name=l153 lab=nlo}
C {lab_pin.sym} 580 1300 0 0 {name=l154 lab=pg}
C {lab_pin.sym} 620 1270 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 620 1300 0 0 {name=l156 lab=vdd}
T {fine reference, 11 units of 0.168 uA} 540 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MN_lo l=2u w=11u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.74p ad=1.74p ps=15.48u pd=15.48u}
C {lab_pin.sym} 920 1270 0 0 {name=l157 lab=nlo}
C {lab_pin.sym} 880 1300 0 0 {name=l158 lab=nlo}
C {lab_pin.sym} 920 1330 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 920 1300 0 0 {name=l160 lab=vss}
T {11 units, fine step 0.0168 at bal4 = 1} 840 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MN_lox l=2u w=3.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.6767p ad=0.6767p ps=5.827u pd=5.827u}
C {lab_pin.sym} 1220 1270 0 0 {name=l161 lab=lox_m}
C {lab_pin.sym} 1180 1300 0 0 {name=l162 lab=nlo}
C {lab_pin.sym} 1220 1330 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1220 1300 0 0 {name=l164 lab=vss}
T {3 more units, step 0.0132 at bal4 = 0} 1140 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=MS_lox l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1520 1270 0 0 {name=l165 lab=nlo}
C {lab_pin.sym} 1480 1300 0 0 {name=l166 lab=bal4_n}
C {lab_pin.sym} 1520 1330 0 0 {name=l167 lab=lox_m}
C {lab_pin.sym} 1520 1300 0 0 {name=l168 lab=vss}
T {segment switch} 1440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1300 0 0 {name=CW_nlo model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 1270 0 0 {name=l169 lab=nlo}
C {lab_pin.sym} 1800 1330 0 0 {name=l170 lab=vss}
T {fine gate line} 1740 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MP_bal0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 2120 1330 0 0 {name=l171 lab=bal0_n}
C {lab_pin.sym} 2080 1300 0 0 {name=l172 lab=bal0}
C {lab_pin.sym} 2120 1270 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2120 1300 0 0 {name=l174 lab=vdd}
T {bal0 complement, pmos twice the nmos} 2040 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MN_bal0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 20 1530 0 0 {name=l175 lab=bal0_n}
C {lab_pin.sym} -20 1560 0 0 {name=l176 lab=bal0}
C {lab_pin.sym} 20 1590 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l178 lab=vss}
T {logic, near minimum} -60 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=MN_q0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 320 1530 0 0 {name=l179 lab=q0_m}
C {lab_pin.sym} 280 1560 0 0 {name=l180 lab=nlo}
C {lab_pin.sym} 320 1590 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 320 1560 0 0 {name=l182 lab=vss}
T {1 units} 240 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=MS_q0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 620 1530 0 0 {name=l183 lab=q_dac}
C {lab_pin.sym} 580 1560 0 0 {name=l184 lab=bal0}
C {lab_pin.sym} 620 1590 0 0 {name=l185 lab=q0_m}
C {lab_pin.sym} 620 1560 0 0 {name=l186 lab=vss}
T {steer to the output, drop under 5 mV} 540 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=MD_q0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 920 1530 0 0 {name=l187 lab=q_dump}
C {lab_pin.sym} 880 1560 0 0 {name=l188 lab=bal0_n}
C {lab_pin.sym} 920 1590 0 0 {name=l189 lab=q0_m}
C {lab_pin.sym} 920 1560 0 0 {name=l190 lab=vss}
T {steer to the dump} 840 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=MP_bal1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1220 1590 0 0 {name=l191 lab=bal1_n}
C {lab_pin.sym} 1180 1560 0 0 {name=l192 lab=bal1}
C {lab_pin.sym} 1220 1530 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1220 1560 0 0 {name=l194 lab=vdd}
T {bal1 complement, pmos twice the nmos} 1140 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1560 0 0 {name=MN_bal1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 1520 1530 0 0 {name=l195 lab=bal1_n}
C {lab_pin.sym} 1480 1560 0 0 {name=l196 lab=bal1}
C {lab_pin.sym} 1520 1590 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1520 1560 0 0 {name=l198 lab=vss}
T {logic, near minimum} 1440 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=MN_q1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.435p ad=0.435p ps=3.87u pd=3.87u}
C {lab_pin.sym} 1820 1530 0 0 {name=l199 lab=q1_m}
C {lab_pin.sym} 1780 1560 0 0 {name=l200 lab=nlo}
C {lab_pin.sym} 1820 1590 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1820 1560 0 0 {name=l202 lab=vss}
T {2 units} 1740 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MS_q1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2120 1530 0 0 {name=l203 lab=q_dac}
C {lab_pin.sym} 2080 1560 0 0 {name=l204 lab=bal1}
C {lab_pin.sym} 2120 1590 0 0 {name=l205 lab=q1_m}
C {lab_pin.sym} 2120 1560 0 0 {name=l206 lab=vss}
T {steer to the output, drop under 5 mV} 2040 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MD_q1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 20 1790 0 0 {name=l207 lab=q_dump}
C {lab_pin.sym} -20 1820 0 0 {name=l208 lab=bal1_n}
C {lab_pin.sym} 20 1850 0 0 {name=l209 lab=q1_m}
C {lab_pin.sym} 20 1820 0 0 {name=l210 lab=vss}
T {steer to the dump} -60 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1820 0 0 {name=MP_bal2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 320 1850 0 0 {name=l211 lab=bal2_n}
C {lab_pin.sym} 280 1820 0 0 {name=l212 lab=bal2}
C {lab_pin.sym} 320 1790 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 320 1820 0 0 {name=l214 lab=vdd}
T {bal2 complement, pmos twice the nmos} 240 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1820 0 0 {name=MN_bal2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 620 1790 0 0 {name=l215 lab=bal2_n}
C {lab_pin.sym} 580 1820 0 0 {name=l216 lab=bal2}
C {lab_pin.sym} 620 1850 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 620 1820 0 0 {name=l218 lab=vss}
T {logic, near minimum} 540 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1820 0 0 {name=MN_q2 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.725p ad=0.725p ps=6.45u pd=6.45u}
C {lab_pin.sym} 920 1790 0 0 {name=l219 lab=q2_m}
C {lab_pin.sym} 880 1820 0 0 {name=l220 lab=nlo}
C {lab_pin.sym} 920 1850 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 920 1820 0 0 {name=l222 lab=vss}
T {4 units} 840 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=MS_q2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1220 1790 0 0 {name=l223 lab=q_dac}
C {lab_pin.sym} 1180 1820 0 0 {name=l224 lab=bal2}
C {lab_pin.sym} 1220 1850 0 0 {name=l225 lab=q2_m}
C {lab_pin.sym} 1220 1820 0 0 {name=l226 lab=vss}
T {steer to the output, drop under 5 mV} 1140 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=MD_q2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1520 1790 0 0 {name=l227 lab=q_dump}
C {lab_pin.sym} 1480 1820 0 0 {name=l228 lab=bal2_n}
C {lab_pin.sym} 1520 1850 0 0 {name=l229 lab=q2_m}
C {lab_pin.sym} 1520 1820 0 0 {name=l230 lab=vss}
T {steer to the dump} 1440 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1820 0 0 {name=MP_bal3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1820 1850 0 0 {name=l231 lab=bal3_n}
C {lab_pin.sym} 1780 1820 0 0 {name=l232 lab=bal3}
C {lab_pin.sym} 1820 1790 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 1820 1820 0 0 {name=l234 lab=vdd}
T {bal3 complement, pmos twice the nmos} 1740 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1820 0 0 {name=MN_bal3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 2120 1790 0 0 {name=l235 lab=bal3_n}
C {lab_pin.sym} 2080 1820 0 0 {name=l236 lab=bal3}
C {lab_pin.sym} 2120 1850 0 0 {name=l237 lab=vss}
C {lab_pin.sym} 2120 1820 0 0 {name=l238 lab=vss}
T {logic, near minimum} 2040 1870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MN_q3 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.305p ad=1.305p ps=11.61u pd=11.61u}
C {lab_pin.sym} 20 2050 0 0 {name=l239 lab=q3_m}
C {lab_pin.sym} -20 2080 0 0 {name=l240 lab=nlo}
C {lab_pin.sym} 20 2110 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l242 lab=vss}
T {8 units} -60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=MS_q3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 320 2050 0 0 {name=l243 lab=q_dac}
C {lab_pin.sym} 280 2080 0 0 {name=l244 lab=bal3}
C {lab_pin.sym} 320 2110 0 0 {name=l245 lab=q3_m}
C {lab_pin.sym} 320 2080 0 0 {name=l246 lab=vss}
T {steer to the output, drop under 5 mV} 240 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2080 0 0 {name=MD_q3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 620 2050 0 0 {name=l247 lab=q_dump}
C {lab_pin.sym} 580 2080 0 0 {name=l248 lab=bal3_n}
C {lab_pin.sym} 620 2110 0 0 {name=l249 lab=q3_m}
C {lab_pin.sym} 620 2080 0 0 {name=l250 lab=vss}
T {steer to the dump} 540 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2080 0 0 {name=MN_q4 l=2u w=13u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.03p ad=2.03p ps=18.06u pd=18.06u}
C {lab_pin.sym} 920 2050 0 0 {name=l251 lab=q4_m}
C {lab_pin.sym} 880 2080 0 0 {name=l252 lab=nlo}
C {lab_pin.sym} 920 2110 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 920 2080 0 0 {name=l254 lab=vss}
T {13 units, word 16 one step above 15} 840 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=MS_q4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1220 2050 0 0 {name=l255 lab=q_dac}
C {lab_pin.sym} 1180 2080 0 0 {name=l256 lab=bal4}
C {lab_pin.sym} 1220 2110 0 0 {name=l257 lab=q4_m}
C {lab_pin.sym} 1220 2080 0 0 {name=l258 lab=vss}
T {steer to the output, drop under 5 mV} 1140 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=MD_q4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 1520 2050 0 0 {name=l259 lab=q_dump}
C {lab_pin.sym} 1480 2080 0 0 {name=l260 lab=bal4_n}
C {lab_pin.sym} 1520 2110 0 0 {name=l261 lab=q4_m}
C {lab_pin.sym} 1520 2080 0 0 {name=l262 lab=vss}
T {steer to the dump} 1440 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2080 0 0 {name=MS_qd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 1820 2050 0 0 {name=l263 lab=iu_q}
C {lab_pin.sym} 1780 2080 0 0 {name=l264 lab=stby_n}
C {lab_pin.sym} 1820 2110 0 0 {name=l265 lab=q_dac}
C {lab_pin.sym} 1820 2080 0 0 {name=l266 lab=vss}
T {dac to the output} 1740 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2080 0 0 {name=MD_qd l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 2120 2050 0 0 {name=l267 lab=q_dump}
C {lab_pin.sym} 2080 2080 0 0 {name=l268 lab=stby}
C {lab_pin.sym} 2120 2110 0 0 {name=l269 lab=q_dac}
C {lab_pin.sym} 2120 2080 0 0 {name=l270 lab=vss}
T {dac to the dump in standby} 2040 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MP_dump l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.58p ad=0.58p ps=4.58u pd=4.58u}
C {lab_pin.sym} 20 2370 0 0 {name=l271 lab=q_dump}
C {lab_pin.sym} -20 2340 0 0 {name=l272 lab=q_dump}
C {lab_pin.sym} 20 2310 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 20 2340 0 0 {name=l274 lab=vdd}
T {dump diode near the consumer's voltage} -60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2340 0 0 {name=CW_iu_i model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 300 2310 0 0 {name=l275 lab=iu_i}
C {lab_pin.sym} 300 2370 0 0 {name=l276 lab=vss}
T {route to the consumer} 240 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2340 0 0 {name=CW_iu_q model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 2310 0 0 {name=l277 lab=iu_q}
C {lab_pin.sym} 600 2370 0 0 {name=l278 lab=vss}
T {route to the consumer} 540 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2340 0 0 {name=CW_ibf_i model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 900 2310 0 0 {name=l279 lab=ibf_i}
C {lab_pin.sym} 900 2370 0 0 {name=l280 lab=vss}
T {route to the consumer} 840 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2340 0 0 {name=CW_ibf_q model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 2310 0 0 {name=l281 lab=ibf_q}
C {lab_pin.sym} 1200 2370 0 0 {name=l282 lab=vss}
T {route to the consumer} 1140 2390 0 0 0.2 0.2 {}
