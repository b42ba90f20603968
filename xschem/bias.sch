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
T {Figures are for typ_1p20V_27C.} 0 -1180 0 0 0.3 0.3 {}
T {iu_i, iu_q, ibf_i, ibf_q and ib_buf follow T/R_rppd from two delta-VBE stages fed from IREF.} 0 -1150 0 0 0.3 0.3 {}
T {ib_cb, ib_ce, ib_det and ib_cmp are flat mirrors of IREF.} 0 -1120 0 0 0.3 0.3 {}
T {iu_q is 0.6 of the unit below word 16 and 1.0 from word 16, plus bal[3:0] fine steps} 0 -1090 0 0 0.3 0.3 {}
T {from a fine line that bal4 scales by the same ratio.} 0 -1060 0 0 0.3 0.3 {}
T {In standby iu_i and iu_q are steered to dump diodes, the others are cut at their main slices.} 0 -1030 0 0 0.3 0.3 {}
T {LOGIC} -100 -110 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_stby l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=stby_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=stby}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {standby complement, pmos twice the nmos} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN_stby l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=stby_n}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=stby}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {logic, near minimum} 260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP_bal0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 660 30 0 0 {name=l9 lab=bal0_n}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=bal0}
C {lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {bal0 complement} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MN_bal0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=bal0_n}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=bal0}
C {lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {logic, near minimum} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MP_bal1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1300 30 0 0 {name=l17 lab=bal1_n}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=bal1}
C {lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {bal1 complement} 1220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN_bal1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=bal1_n}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=bal1}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {logic, near minimum} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MP_bal2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1940 30 0 0 {name=l25 lab=bal2_n}
C {lab_pin.sym} 1900 0 0 0 {name=l26 lab=bal2}
C {lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
T {bal2 complement} 1860 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MN_bal2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=bal2_n}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=bal2}
C {lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {logic, near minimum} 2180 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP_bal3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=bal3_n}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=bal3}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vdd}
T {bal3 complement} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MN_bal3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 340 230 0 0 {name=l37 lab=bal3_n}
C {lab_pin.sym} 300 260 0 0 {name=l38 lab=bal3}
C {lab_pin.sym} 340 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l40 lab=vss}
T {logic, near minimum} 260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MP_bal4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 660 290 0 0 {name=l41 lab=bal4_n}
C {lab_pin.sym} 620 260 0 0 {name=l42 lab=bal4}
C {lab_pin.sym} 660 230 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 660 260 0 0 {name=l44 lab=vdd}
T {bal4 complement} 580 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MN_bal4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {lab_pin.sym} 980 230 0 0 {name=l45 lab=bal4_n}
C {lab_pin.sym} 940 260 0 0 {name=l46 lab=bal4}
C {lab_pin.sym} 980 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l48 lab=vss}
T {logic, near minimum} 900 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MP_den l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1300 290 0 0 {name=l49 lab=det_off}
C {lab_pin.sym} 1260 260 0 0 {name=l50 lab=det_en}
C {lab_pin.sym} 1300 230 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1300 260 0 0 {name=l52 lab=vdd}
T {det_off = nand(det_en, stby_n)} 1220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MP_dst l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1620 290 0 0 {name=l53 lab=det_off}
C {lab_pin.sym} 1580 260 0 0 {name=l54 lab=stby_n}
C {lab_pin.sym} 1620 230 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1620 260 0 0 {name=l56 lab=vdd}
T {nand pull-up} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 260 0 0 {name=MN_den l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 1940 230 0 0 {name=l57 lab=det_off}
C {lab_pin.sym} 1900 260 0 0 {name=l58 lab=det_en}
C {lab_pin.sym} 1940 290 0 0 {name=l59 lab=nand_mid}
C {lab_pin.sym} 1940 260 0 0 {name=l60 lab=vss}
T {stacked pull-down, doubled width} 1860 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 260 0 0 {name=MN_dst l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {lab_pin.sym} 2260 230 0 0 {name=l61 lab=nand_mid}
C {lab_pin.sym} 2220 260 0 0 {name=l62 lab=stby_n}
C {lab_pin.sym} 2260 290 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2260 260 0 0 {name=l64 lab=vss}
T {stacked pull-down, doubled width} 2180 310 0 0 0.2 0.2 {}
T {MASTER AND FLAT BRANCHES} -100 610 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN_ref l=1u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.7312p ad=0.7312p ps=9.24u pd=9.24u}
C {lab_pin.sym} 20 690 0 0 {name=l65 lab=iref}
C {lab_pin.sym} -20 720 0 0 {name=l66 lab=iref}
C {lab_pin.sym} 20 750 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 720 0 0 {name=l68 lab=vss}
T {50 uA master, 1.25 um fingers as in MN_pref} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 720 0 0 {name=CW_nb model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l69 lab=iref}
C {lab_pin.sym} 320 750 0 0 {name=l70 lab=vss}
T {nmos gate line} 260 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=MN_pref l=1u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.3625p ad=0.3625p ps=3.08u pd=3.08u}
C {lab_pin.sym} 660 690 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 620 720 0 0 {name=l72 lab=iref}
C {lab_pin.sym} 660 750 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 660 720 0 0 {name=l74 lab=vss}
T {12.5 uA into the pmos diode, one master finger} 580 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MP_ref l=0.3u w=3.833u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.6996p ad=0.6996p ps=8.827u pd=8.827u}
C {lab_pin.sym} 980 750 0 0 {name=l75 lab=pg}
C {lab_pin.sym} 940 720 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 980 690 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 980 720 0 0 {name=l78 lab=vdd}
T {12.5 uA diode, low VDSAT for the npn loads} 900 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 720 0 0 {name=CW_pg model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 690 0 0 {name=l79 lab=pg}
C {lab_pin.sym} 1280 750 0 0 {name=l80 lab=vss}
T {pmos gate line} 1220 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 720 0 0 {name=CK_p model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 690 0 0 {name=l81 lab=stby_n}
C {lab_pin.sym} 1600 750 0 0 {name=l82 lab=pg}
T {cancels the pg kick of the main slices} 1540 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 720 0 0 {name=MP_cb l=0.3u w=7.576u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.108p ad=1.108p ps=13.1u pd=13.1u}
C {lab_pin.sym} 1940 750 0 0 {name=l83 lab=ib_cb}
C {lab_pin.sym} 1900 720 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 1940 690 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1940 720 0 0 {name=l86 lab=vdd}
T {25 uA, twice the diode, always on} 1860 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 720 0 0 {name=MP_cet l=0.3u w=0.3788u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1099p ad=0.1099p ps=1.338u pd=1.338u}
C {lab_pin.sym} 2260 750 0 0 {name=l87 lab=ib_ce}
C {lab_pin.sym} 2220 720 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 2260 690 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2260 720 0 0 {name=l90 lab=vdd}
T {5 % trickle} 2180 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=MP_cem l=0.3u w=7.197u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.053p ad=1.053p ps=12.54u pd=12.54u}
C {lab_pin.sym} 20 1010 0 0 {name=l91 lab=ce_m}
C {lab_pin.sym} -20 980 0 0 {name=l92 lab=pg}
C {lab_pin.sym} 20 950 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 980 0 0 {name=l94 lab=vdd}
T {95 % main slice} -60 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 980 0 0 {name=MS_ce l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.73p ad=0.73p ps=9.16u pd=9.16u}
C {lab_pin.sym} 340 1010 0 0 {name=l95 lab=ib_ce}
C {lab_pin.sym} 300 980 0 0 {name=l96 lab=stby}
C {lab_pin.sym} 340 950 0 0 {name=l97 lab=ce_m}
C {lab_pin.sym} 340 980 0 0 {name=l98 lab=vdd}
T {standby switch, 15 mV drop} 260 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 980 0 0 {name=MP_det l=0.3u w=6.061u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.03p ad=1.03p ps=9.241u pd=9.241u}
C {lab_pin.sym} 660 1010 0 0 {name=l99 lab=det_m}
C {lab_pin.sym} 620 980 0 0 {name=l100 lab=pg}
C {lab_pin.sym} 660 950 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 660 980 0 0 {name=l102 lab=vdd}
T {20 uA, off unless det_en} 580 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 980 0 0 {name=MS_det l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.73p ad=0.73p ps=9.16u pd=9.16u}
C {lab_pin.sym} 980 1010 0 0 {name=l103 lab=ib_det}
C {lab_pin.sym} 940 980 0 0 {name=l104 lab=det_off}
C {lab_pin.sym} 980 950 0 0 {name=l105 lab=det_m}
C {lab_pin.sym} 980 980 0 0 {name=l106 lab=vdd}
T {enable switch} 900 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 980 0 0 {name=MP_cmp l=0.3u w=6.061u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.03p ad=1.03p ps=9.241u pd=9.241u}
C {lab_pin.sym} 1300 1010 0 0 {name=l107 lab=cmp_m}
C {lab_pin.sym} 1260 980 0 0 {name=l108 lab=pg}
C {lab_pin.sym} 1300 950 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1300 980 0 0 {name=l110 lab=vdd}
T {20 uA, off unless det_en} 1220 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 980 0 0 {name=MS_cmp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.73p ad=0.73p ps=9.16u pd=9.16u}
C {lab_pin.sym} 1620 1010 0 0 {name=l111 lab=ib_cmp}
C {lab_pin.sym} 1580 980 0 0 {name=l112 lab=det_off}
C {lab_pin.sym} 1620 950 0 0 {name=l113 lab=cmp_m}
C {lab_pin.sym} 1620 980 0 0 {name=l114 lab=vdd}
T {enable switch} 1540 1030 0 0 0.2 0.2 {}
T {PTAT CORE} -100 1330 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MP_a0 l=0.3u w=1.515u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4394p ad=0.4394p ps=3.61u pd=3.61u}
C {lab_pin.sym} 20 1470 0 0 {name=l115 lab=na}
C {lab_pin.sym} -20 1440 0 0 {name=l116 lab=pg}
C {lab_pin.sym} 20 1410 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l118 lab=vdd}
T {2.5 uA from IREF into the first stage} -60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 1440 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 1410 0 0 {name=l119 lab=na}
C {lab_pin.sym} 300 1440 0 0 {name=l120 lab=na}
C {lab_pin.sym} 340 1470 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 340 1440 0 0 {name=l122 lab=vss}
T {unit diode} 260 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1440 0 0 {name=QA2a model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 660 1410 0 0 {name=l123 lab=pa}
C {lab_pin.sym} 620 1440 0 0 {name=l124 lab=na}
C {lab_pin.sym} 660 1470 0 0 {name=l125 lab=ea}
C {lab_pin.sym} 660 1440 0 0 {name=l126 lab=vss}
T {8 emitters, two instances average Is} 580 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 1440 0 0 {name=QA2b model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 980 1410 0 0 {name=l127 lab=pa}
C {lab_pin.sym} 940 1440 0 0 {name=l128 lab=na}
C {lab_pin.sym} 980 1470 0 0 {name=l129 lab=ea}
C {lab_pin.sym} 980 1440 0 0 {name=l130 lab=vss}
T {area 16 with QA2a} 900 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 1440 0 0 {name=RA w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1410 0 0 {name=l131 lab=ea}
C {lab_pin.sym} 1280 1470 0 0 {name=l132 lab=vss}
T {90 mV of delta VBE at 1.2 uA} 1220 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1440 0 0 {name=MP_pa l=4u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.61p ad=1.61p ps=18.32u pd=18.32u}
C {lab_pin.sym} 1620 1470 0 0 {name=l133 lab=pa}
C {lab_pin.sym} 1580 1440 0 0 {name=l134 lab=pa}
C {lab_pin.sym} 1620 1410 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1620 1440 0 0 {name=l136 lab=vdd}
T {1.2 uA diode, wide for the npn VCE, long for VDS} 1540 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1440 0 0 {name=MP_b0 l=4u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.93p ad=2.93p ps=32.06u pd=32.06u}
C {lab_pin.sym} 1940 1470 0 0 {name=l137 lab=nb}
C {lab_pin.sym} 1900 1440 0 0 {name=l138 lab=pa}
C {lab_pin.sym} 1940 1410 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1940 1440 0 0 {name=l140 lab=vdd}
T {twice the first stage into the second} 1860 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2240 1440 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2260 1410 0 0 {name=l141 lab=nb}
C {lab_pin.sym} 2220 1440 0 0 {name=l142 lab=nb}
C {lab_pin.sym} 2260 1470 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2260 1440 0 0 {name=l144 lab=vss}
T {unit diode} 2180 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1700 0 0 {name=QB2a model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 1670 0 0 {name=l145 lab=pt}
C {lab_pin.sym} -20 1700 0 0 {name=l146 lab=nb}
C {lab_pin.sym} 20 1730 0 0 {name=l147 lab=eb}
C {lab_pin.sym} 20 1700 0 0 {name=l148 lab=vss}
T {8 emitters, two instances average Is} -60 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 320 1700 0 0 {name=QB2b model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 340 1670 0 0 {name=l149 lab=pt}
C {lab_pin.sym} 300 1700 0 0 {name=l150 lab=nb}
C {lab_pin.sym} 340 1730 0 0 {name=l151 lab=eb}
C {lab_pin.sym} 340 1700 0 0 {name=l152 lab=vss}
T {area 16 with QB2a} 260 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1700 0 0 {name=RB w=0.5e-6 l=164.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1670 0 0 {name=l153 lab=eb}
C {lab_pin.sym} 640 1730 0 0 {name=l154 lab=vss}
T {same as RA} 580 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1700 0 0 {name=MP_pt l=4u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.61p ad=1.61p ps=18.32u pd=18.32u}
C {lab_pin.sym} 980 1730 0 0 {name=l155 lab=pt}
C {lab_pin.sym} 940 1700 0 0 {name=l156 lab=pt}
C {lab_pin.sym} 980 1670 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 980 1700 0 0 {name=l158 lab=vdd}
T {1.2 uA PTAT diode} 900 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1700 0 0 {name=CW_pt model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 0 {name=l159 lab=pt}
C {lab_pin.sym} 1280 1730 0 0 {name=l160 lab=vss}
T {ptat gate line} 1220 1750 0 0 0.2 0.2 {}
T {UNIT CURRENTS} -100 2050 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MP_fu l=4u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.93p ad=2.93p ps=32.06u pd=32.06u}
C {lab_pin.sym} 20 2190 0 0 {name=l161 lab=nu}
C {lab_pin.sym} -20 2160 0 0 {name=l162 lab=pt}
C {lab_pin.sym} 20 2130 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 2160 0 0 {name=l164 lab=vdd}
T {twice the PTAT diode into the unit diode} -60 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2160 0 0 {name=MN_u l=10u w=2u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.292p ad=0.292p ps=4.14u pd=4.14u}
C {lab_pin.sym} 340 2130 0 0 {name=l165 lab=nu}
C {lab_pin.sym} 300 2160 0 0 {name=l166 lab=nu}
C {lab_pin.sym} 340 2190 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 340 2160 0 0 {name=l168 lab=vss}
T {unit diode, five fingers as in the outputs} 260 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2160 0 0 {name=CW_nu model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 2130 0 0 {name=l169 lab=nu}
C {lab_pin.sym} 640 2190 0 0 {name=l170 lab=vss}
T {unit gate line} 580 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2160 0 0 {name=MN_oi l=10u w=64u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=21.76p ad=21.76p ps=236.8u pd=236.8u}
C {lab_pin.sym} 980 2130 0 0 {name=l171 lab=ui_m}
C {lab_pin.sym} 940 2160 0 0 {name=l172 lab=nu}
C {lab_pin.sym} 980 2190 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 980 2160 0 0 {name=l174 lab=vss}
T {iu_i, 80 uA for a four-unit DAC diode} 900 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2160 0 0 {name=MS_ui l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {lab_pin.sym} 1300 2130 0 0 {name=l175 lab=iu_i}
C {lab_pin.sym} 1260 2160 0 0 {name=l176 lab=stby_n}
C {lab_pin.sym} 1300 2190 0 0 {name=l177 lab=ui_m}
C {lab_pin.sym} 1300 2160 0 0 {name=l178 lab=vss}
T {steers iu_i out, open in standby while the trickle holds the DAC} 1220 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2160 0 0 {name=MN_tii l=40u w=12.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.352p ad=4.352p ps=31.04u pd=31.04u}
C {lab_pin.sym} 2260 2130 0 0 {name=l187 lab=iu_i}
C {lab_pin.sym} 2220 2160 0 0 {name=l188 lab=nu}
C {lab_pin.sym} 2260 2190 0 0 {name=l189 lab=vss}
C {lab_pin.sym} 2260 2160 0 0 {name=l190 lab=vss}
T {5 % trickle, eight fingers as it adds to iu_i} 2180 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2420 0 0 {name=MN_oq0 l=10u w=38.4u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.06p ad=13.06p ps=142.1u pd=142.1u}
C {lab_pin.sym} 20 2390 0 0 {name=l191 lab=q_dac}
C {lab_pin.sym} -20 2420 0 0 {name=l192 lab=nu}
C {lab_pin.sym} 20 2450 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 20 2420 0 0 {name=l194 lab=vss}
T {0.6 of iu_q, word 0 to 15} -60 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2420 0 0 {name=MN_oq4 l=10u w=25.6u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.704p ad=8.704p ps=94.72u pd=94.72u}
C {lab_pin.sym} 340 2390 0 0 {name=l195 lab=q4_m}
C {lab_pin.sym} 300 2420 0 0 {name=l196 lab=nu}
C {lab_pin.sym} 340 2450 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 340 2420 0 0 {name=l198 lab=vss}
T {0.4 of iu_q, added by bal4} 260 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2420 0 0 {name=MS_q4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {lab_pin.sym} 660 2390 0 0 {name=l199 lab=q_dac}
C {lab_pin.sym} 620 2420 0 0 {name=l200 lab=bal4}
C {lab_pin.sym} 660 2450 0 0 {name=l201 lab=q4_m}
C {lab_pin.sym} 660 2420 0 0 {name=l202 lab=vss}
T {steers it to iu_q on bal4} 580 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2420 0 0 {name=MD_q4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {lab_pin.sym} 980 2390 0 0 {name=l203 lab=dump_q}
C {lab_pin.sym} 940 2420 0 0 {name=l204 lab=bal4_n}
C {lab_pin.sym} 980 2450 0 0 {name=l205 lab=q4_m}
C {lab_pin.sym} 980 2420 0 0 {name=l206 lab=vss}
T {or to the dump, so nu is not kicked} 900 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2420 0 0 {name=MN_tiq l=40u w=12.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.352p ad=4.352p ps=31.04u pd=31.04u}
C {lab_pin.sym} 1300 2390 0 0 {name=l207 lab=iu_q}
C {lab_pin.sym} 1260 2420 0 0 {name=l208 lab=nu}
C {lab_pin.sym} 1300 2450 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1300 2420 0 0 {name=l210 lab=vss}
T {5 % trickle, eight fingers as it adds to iu_q} 1220 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2420 0 0 {name=MS_qd l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {lab_pin.sym} 1620 2390 0 0 {name=l211 lab=iu_q}
C {lab_pin.sym} 1580 2420 0 0 {name=l212 lab=stby_n}
C {lab_pin.sym} 1620 2450 0 0 {name=l213 lab=q_dac}
C {lab_pin.sym} 1620 2420 0 0 {name=l214 lab=vss}
T {steers iu_q out, open in standby while the trickle holds the DAC} 1540 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2420 0 0 {name=MP_dmq l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=69.44u pd=69.44u}
C {lab_pin.sym} 2260 2450 0 0 {name=l219 lab=dump_q}
C {lab_pin.sym} 2220 2420 0 0 {name=l220 lab=dump_q}
C {lab_pin.sym} 2260 2390 0 0 {name=l221 lab=dmq_s}
C {lab_pin.sym} 2260 2420 0 0 {name=l222 lab=vdd}
T {dump, four DAC units, at the DAC diode voltage} 2180 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 2420 0 0 {name=MS_dmq l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {lab_pin.sym} 2580 2450 0 0 {name=l900 lab=dmq_s}
C {lab_pin.sym} 2540 2420 0 0 {name=l901 lab=stby}
C {lab_pin.sym} 2580 2390 0 0 {name=l902 lab=vdd}
C {lab_pin.sym} 2580 2420 0 0 {name=l903 lab=vdd}
T {opens the dump, and the unused balance slices with it, in standby} 2500 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 2420 0 0 {name=MK_dmq l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2900 2450 0 0 {name=l904 lab=dmq_s}
C {lab_pin.sym} 2860 2420 0 0 {name=l905 lab=vss}
C {lab_pin.sym} 2900 2390 0 0 {name=l906 lab=vdd}
C {lab_pin.sym} 2900 2420 0 0 {name=l907 lab=vdd}
T {keep-alive, holds the dump nodes in standby} 2820 2470 0 0 0.2 0.2 {}
T {BALANCE FINE STEPS} -100 2770 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MP_fn0 l=4u w=9u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.314p ad=1.314p ps=12.54u pd=12.54u}
C {lab_pin.sym} 20 2910 0 0 {name=l223 lab=nfn}
C {lab_pin.sym} -20 2880 0 0 {name=l224 lab=pt}
C {lab_pin.sym} 20 2850 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 2880 0 0 {name=l226 lab=vdd}
T {fine line, 5/8 below word 16} -60 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2880 0 0 {name=MP_fn4 l=4u w=5.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.918p ad=0.918p ps=8.36u pd=8.36u}
C {lab_pin.sym} 340 2910 0 0 {name=l227 lab=fn4_m}
C {lab_pin.sym} 300 2880 0 0 {name=l228 lab=pt}
C {lab_pin.sym} 340 2850 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 340 2880 0 0 {name=l230 lab=vdd}
T {other 3/8 of the fine line, bal4} 260 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2880 0 0 {name=MS_fn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 660 2910 0 0 {name=l231 lab=nfn}
C {lab_pin.sym} 620 2880 0 0 {name=l232 lab=bal4_n}
C {lab_pin.sym} 660 2850 0 0 {name=l233 lab=fn4_m}
C {lab_pin.sym} 660 2880 0 0 {name=l234 lab=vdd}
T {steers it into the fine line} 580 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2880 0 0 {name=MD_fn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {lab_pin.sym} 980 2910 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 940 2880 0 0 {name=l236 lab=bal4}
C {lab_pin.sym} 980 2850 0 0 {name=l237 lab=fn4_m}
C {lab_pin.sym} 980 2880 0 0 {name=l238 lab=vdd}
T {or away} 900 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2880 0 0 {name=MN_fn l=8u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.2925p ad=0.2925p ps=4.74u pd=4.74u}
C {lab_pin.sym} 1300 2850 0 0 {name=l239 lab=nfn}
C {lab_pin.sym} 1260 2880 0 0 {name=l240 lab=nfn}
C {lab_pin.sym} 1300 2910 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1300 2880 0 0 {name=l242 lab=vss}
T {fine diode, four units} 1220 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2880 0 0 {name=CW_nfn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 2850 0 0 {name=l243 lab=nfn}
C {lab_pin.sym} 1600 2910 0 0 {name=l244 lab=vss}
T {fine gate line} 1540 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2880 0 0 {name=MN_f0 l=8u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=13.44u pd=13.44u}
C {lab_pin.sym} 1940 2850 0 0 {name=l245 lab=f0_m}
C {lab_pin.sym} 1900 2880 0 0 {name=l246 lab=nfn}
C {lab_pin.sym} 1940 2910 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1940 2880 0 0 {name=l248 lab=vss}
T {8 fine units} 1860 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2880 0 0 {name=MS_f0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2260 2850 0 0 {name=l249 lab=q_dac}
C {lab_pin.sym} 2220 2880 0 0 {name=l250 lab=bal0}
C {lab_pin.sym} 2260 2910 0 0 {name=l251 lab=f0_m}
C {lab_pin.sym} 2260 2880 0 0 {name=l252 lab=vss}
T {steers to iu_q on bal0} 2180 2930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3140 0 0 {name=MD_f0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 3110 0 0 {name=l253 lab=dump_q}
C {lab_pin.sym} -20 3140 0 0 {name=l254 lab=bal0_n}
C {lab_pin.sym} 20 3170 0 0 {name=l255 lab=f0_m}
C {lab_pin.sym} 20 3140 0 0 {name=l256 lab=vss}
T {or to the dump} -60 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3140 0 0 {name=MN_f1 l=8u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=26.88u pd=26.88u}
C {lab_pin.sym} 340 3110 0 0 {name=l257 lab=f1_m}
C {lab_pin.sym} 300 3140 0 0 {name=l258 lab=nfn}
C {lab_pin.sym} 340 3170 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 340 3140 0 0 {name=l260 lab=vss}
T {16 fine units} 260 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 3140 0 0 {name=MS_f1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 660 3110 0 0 {name=l261 lab=q_dac}
C {lab_pin.sym} 620 3140 0 0 {name=l262 lab=bal1}
C {lab_pin.sym} 660 3170 0 0 {name=l263 lab=f1_m}
C {lab_pin.sym} 660 3140 0 0 {name=l264 lab=vss}
T {steers to iu_q on bal1} 580 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3140 0 0 {name=MD_f1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 980 3110 0 0 {name=l265 lab=dump_q}
C {lab_pin.sym} 940 3140 0 0 {name=l266 lab=bal1_n}
C {lab_pin.sym} 980 3170 0 0 {name=l267 lab=f1_m}
C {lab_pin.sym} 980 3140 0 0 {name=l268 lab=vss}
T {or to the dump} 900 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3140 0 0 {name=MN_f2 l=8u w=16u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44p ad=5.44p ps=53.76u pd=53.76u}
C {lab_pin.sym} 1300 3110 0 0 {name=l269 lab=f2_m}
C {lab_pin.sym} 1260 3140 0 0 {name=l270 lab=nfn}
C {lab_pin.sym} 1300 3170 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1300 3140 0 0 {name=l272 lab=vss}
T {32 fine units} 1220 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3140 0 0 {name=MS_f2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 1620 3110 0 0 {name=l273 lab=q_dac}
C {lab_pin.sym} 1580 3140 0 0 {name=l274 lab=bal2}
C {lab_pin.sym} 1620 3170 0 0 {name=l275 lab=f2_m}
C {lab_pin.sym} 1620 3140 0 0 {name=l276 lab=vss}
T {steers to iu_q on bal2} 1540 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3140 0 0 {name=MD_f2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 1940 3110 0 0 {name=l277 lab=dump_q}
C {lab_pin.sym} 1900 3140 0 0 {name=l278 lab=bal2_n}
C {lab_pin.sym} 1940 3170 0 0 {name=l279 lab=f2_m}
C {lab_pin.sym} 1940 3140 0 0 {name=l280 lab=vss}
T {or to the dump} 1860 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3140 0 0 {name=MN_f3 l=8u w=32u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=107.5u pd=107.5u}
C {lab_pin.sym} 2260 3110 0 0 {name=l281 lab=f3_m}
C {lab_pin.sym} 2220 3140 0 0 {name=l282 lab=nfn}
C {lab_pin.sym} 2260 3170 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 2260 3140 0 0 {name=l284 lab=vss}
T {64 fine units} 2180 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MS_f3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {lab_pin.sym} 20 3370 0 0 {name=l285 lab=q_dac}
C {lab_pin.sym} -20 3400 0 0 {name=l286 lab=bal3}
C {lab_pin.sym} 20 3430 0 0 {name=l287 lab=f3_m}
C {lab_pin.sym} 20 3400 0 0 {name=l288 lab=vss}
T {steers to iu_q on bal3} -60 3450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3400 0 0 {name=MD_f3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {lab_pin.sym} 340 3370 0 0 {name=l289 lab=dump_q}
C {lab_pin.sym} 300 3400 0 0 {name=l290 lab=bal3_n}
C {lab_pin.sym} 340 3430 0 0 {name=l291 lab=f3_m}
C {lab_pin.sym} 340 3400 0 0 {name=l292 lab=vss}
T {or to the dump} 260 3450 0 0 0.2 0.2 {}
T {HOLD AND BUFFER CURRENTS} -100 3750 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3860 0 0 {name=MP_fb l=4u w=93.4u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.57p ad=10.57p ps=111.4u pd=111.4u}
C {lab_pin.sym} 20 3890 0 0 {name=l293 lab=nbl}
C {lab_pin.sym} -20 3860 0 0 {name=l294 lab=pt}
C {lab_pin.sym} 20 3830 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 20 3860 0 0 {name=l296 lab=vdd}
T {10 uA into the hold diode} -60 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3860 0 0 {name=MN_nb l=1u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1825p ad=0.1825p ps=3.16u pd=3.16u}
C {lab_pin.sym} 340 3830 0 0 {name=l297 lab=nbl}
C {lab_pin.sym} 300 3860 0 0 {name=l298 lab=nbl}
C {lab_pin.sym} 340 3890 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 340 3860 0 0 {name=l300 lab=vss}
T {10 uA hold diode, L 1 um for the wake} 260 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 3860 0 0 {name=CW_nbl model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 640 3830 0 0 {name=l301 lab=nbl}
C {lab_pin.sym} 640 3890 0 0 {name=l302 lab=vss}
T {fast gate line} 580 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 3860 0 0 {name=CK_n model=cap_cmim w=1e-6 l=1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3830 0 0 {name=l303 lab=stby}
C {lab_pin.sym} 960 3890 0 0 {name=l304 lab=nbl}
T {cancels the nbl kick of the hold slices} 900 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3860 0 0 {name=MN_bfit l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 1300 3830 0 0 {name=l305 lab=ibf_i}
C {lab_pin.sym} 1260 3860 0 0 {name=l306 lab=nbl}
C {lab_pin.sym} 1300 3890 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 1300 3860 0 0 {name=l308 lab=vss}
T {5 % trickle} 1220 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3860 0 0 {name=MN_bfim l=1u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.365p ad=0.365p ps=4.74u pd=4.74u}
C {lab_pin.sym} 1620 3830 0 0 {name=l309 lab=bfi_m}
C {lab_pin.sym} 1580 3860 0 0 {name=l310 lab=nbl}
C {lab_pin.sym} 1620 3890 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 1620 3860 0 0 {name=l312 lab=vss}
T {24 uA, same fingers as the diode} 1540 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3860 0 0 {name=MS_bfi l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.17p ad=1.17p ps=13.74u pd=13.74u}
C {lab_pin.sym} 1940 3830 0 0 {name=l313 lab=ibf_i}
C {lab_pin.sym} 1900 3860 0 0 {name=l314 lab=stby_n}
C {lab_pin.sym} 1940 3890 0 0 {name=l315 lab=bfi_m}
C {lab_pin.sym} 1940 3860 0 0 {name=l316 lab=vss}
T {standby switch, 15 mV drop} 1860 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3860 0 0 {name=MN_bfqt l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {lab_pin.sym} 2260 3830 0 0 {name=l317 lab=ibf_q}
C {lab_pin.sym} 2220 3860 0 0 {name=l318 lab=nbl}
C {lab_pin.sym} 2260 3890 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 2260 3860 0 0 {name=l320 lab=vss}
T {5 % trickle} 2180 3910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4120 0 0 {name=MN_bfqm l=1u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.365p ad=0.365p ps=4.74u pd=4.74u}
C {lab_pin.sym} 20 4090 0 0 {name=l321 lab=bfq_m}
C {lab_pin.sym} -20 4120 0 0 {name=l322 lab=nbl}
C {lab_pin.sym} 20 4150 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 20 4120 0 0 {name=l324 lab=vss}
T {24 uA, same fingers as the diode} -60 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4120 0 0 {name=MS_bfq l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.17p ad=1.17p ps=13.74u pd=13.74u}
C {lab_pin.sym} 340 4090 0 0 {name=l325 lab=ibf_q}
C {lab_pin.sym} 300 4120 0 0 {name=l326 lab=stby_n}
C {lab_pin.sym} 340 4150 0 0 {name=l327 lab=bfq_m}
C {lab_pin.sym} 340 4120 0 0 {name=l328 lab=vss}
T {standby switch, 15 mV drop} 260 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 4120 0 0 {name=QB3a model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 660 4090 0 0 {name=l329 lab=pb}
C {lab_pin.sym} 620 4120 0 0 {name=l330 lab=nb}
C {lab_pin.sym} 660 4150 0 0 {name=l331 lab=ec}
C {lab_pin.sym} 660 4120 0 0 {name=l332 lab=vss}
T {ten emitters, four instances average Is} 580 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 960 4120 0 0 {name=QB3b model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 980 4090 0 0 {name=l333 lab=pb}
C {lab_pin.sym} 940 4120 0 0 {name=l334 lab=nb}
C {lab_pin.sym} 980 4150 0 0 {name=l335 lab=ec}
C {lab_pin.sym} 980 4120 0 0 {name=l336 lab=vss}
T {ten emitters, four instances average Is} 900 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1280 4120 0 0 {name=QB3c model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1300 4090 0 0 {name=l337 lab=pb}
C {lab_pin.sym} 1260 4120 0 0 {name=l338 lab=nb}
C {lab_pin.sym} 1300 4150 0 0 {name=l339 lab=ec}
C {lab_pin.sym} 1300 4120 0 0 {name=l340 lab=vss}
T {ten emitters, four instances average Is} 1220 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 4120 0 0 {name=QB3d model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1620 4090 0 0 {name=l341 lab=pb}
C {lab_pin.sym} 1580 4120 0 0 {name=l342 lab=nb}
C {lab_pin.sym} 1620 4150 0 0 {name=l343 lab=ec}
C {lab_pin.sym} 1620 4120 0 0 {name=l344 lab=vss}
T {ten emitters, four instances average Is} 1540 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 4120 0 0 {name=RC w=1e-6 l=12.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 4090 0 0 {name=l345 lab=ec}
C {lab_pin.sym} 1920 4150 0 0 {name=l346 lab=vss}
T {16 uA PTAT into the buffer diode} 1860 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 4120 0 0 {name=MP_pb l=0.4u w=14.4u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.872p ad=1.872p ps=18.9u pd=18.9u}
C {lab_pin.sym} 2260 4150 0 0 {name=l347 lab=pb}
C {lab_pin.sym} 2220 4120 0 0 {name=l348 lab=pb}
C {lab_pin.sym} 2260 4090 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 2260 4120 0 0 {name=l350 lab=vdd}
T {16 uA buffer line diode, 1.5 um fingers} 2180 4170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4380 0 0 {name=CW_pb model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 4350 0 0 {name=l351 lab=pb}
C {lab_pin.sym} 0 4410 0 0 {name=l352 lab=vss}
T {buffer gate line} -60 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 4380 0 0 {name=CK_b model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 4350 0 0 {name=l353 lab=stby_n}
C {lab_pin.sym} 320 4410 0 0 {name=l354 lab=pb}
T {cancels the pb kick of the main slice} 260 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 4380 0 0 {name=MP_buft l=0.4u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.765p ad=0.765p ps=7.16u pd=7.16u}
C {lab_pin.sym} 660 4410 0 0 {name=l355 lab=ib_buf}
C {lab_pin.sym} 620 4380 0 0 {name=l356 lab=pb}
C {lab_pin.sym} 660 4350 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 660 4380 0 0 {name=l358 lab=vdd}
T {5 % trickle} 580 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 4380 0 0 {name=MP_bufm l=0.4u w=85.5u ng=57 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.675p ad=9.675p ps=103.8u pd=103.8u}
C {lab_pin.sym} 980 4410 0 0 {name=l359 lab=buf_m}
C {lab_pin.sym} 940 4380 0 0 {name=l360 lab=pb}
C {lab_pin.sym} 980 4350 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 980 4380 0 0 {name=l362 lab=vdd}
T {95 uA, same fingers as the diode} 900 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 4380 0 0 {name=MS_buf l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.05p ad=2.05p ps=22.9u pd=22.9u}
C {lab_pin.sym} 1300 4410 0 0 {name=l363 lab=ib_buf}
C {lab_pin.sym} 1260 4380 0 0 {name=l364 lab=stby}
C {lab_pin.sym} 1300 4350 0 0 {name=l365 lab=buf_m}
C {lab_pin.sym} 1300 4380 0 0 {name=l366 lab=vdd}
T {standby switch, 15 mV drop} 1220 4430 0 0 0.2 0.2 {}
T {WIRE LOADS} -100 4730 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 0 4840 0 0 {name=CW_ib_cb model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 4810 0 0 {name=l367 lab=ib_cb}
C {lab_pin.sym} 0 4870 0 0 {name=l368 lab=vss}
T {output wire} -60 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 4840 0 0 {name=CW_ib_ce model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 320 4810 0 0 {name=l369 lab=ib_ce}
C {lab_pin.sym} 320 4870 0 0 {name=l370 lab=vss}
T {output wire} 260 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 4840 0 0 {name=CW_ib_buf model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 640 4810 0 0 {name=l371 lab=ib_buf}
C {lab_pin.sym} 640 4870 0 0 {name=l372 lab=vss}
T {output wire} 580 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 4840 0 0 {name=CW_ib_det model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 960 4810 0 0 {name=l373 lab=ib_det}
C {lab_pin.sym} 960 4870 0 0 {name=l374 lab=vss}
T {output wire} 900 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 4840 0 0 {name=CW_ib_cmp model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1280 4810 0 0 {name=l375 lab=ib_cmp}
C {lab_pin.sym} 1280 4870 0 0 {name=l376 lab=vss}
T {output wire} 1220 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 4840 0 0 {name=CW_iu_i model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1600 4810 0 0 {name=l377 lab=iu_i}
C {lab_pin.sym} 1600 4870 0 0 {name=l378 lab=vss}
T {output wire} 1540 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1920 4840 0 0 {name=CW_iu_q model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1920 4810 0 0 {name=l379 lab=iu_q}
C {lab_pin.sym} 1920 4870 0 0 {name=l380 lab=vss}
T {output wire} 1860 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2240 4840 0 0 {name=CW_ibf_i model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2240 4810 0 0 {name=l381 lab=ibf_i}
C {lab_pin.sym} 2240 4870 0 0 {name=l382 lab=vss}
T {output wire} 2180 4890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 5100 0 0 {name=CW_ibf_q model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 5070 0 0 {name=l383 lab=ibf_q}
C {lab_pin.sym} 0 5130 0 0 {name=l384 lab=vss}
T {output wire} -60 5150 0 0 0.2 0.2 {}
