v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 1000 0 0 {name=p1 lab=iref}
C {ipin.sym} -700 -160 0 0 {name=p2 lab=stby}
C {ipin.sym} -700 -190 0 0 {name=p3 lab=bal0}
C {ipin.sym} -700 -220 0 0 {name=p4 lab=bal1}
C {ipin.sym} -700 -250 0 0 {name=p5 lab=bal2}
C {ipin.sym} -700 -280 0 0 {name=p6 lab=bal3}
C {ipin.sym} -700 -310 0 0 {name=p7 lab=bal4}
C {ipin.sym} -700 -340 0 0 {name=p8 lab=det_en}
C {opin.sym} 4600 1120 0 0 {name=p9 lab=ib_cb}
C {opin.sym} 4600 1080 0 0 {name=p10 lab=ib_ce}
C {opin.sym} 4600 5020 0 0 {name=p11 lab=ib_buf}
C {opin.sym} 4600 2320 0 0 {name=p12 lab=iu_i}
C {opin.sym} 4600 2370 0 0 {name=p13 lab=iu_q}
C {opin.sym} 4600 3920 0 0 {name=p14 lab=ibf_i}
C {opin.sym} 4600 3970 0 0 {name=p15 lab=ibf_q}
C {opin.sym} 4600 1040 0 0 {name=p16 lab=ib_det}
C {opin.sym} 4600 1000 0 0 {name=p17 lab=ib_cmp}
C {iopin.sym} -700 -1000 0 0 {name=p18 lab=vdd}
C {iopin.sym} -700 -960 0 0 {name=p19 lab=vss}
T {Figures are for typ_1p20V_27C.} -700 -880 0 0 0.25 0.25 {}
T {iu_i, iu_q, ibf_i, ibf_q and ib_buf follow T/R_rppd from two delta-VBE stages fed from IREF.} -700 -840 0 0 0.25 0.25 {}
T {ib_cb, ib_ce, ib_det and ib_cmp are flat mirrors of IREF.} -700 -800 0 0 0.25 0.25 {}
T {iu_q is 0.6 of the unit below word 16 and 1.0 from word 16, plus bal[3:0] fine steps
from a fine line that bal4 scales by the same ratio.} -700 -760 0 0 0.25 0.25 {}
T {In standby every output but ib_cb is cut at its main slice. Those cut keep a 5 % trickle, except ib_det and ib_cmp, which are off.} -700 -710 0 0 0.25 0.25 {}
T {STANDBY AND BALANCE LOGIC} -200 -460 0 0 0.4 0.4 {}
T {standby complement,
pmos twice the nmos} 110 -90 0 0 0.2 0.2 {}
T {logic, near minimum} 110 80 0 0 0.2 0.2 {}
T {bal0 complement} 510 -90 0 0 0.2 0.2 {}
T {logic, near minimum} 510 80 0 0 0.2 0.2 {}
T {bal1 complement} 910 -90 0 0 0.2 0.2 {}
T {logic, near minimum} 910 80 0 0 0.2 0.2 {}
T {bal2 complement} 1310 -90 0 0 0.2 0.2 {}
T {logic, near minimum} 1310 80 0 0 0.2 0.2 {}
T {bal3 complement} 1710 -90 0 0 0.2 0.2 {}
T {logic, near minimum} 1710 80 0 0 0.2 0.2 {}
T {bal4 complement} 2110 -90 0 0 0.2 0.2 {}
T {logic, near minimum} 2110 80 0 0 0.2 0.2 {}
T {det_off = nand(det_en,
stby_n)} 2550 -90 0 0 0.2 0.2 {}
T {nand pull-up} 2950 -90 0 0 0.2 0.2 {}
T {stacked pull-down,
doubled width} 2550 80 0 0 0.2 0.2 {}
T {stacked pull-down,
doubled width} 2550 190 0 0 0.2 0.2 {}
T {REFERENCE AND STAGE BIAS MIRRORS} -200 480 0 0 0.4 0.4 {}
T {50 uA master, 1.25
um fingers as in
MN_pref} 110 1080 0 0 0.2 0.2 {}
T {nmos gate line} 170 1220 0 0 0.2 0.2 {}
T {12.5 uA into the
pmos diode, one
master finger} 550 1080 0 0 0.2 0.2 {}
T {12.5 uA diode, low
VDSAT for the npn
loads} 550 785 0 0 0.2 0.2 {}
T {pmos gate line} 590 560 0 0 0.2 0.2 {}
T {cancels the pg kick of
the main slices} 810 520 0 0 0.2 0.2 {}
T {25 uA, twice the
diode, always on} 1190 720 0 0 0.2 0.2 {}
T {5 % trickle} 1590 720 0 0 0.2 0.2 {}
T {95 % main slice} 1990 720 0 0 0.2 0.2 {}
T {20 uA, off unless
det_en} 2390 720 0 0 0.2 0.2 {}
T {20 uA, off unless
det_en} 2790 720 0 0 0.2 0.2 {}
T {standby switch, 15 mV
drop} 1990 850 0 0 0.2 0.2 {}
T {enable switch} 2390 850 0 0 0.2 0.2 {}
T {enable switch} 2790 850 0 0 0.2 0.2 {}
T {output wire} 1270 1010 0 0 0.2 0.2 {}
T {output wire} 2070 970 0 0 0.2 0.2 {}
T {output wire} 2470 930 0 0 0.2 0.2 {}
T {output wire} 2870 890 0 0 0.2 0.2 {}
T {PTAT CORE} -200 1320 0 0 0.4 0.4 {}
T {2.5 uA from IREF into
the first stage} 110 1560 0 0 0.2 0.2 {}
T {unit diode} 110 1920 0 0 0.2 0.2 {}
T {8 emitters, two
instances
average Is} 470 1920 0 0 0.2 0.2 {}
T {area 16 with
QA2a} 830 1920 0 0 0.2 0.2 {}
T {90 mV of delta VBE at
1.2 uA} 560 2080 0 0 0.2 0.2 {}
T {1.2 uA diode, wide for
the npn VCE, long for
VDS} 830 1560 0 0 0.2 0.2 {}
T {twice the first stage
into the second} 1190 1560 0 0 0.2 0.2 {}
T {unit diode} 1190 1920 0 0 0.2 0.2 {}
T {8 emitters, two
instances
average Is} 1550 1920 0 0 0.2 0.2 {}
T {area 16 with
QB2a} 1910 1920 0 0 0.2 0.2 {}
T {same as RA} 1640 2080 0 0 0.2 0.2 {}
T {1.2 uA PTAT diode} 1910 1560 0 0 0.2 0.2 {}
T {ptat gate line} 1970 1400 0 0 0.2 0.2 {}
T {UNIT CURRENTS FOR I AND Q} -200 2180 0 0 0.4 0.4 {}
T {7.7 uA into the unit
diode} 110 2330 0 0 0.2 0.2 {}
T {unit diode, two
fingers as in the
outputs, L 1 um for
the wake} 110 2640 0 0 0.2 0.2 {}
T {unit gate line} 170 2780 0 0 0.2 0.2 {}
T {iu_i, 80 uA for a
four-unit DAC diode} 510 2640 0 0 0.2 0.2 {}
T {5 % trickle, one
finger} 870 2640 0 0 0.2 0.2 {}
T {0.6 of iu_q, word 0 to
15} 1270 2640 0 0 0.2 0.2 {}
T {5 % trickle, one
finger} 1630 2640 0 0 0.2 0.2 {}
T {steers iu_i out, open in
standby while the
trickle holds the DAC} 510 2480 0 0 0.2 0.2 {}
T {steers iu_q out, open in
standby while the
trickle holds the DAC} 1270 2480 0 0 0.2 0.2 {}
T {output wire} 930 2410 0 0 0.2 0.2 {}
T {output wire} 1690 2460 0 0 0.2 0.2 {}
T {Q BALANCE DAC, DUMP AND KEEP-ALIVE} -200 2880 0 0 0.4 0.4 {}
T {fine line, 5/8 below
word 16} 110 3180 0 0 0.2 0.2 {}
T {fine diode, one unit,
L 1 um for the wake} 110 3540 0 0 0.2 0.2 {}
T {fine gate line} 170 3680 0 0 0.2 0.2 {}
T {other 3/8 of the
fine line, bal4} 510 3180 0 0 0.2 0.2 {}
T {steers it into the
fine line} 510 3320 0 0 0.2 0.2 {}
T {or away} 910 3320 0 0 0.2 0.2 {}
T {one fine unit} 1310 3540 0 0 0.2 0.2 {}
T {steers to iu_q
on bal0} 1310 3390 0 0 0.2 0.2 {}
T {or to the dump} 1630 3390 0 0 0.2 0.2 {}
T {2 fine units} 1950 3540 0 0 0.2 0.2 {}
T {steers to iu_q
on bal1} 1950 3390 0 0 0.2 0.2 {}
T {or to the dump} 2270 3390 0 0 0.2 0.2 {}
T {4 fine units} 2590 3540 0 0 0.2 0.2 {}
T {steers to iu_q
on bal2} 2590 3390 0 0 0.2 0.2 {}
T {or to the dump} 2910 3390 0 0 0.2 0.2 {}
T {8 fine units} 3230 3540 0 0 0.2 0.2 {}
T {steers to iu_q
on bal3} 3230 3390 0 0 0.2 0.2 {}
T {or to the dump} 3550 3390 0 0 0.2 0.2 {}
T {0.4 of iu_q, added
by bal4} 3870 3540 0 0 0.2 0.2 {}
T {steers it to
iu_q on bal4} 3870 3390 0 0 0.2 0.2 {}
T {or to the dump,
so nu is not
kicked} 4190 3390 0 0 0.2 0.2 {}
T {dump, four DAC
units, at the DAC
diode voltage} 4190 3150 0 0 0.2 0.2 {}
T {opens the dump, and
the unused balance
slices with it, in
standby} 4190 3000 0 0 0.2 0.2 {}
T {keep-alive, holds
the dump nodes in
standby} 3790 3000 0 0 0.2 0.2 {}
T {HOLD CURRENTS} -200 3780 0 0 0.4 0.4 {}
T {10 uA into the hold
diode} 110 3930 0 0 0.2 0.2 {}
T {10 uA hold diode, L
1 um for the wake} 110 4240 0 0 0.2 0.2 {}
T {fast gate line} 170 4380 0 0 0.2 0.2 {}
T {cancels the nbl kick
of the hold slices} 450 4380 0 0 0.2 0.2 {}
T {5 % trickle} 910 4240 0 0 0.2 0.2 {}
T {24 uA, same fingers as
the diode} 1270 4240 0 0 0.2 0.2 {}
T {5 % trickle} 1670 4240 0 0 0.2 0.2 {}
T {24 uA, same fingers as
the diode} 2030 4240 0 0 0.2 0.2 {}
T {standby switch, 15 mV
drop} 1270 4080 0 0 0.2 0.2 {}
T {standby switch, 15 mV
drop} 2030 4080 0 0 0.2 0.2 {}
T {output wire} 1330 4010 0 0 0.2 0.2 {}
T {output wire} 2090 4060 0 0 0.2 0.2 {}
T {BUFFER CURRENT} -200 4480 0 0 0.4 0.4 {}
T {ten emitters, four
instances average Is} 40 5190 0 0 0.2 0.2 {}
T {16 uA PTAT into the
buffer diode} 480 5280 0 0 0.2 0.2 {}
T {16 uA buffer line
diode, 1.5 um fingers} 1010 4760 0 0 0.2 0.2 {}
T {buffer gate line} 1070 4600 0 0 0.2 0.2 {}
T {cancels the pb kick of
the main slice} 1270 4560 0 0 0.2 0.2 {}
T {5 % trickle} 1670 4760 0 0 0.2 0.2 {}
T {95 uA, same fingers as
the diode} 2070 4760 0 0 0.2 0.2 {}
T {standby switch, 15 mV
drop} 2070 4890 0 0 0.2 0.2 {}
T {output wire} 2150 4910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP_stby l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN_stby l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP_bal0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN_bal0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MP_bal1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MN_bal1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=MP_bal2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=MN_bal2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -60 0 0 {name=MP_bal3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MN_bal3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -60 0 0 {name=MP_bal4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=MN_bal4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.087p ad=0.087p ps=1.18u pd=1.18u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -60 0 0 {name=MP_den l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -60 0 0 {name=MP_dst l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 60 0 0 {name=MN_den l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 170 0 0 {name=MN_dst l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.174p ad=0.174p ps=1.78u pd=1.78u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=MN_ref l=1u w=5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.7312p ad=0.7312p ps=9.24u pd=9.24u}
C {sg13g2_pr/cap_cpara.sym} 200 1160 0 0 {name=CW_nb model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1060 0 0 {name=MN_pref l=1u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.3625p ad=0.3625p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 740 0 0 {name=MP_ref l=0.3u w=3.833u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.6996p ad=0.6996p ps=8.827u pd=8.827u}
C {sg13g2_pr/cap_cpara.sym} 620 640 2 0 {name=CW_pg model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 640 0 0 {name=CK_p model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 740 0 0 {name=MP_cb l=0.3u w=7.576u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.108p ad=1.108p ps=13.1u pd=13.1u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 740 0 0 {name=MP_cet l=0.3u w=0.3788u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1099p ad=0.1099p ps=1.338u pd=1.338u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 740 0 0 {name=MP_cem l=0.3u w=7.197u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.053p ad=1.053p ps=12.54u pd=12.54u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 850 0 0 {name=MS_ce l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.73p ad=0.73p ps=9.16u pd=9.16u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 740 0 0 {name=MP_det l=0.3u w=6.061u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.03p ad=1.03p ps=9.241u pd=9.241u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 850 0 0 {name=MS_det l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.73p ad=0.73p ps=9.16u pd=9.16u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 740 0 0 {name=MP_cmp l=0.3u w=6.061u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.03p ad=1.03p ps=9.241u pd=9.241u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 850 0 0 {name=MS_cmp l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.73p ad=0.73p ps=9.16u pd=9.16u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1580 0 0 {name=MP_a0 l=0.3u w=1.515u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4394p ad=0.4394p ps=3.61u pd=3.61u}
C {sg13g2_pr/npn13G2.sym} 0 1900 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 360 1900 0 0 {name=QA2a model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 720 1900 0 0 {name=QA2b model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} 540 2030 0 0 {name=RA w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1580 0 0 {name=MP_pa l=4u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.61p ad=1.61p ps=18.32u pd=18.32u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1580 0 0 {name=MP_b0 l=4u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.93p ad=2.93p ps=32.06u pd=32.06u}
C {sg13g2_pr/npn13G2.sym} 1080 1900 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1440 1900 0 0 {name=QB2a model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1800 1900 0 0 {name=QB2b model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/rppd.sym} 1620 2030 0 0 {name=RB w=0.5e-6 l=164.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1580 0 0 {name=MP_pt l=4u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.61p ad=1.61p ps=18.32u pd=18.32u}
C {sg13g2_pr/cap_cpara.sym} 2000 1480 2 0 {name=CW_pt model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2350 0 0 {name=MP_fu l=4u w=78.8u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15.56p ad=14.97p ps=98.54u pd=94u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2620 0 0 {name=MN_u l=1u w=0.64u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.2176p ad=0.1216p ps=2.64u pd=1.4u}
C {sg13g2_pr/cap_cpara.sym} 200 2720 0 0 {name=CW_nu model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2620 0 0 {name=MN_oi l=1u w=6.4u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.312p ad=1.216p ps=15.24u pd=14u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=MS_ui l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2620 0 0 {name=MN_tii l=1u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1088p ad=0.1088p ps=1.32u pd=1.32u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2620 0 0 {name=MN_oq0 l=1u w=3.84u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.8256p ad=0.7296p ps=9.64u pd=8.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 3520 0 0 {name=MN_oq4 l=1u w=2.56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.5824p ad=0.4864p ps=6.84u pd=5.6u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 3380 0 0 {name=MS_q4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 3380 0 0 {name=MD_q4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2620 0 0 {name=MN_tiq l=1u w=0.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1088p ad=0.1088p ps=1.32u pd=1.32u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2500 0 0 {name=MS_qd l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 3160 0 0 {name=MP_dmq l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=69.44u pd=69.44u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 3020 0 0 {name=MS_dmq l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 3020 0 0 {name=MK_dmq l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MP_fn0 l=4u w=18u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.96p ad=3.42p ps=26u pd=21.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=MP_fn4 l=4u w=10.8u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.592p ad=2.052p ps=17.28u pd=13.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3320 0 0 {name=MS_fn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3320 0 0 {name=MD_fn4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.29p ad=0.29p ps=2.58u pd=2.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3520 0 0 {name=MN_fn l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cpara.sym} 200 3620 0 0 {name=CW_nfn model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3520 0 0 {name=MN_f0 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3380 0 0 {name=MS_f0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3380 0 0 {name=MD_f0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 3520 0 0 {name=MN_f1 l=1u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.19p ps=3.36u pd=1.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 3380 0 0 {name=MS_f1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 3380 0 0 {name=MD_f1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 3520 0 0 {name=MN_f2 l=1u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.38p ps=5.12u pd=3.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 3380 0 0 {name=MS_f2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3380 0 0 {name=MD_f2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 3520 0 0 {name=MN_f3 l=1u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.91p ad=0.76p ps=8.64u pd=7.04u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 3380 0 0 {name=MS_f3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 3380 0 0 {name=MD_f3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=18.72u pd=18.72u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3950 0 0 {name=MP_fb l=4u w=93.4u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.57p ad=10.57p ps=111.4u pd=111.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4220 0 0 {name=MN_nb l=1u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1825p ad=0.1825p ps=3.16u pd=3.16u}
C {sg13g2_pr/cap_cpara.sym} 200 4320 0 0 {name=CW_nbl model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 4320 2 0 {name=CK_n model=cap_cmim w=1e-6 l=1e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4220 0 0 {name=MN_bfit l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 4220 0 0 {name=MN_bfim l=1u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.365p ad=0.365p ps=4.74u pd=4.74u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 4100 0 0 {name=MS_bfi l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.17p ad=1.17p ps=13.74u pd=13.74u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4220 0 0 {name=MN_bfqt l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.145p ad=0.145p ps=1.58u pd=1.58u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 4220 0 0 {name=MN_bfqm l=1u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.365p ad=0.365p ps=4.74u pd=4.74u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 4100 0 0 {name=MS_bfq l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.17p ad=1.17p ps=13.74u pd=13.74u}
C {sg13g2_pr/npn13G2.sym} 0 5100 0 0 {name=QB3a model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 300 5100 0 0 {name=QB3b model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 600 5100 0 0 {name=QB3c model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 900 5100 0 0 {name=QB3d model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/rppd.sym} 460 5230 0 0 {name=RC w=1e-6 l=12.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4780 0 0 {name=MP_pb l=0.4u w=14.4u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.872p ad=1.872p ps=18.9u pd=18.9u}
C {sg13g2_pr/cap_cpara.sym} 1100 4680 2 0 {name=CW_pb model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 4680 0 0 {name=CK_b model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 4780 0 0 {name=MP_buft l=0.4u w=4.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.765p ad=0.765p ps=7.16u pd=7.16u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 4780 0 0 {name=MP_bufm l=0.4u w=85.5u ng=57 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.675p ad=9.675p ps=103.8u pd=103.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 4890 0 0 {name=MS_buf l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.05p ad=2.05p ps=22.9u pd=22.9u}
C {sg13g2_pr/cap_cpara.sym} 1300 1090 2 0 {name=CW_ib_cb model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2100 1050 2 0 {name=CW_ib_ce model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2180 4990 2 0 {name=CW_ib_buf model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2500 1010 2 0 {name=CW_ib_det model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2900 970 2 0 {name=CW_ib_cmp model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 960 2350 0 0 {name=CW_iu_i model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1720 2400 0 0 {name=CW_iu_q model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1360 3950 0 0 {name=CW_ibf_i model=cparasitic C=15f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2120 4000 0 0 {name=CW_ibf_q model=cparasitic C=15f spiceprefix=X}
N -700 -340 2400 -340 {}
N -700 -310 1960 -310 {}
N -700 -280 1560 -280 {}
N -700 -250 1160 -250 {}
N -700 -220 760 -220 {}
N -700 -190 360 -190 {}
N -700 -160 -40 -160 {}
N -700 1000 -40 1000 {}
N -100 3130 -40 3130 {}
N -100 5040 -40 5040 {}
N -60 1580 -20 1580 {}
N -40 -160 -40 -60 {}
N -40 -60 -40 60 {}
N -40 -60 -20 -60 {}
N -40 60 -20 60 {}
N -40 1000 -40 1060 {}
N -40 1000 20 1000 {}
N -40 1060 -40 1130 {}
N -40 1060 -20 1060 {}
N -40 1130 200 1130 {}
N -40 1840 -40 1900 {}
N -40 1840 20 1840 {}
N -40 1900 -20 1900 {}
N -40 2560 -40 2620 {}
N -40 2560 20 2560 {}
N -40 2620 -40 2690 {}
N -40 2620 -20 2620 {}
N -40 2690 200 2690 {}
N -40 3130 -40 3200 {}
N -40 3130 360 3130 {}
N -40 3200 -20 3200 {}
N -40 3460 -40 3520 {}
N -40 3460 20 3460 {}
N -40 3520 -40 3590 {}
N -40 3520 -20 3520 {}
N -40 3590 120 3590 {}
N -40 4160 -40 4220 {}
N -40 4160 20 4160 {}
N -40 4220 -40 4290 {}
N -40 4220 -20 4220 {}
N -40 4290 200 4290 {}
N -40 5040 -40 5100 {}
N -40 5040 260 5040 {}
N -40 5100 -20 5100 {}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 100 0 {}
N 20 1000 20 1030 {}
N 20 1610 20 1840 {}
N 20 1840 20 1870 {}
N 20 1840 180 1840 {}
N 20 2380 20 2560 {}
N 20 2560 20 2590 {}
N 20 3230 20 3400 {}
N 20 3400 20 3460 {}
N 20 3400 220 3400 {}
N 20 3460 20 3490 {}
N 20 3980 20 4160 {}
N 20 4160 20 4190 {}
N 20 4980 20 5070 {}
N 20 4980 320 4980 {}
N 20 5130 20 5160 {}
N 20 5160 170 5160 {}
N 120 3590 200 3590 {}
N 170 5160 320 5160 {}
N 180 1840 320 1840 {}
N 200 1130 400 1130 {}
N 200 2690 360 2690 {}
N 200 3590 1160 3590 {}
N 200 4290 480 4290 {}
N 220 3400 420 3400 {}
N 260 5040 260 5100 {}
N 260 5040 560 5040 {}
N 260 5100 280 5100 {}
N 320 1840 320 1900 {}
N 320 1840 680 1840 {}
N 320 1900 340 1900 {}
N 320 4980 320 5070 {}
N 320 4980 470 4980 {}
N 320 5130 320 5160 {}
N 320 5160 460 5160 {}
N 360 -190 360 -60 {}
N 360 -60 360 60 {}
N 360 -60 380 -60 {}
N 360 60 380 60 {}
N 360 2620 360 2690 {}
N 360 2620 380 2620 {}
N 360 2690 720 2690 {}
N 360 3130 360 3200 {}
N 360 3200 380 3200 {}
N 380 1780 380 1870 {}
N 380 1780 540 1780 {}
N 380 1930 380 1960 {}
N 380 1960 440 1960 {}
N 400 670 400 740 {}
N 400 670 620 670 {}
N 400 740 400 800 {}
N 400 740 420 740 {}
N 400 800 460 800 {}
N 400 1060 400 1130 {}
N 400 1060 420 1060 {}
N 420 -30 420 0 {}
N 420 0 420 30 {}
N 420 0 500 0 {}
N 420 2320 420 2470 {}
N 420 2320 780 2320 {}
N 420 2530 420 2560 {}
N 420 2560 420 2590 {}
N 420 3230 420 3255 {}
N 420 3255 420 3290 {}
N 420 3255 620 3255 {}
N 420 3350 420 3400 {}
N 440 1960 540 1960 {}
N 460 770 460 800 {}
N 460 800 460 1030 {}
N 460 5160 460 5200 {}
N 460 5160 620 5160 {}
N 470 4980 620 4980 {}
N 480 4290 560 4290 {}
N 540 1780 740 1780 {}
N 540 1960 540 2000 {}
N 540 1960 740 1960 {}
N 560 4290 760 4290 {}
N 560 5040 560 5100 {}
N 560 5040 860 5040 {}
N 560 5100 580 5100 {}
N 620 670 840 670 {}
N 620 3255 820 3255 {}
N 620 4980 620 5070 {}
N 620 4980 920 4980 {}
N 620 5130 620 5160 {}
N 620 5160 920 5160 {}
N 680 1510 680 1580 {}
N 680 1510 860 1510 {}
N 680 1580 680 1640 {}
N 680 1580 700 1580 {}
N 680 1640 740 1640 {}
N 680 1840 680 1900 {}
N 680 1900 700 1900 {}
N 720 2620 720 2690 {}
N 720 2620 740 2620 {}
N 720 2690 1120 2690 {}
N 740 1610 740 1640 {}
N 740 1640 740 1780 {}
N 740 1780 740 1870 {}
N 740 1930 740 1960 {}
N 760 -220 760 -60 {}
N 760 -60 760 60 {}
N 760 -60 780 -60 {}
N 760 60 780 60 {}
N 760 4220 760 4290 {}
N 760 4220 780 4220 {}
N 760 4290 1120 4290 {}
N 780 2320 780 2590 {}
N 780 2320 960 2320 {}
N 820 -30 820 0 {}
N 820 0 820 30 {}
N 820 0 900 0 {}
N 820 3255 820 3290 {}
N 820 3920 820 4190 {}
N 820 3920 1180 3920 {}
N 840 570 840 610 {}
N 840 670 1040 670 {}
N 860 1510 1040 1510 {}
N 860 4710 860 4780 {}
N 860 4710 1100 4710 {}
N 860 4780 860 4840 {}
N 860 4780 880 4780 {}
N 860 4840 920 4840 {}
N 860 5040 860 5100 {}
N 860 5100 880 5100 {}
N 920 4810 920 4840 {}
N 920 4840 920 4980 {}
N 920 4980 920 5070 {}
N 920 5130 920 5160 {}
N 960 2320 4600 2320 {}
N 1040 670 1040 740 {}
N 1040 670 1440 670 {}
N 1040 740 1060 740 {}
N 1040 1510 1040 1580 {}
N 1040 1580 1060 1580 {}
N 1040 1840 1040 1900 {}
N 1040 1840 1100 1840 {}
N 1040 1900 1060 1900 {}
N 1100 770 1100 1120 {}
N 1100 1120 1300 1120 {}
N 1100 1610 1100 1840 {}
N 1100 1840 1100 1870 {}
N 1100 1840 1260 1840 {}
N 1100 3310 1220 3310 {}
N 1100 4710 1300 4710 {}
N 1120 2620 1120 2690 {}
N 1120 2620 1140 2620 {}
N 1120 2690 1480 2690 {}
N 1120 4220 1120 4290 {}
N 1120 4220 1140 4220 {}
N 1120 4290 1520 4290 {}
N 1160 -250 1160 -60 {}
N 1160 -60 1160 60 {}
N 1160 -60 1180 -60 {}
N 1160 60 1180 60 {}
N 1160 3520 1160 3590 {}
N 1160 3520 1180 3520 {}
N 1160 3590 1800 3590 {}
N 1180 2370 1180 2470 {}
N 1180 2370 1540 2370 {}
N 1180 2530 1180 2560 {}
N 1180 2560 1180 2590 {}
N 1180 3920 1180 4070 {}
N 1180 3920 1360 3920 {}
N 1180 4130 1180 4160 {}
N 1180 4160 1180 4190 {}
N 1220 -30 1220 0 {}
N 1220 0 1220 30 {}
N 1220 0 1300 0 {}
N 1220 3310 1220 3350 {}
N 1220 3310 1860 3310 {}
N 1220 3410 1220 3440 {}
N 1220 3440 1220 3490 {}
N 1220 3440 1370 3440 {}
N 1260 1840 1400 1840 {}
N 1300 1120 4600 1120 {}
N 1300 4610 1300 4650 {}
N 1300 4710 1520 4710 {}
N 1360 3920 4600 3920 {}
N 1370 3440 1540 3440 {}
N 1400 1840 1400 1900 {}
N 1400 1840 1760 1840 {}
N 1400 1900 1420 1900 {}
N 1440 670 1440 740 {}
N 1440 670 1840 670 {}
N 1440 740 1460 740 {}
N 1460 1780 1460 1870 {}
N 1460 1780 1620 1780 {}
N 1460 1930 1460 1960 {}
N 1460 1960 1520 1960 {}
N 1480 2620 1480 2690 {}
N 1480 2620 1500 2620 {}
N 1480 2690 1700 2690 {}
N 1500 770 1500 1080 {}
N 1500 1080 1900 1080 {}
N 1520 1960 1620 1960 {}
N 1520 4220 1520 4290 {}
N 1520 4220 1540 4220 {}
N 1520 4290 1880 4290 {}
N 1520 4710 1520 4780 {}
N 1520 4710 1920 4710 {}
N 1520 4780 1540 4780 {}
N 1540 2370 1540 2590 {}
N 1540 2370 1720 2370 {}
N 1540 3270 1540 3350 {}
N 1540 3270 2180 3270 {}
N 1540 3410 1540 3440 {}
N 1560 -280 1560 -60 {}
N 1560 -60 1560 60 {}
N 1560 -60 1580 -60 {}
N 1560 60 1580 60 {}
N 1580 3970 1580 4190 {}
N 1580 3970 1940 3970 {}
N 1580 4810 1580 5020 {}
N 1580 5020 1980 5020 {}
N 1620 -30 1620 0 {}
N 1620 0 1620 30 {}
N 1620 0 1700 0 {}
N 1620 1780 1820 1780 {}
N 1620 1960 1620 2000 {}
N 1620 1960 1820 1960 {}
N 1720 2370 4600 2370 {}
N 1760 1510 1760 1580 {}
N 1760 1510 2000 1510 {}
N 1760 1580 1760 1640 {}
N 1760 1580 1780 1580 {}
N 1760 1640 1820 1640 {}
N 1760 1840 1760 1900 {}
N 1760 1900 1780 1900 {}
N 1800 3520 1800 3590 {}
N 1800 3520 1820 3520 {}
N 1800 3590 2440 3590 {}
N 1820 1610 1820 1640 {}
N 1820 1640 1820 1780 {}
N 1820 1780 1820 1870 {}
N 1820 1930 1820 1960 {}
N 1840 670 1840 740 {}
N 1840 670 2240 670 {}
N 1840 740 1860 740 {}
N 1860 3310 1860 3350 {}
N 1860 3310 2500 3310 {}
N 1860 3410 1860 3440 {}
N 1860 3440 1860 3490 {}
N 1860 3440 2010 3440 {}
N 1880 4220 1880 4290 {}
N 1880 4220 1900 4220 {}
N 1900 770 1900 795 {}
N 1900 795 1900 820 {}
N 1900 880 1900 1080 {}
N 1900 1080 2100 1080 {}
N 1920 4710 1920 4780 {}
N 1920 4780 1940 4780 {}
N 1940 3970 1940 4070 {}
N 1940 3970 2120 3970 {}
N 1940 4130 1940 4160 {}
N 1940 4160 1940 4190 {}
N 1960 -310 1960 -60 {}
N 1960 -60 1960 60 {}
N 1960 -60 1980 -60 {}
N 1960 60 1980 60 {}
N 1980 4810 1980 4835 {}
N 1980 4835 1980 4860 {}
N 1980 4920 1980 5020 {}
N 1980 5020 2180 5020 {}
N 2000 1510 2200 1510 {}
N 2010 3440 2180 3440 {}
N 2020 -30 2020 0 {}
N 2020 0 2020 30 {}
N 2020 0 2100 0 {}
N 2100 1080 4600 1080 {}
N 2120 3970 4600 3970 {}
N 2180 3270 2180 3350 {}
N 2180 3270 2820 3270 {}
N 2180 3410 2180 3440 {}
N 2180 5020 4600 5020 {}
N 2240 670 2240 740 {}
N 2240 670 2640 670 {}
N 2240 740 2260 740 {}
N 2300 770 2300 795 {}
N 2300 795 2300 820 {}
N 2300 880 2300 1040 {}
N 2300 1040 2500 1040 {}
N 2400 -340 2400 -60 {}
N 2400 -60 2400 60 {}
N 2400 -60 2420 -60 {}
N 2400 60 2420 60 {}
N 2440 3520 2440 3590 {}
N 2440 3520 2460 3520 {}
N 2440 3590 3080 3590 {}
N 2460 -30 2460 0 {}
N 2460 0 2460 30 {}
N 2460 0 2860 0 {}
N 2460 90 2460 110 {}
N 2460 110 2460 140 {}
N 2500 1040 4600 1040 {}
N 2500 3310 2500 3350 {}
N 2500 3310 3140 3310 {}
N 2500 3410 2500 3440 {}
N 2500 3440 2500 3490 {}
N 2500 3440 2650 3440 {}
N 2640 670 2640 740 {}
N 2640 740 2660 740 {}
N 2650 3440 2820 3440 {}
N 2700 770 2700 795 {}
N 2700 795 2700 820 {}
N 2700 880 2700 1000 {}
N 2700 1000 2900 1000 {}
N 2800 -130 2800 -60 {}
N 2800 -60 2820 -60 {}
N 2820 3270 2820 3350 {}
N 2820 3270 3460 3270 {}
N 2820 3410 2820 3440 {}
N 2860 -30 2860 0 {}
N 2860 0 2940 0 {}
N 2900 1000 4600 1000 {}
N 3080 3520 3080 3590 {}
N 3080 3520 3100 3520 {}
N 3140 3310 3140 3350 {}
N 3140 3310 3780 3310 {}
N 3140 3410 3140 3440 {}
N 3140 3440 3140 3490 {}
N 3140 3440 3290 3440 {}
N 3290 3440 3460 3440 {}
N 3460 3270 3460 3350 {}
N 3460 3270 3940 3270 {}
N 3460 3410 3460 3440 {}
N 3700 3050 3700 3090 {}
N 3700 3090 3900 3090 {}
N 3700 3520 3740 3520 {}
N 3780 3310 3780 3350 {}
N 3780 3410 3780 3440 {}
N 3780 3440 3780 3490 {}
N 3780 3440 3930 3440 {}
N 3900 3090 4100 3090 {}
N 3930 3440 4100 3440 {}
N 3940 3270 4100 3270 {}
N 4040 3160 4040 3230 {}
N 4040 3160 4060 3160 {}
N 4040 3230 4100 3230 {}
N 4100 3050 4100 3090 {}
N 4100 3090 4100 3130 {}
N 4100 3190 4100 3230 {}
N 4100 3230 4100 3270 {}
N 4100 3270 4100 3350 {}
N 4100 3410 4100 3440 {}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 100 0 0 1 {name=l5 lab=stby_n}
C {lab_pin.sym} 420 -90 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 90 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=bal0_n}
C {lab_pin.sym} 820 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 -60 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 820 90 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 900 0 0 1 {name=l15 lab=bal1_n}
C {lab_pin.sym} 1220 -90 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1220 -60 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 90 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 60 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=bal2_n}
C {lab_pin.sym} 1620 -90 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1620 -60 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1620 90 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 60 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l25 lab=bal3_n}
C {lab_pin.sym} 2020 -90 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2020 -60 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 2020 90 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2020 60 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l30 lab=bal4_n}
C {lab_pin.sym} 2460 -90 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2460 -60 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 2860 -90 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2860 -60 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2460 60 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2460 200 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2460 170 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2940 0 0 1 {name=l38 lab=det_off}
C {lab_wire.sym} 2460 110 0 1 {name=l39 lab=nand_mid}
C {lab_pin.sym} 2800 -130 0 0 {name=l40 lab=stby_n}
C {lab_pin.sym} 2420 170 0 0 {name=l41 lab=stby_n}
C {lab_pin.sym} 20 1090 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 460 1090 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 460 1060 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 460 710 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 460 740 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 200 1190 0 1 {name=l48 lab=vss}
C {lab_wire.sym} 400 670 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 620 610 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 840 570 0 1 {name=l51 lab=stby_n}
C {lab_pin.sym} 1100 710 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1100 740 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1500 710 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1500 740 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1900 710 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1900 740 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2300 710 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 2300 740 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2700 710 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2700 740 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1900 850 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1860 850 0 0 {name=l63 lab=stby}
C {lab_wire.sym} 1900 795 0 1 {name=l64 lab=ce_m}
C {lab_pin.sym} 2300 850 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2260 850 0 0 {name=l66 lab=det_off}
C {lab_wire.sym} 2300 795 0 1 {name=l67 lab=det_m}
C {lab_pin.sym} 2700 850 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2660 850 0 0 {name=l69 lab=det_off}
C {lab_wire.sym} 2700 795 0 1 {name=l70 lab=cmp_m}
C {lab_pin.sym} 1300 1060 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2100 1020 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2500 980 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2900 940 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 20 1550 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1580 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 740 1550 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 740 1580 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 20 1900 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 380 1900 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 740 1900 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 20 1930 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 540 2060 0 1 {name=l83 lab=vss}
C {lab_wire.sym} 180 1840 0 0 {name=l84 lab=na}
C {lab_wire.sym} 540 1780 0 0 {name=l85 lab=pa}
C {lab_wire.sym} 440 1960 0 0 {name=l86 lab=ea}
C {lab_pin.sym} -60 1580 0 0 {name=l87 lab=pg}
C {lab_pin.sym} 1100 1550 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 1100 1580 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1820 1550 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1820 1580 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1100 1900 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1460 1900 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1820 1900 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1100 1930 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1620 2060 0 1 {name=l96 lab=vss}
C {lab_wire.sym} 1260 1840 0 0 {name=l97 lab=nb}
C {lab_wire.sym} 1620 1780 0 0 {name=l98 lab=pt}
C {lab_wire.sym} 1520 1960 0 0 {name=l99 lab=eb}
C {lab_wire.sym} 860 1510 0 0 {name=l100 lab=pa}
C {lab_pin.sym} 2000 1450 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2200 1510 0 1 {name=l102 lab=pt}
C {lab_pin.sym} 20 2320 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 20 2350 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 20 2650 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 20 2620 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 200 2750 0 1 {name=l107 lab=vss}
C {lab_pin.sym} -20 2350 0 0 {name=l108 lab=pt}
C {lab_pin.sym} 420 2650 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 420 2620 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 780 2650 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 780 2620 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1180 2650 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1180 2620 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1540 2650 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1540 2620 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1700 2690 0 1 {name=l117 lab=nu}
C {lab_pin.sym} 420 2500 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 380 2500 0 0 {name=l119 lab=stby_n}
C {lab_wire.sym} 420 2560 0 1 {name=l120 lab=ui_m}
C {lab_pin.sym} 1180 2500 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1140 2500 0 0 {name=l122 lab=stby_n}
C {lab_wire.sym} 1180 2560 0 1 {name=l123 lab=q_dac}
C {lab_pin.sym} 960 2380 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1720 2430 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 20 3170 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 420 3170 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 420 3200 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 420 3320 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 820 3320 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 820 3350 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 20 3550 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 20 3520 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 200 3650 0 1 {name=l135 lab=vss}
C {lab_pin.sym} -100 3130 0 0 {name=l136 lab=pt}
C {lab_wire.sym} 620 3255 0 0 {name=l137 lab=fn4_m}
C {lab_wire.sym} 220 3400 0 0 {name=l138 lab=nfn}
C {lab_pin.sym} 380 3320 0 0 {name=l139 lab=bal4_n}
C {lab_pin.sym} 780 3320 0 0 {name=l140 lab=bal4}
C {lab_pin.sym} 1220 3550 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1220 3520 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1220 3380 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1540 3380 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 1180 3380 0 0 {name=l145 lab=bal0}
C {lab_pin.sym} 1500 3380 0 0 {name=l146 lab=bal0_n}
C {lab_wire.sym} 1370 3440 0 0 {name=l147 lab=f0_m}
C {lab_pin.sym} 1860 3550 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1860 3520 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1860 3380 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2180 3380 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1820 3380 0 0 {name=l152 lab=bal1}
C {lab_pin.sym} 2140 3380 0 0 {name=l153 lab=bal1_n}
C {lab_wire.sym} 2010 3440 0 0 {name=l154 lab=f1_m}
C {lab_pin.sym} 2500 3550 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 2500 3520 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 2500 3380 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2820 3380 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2460 3380 0 0 {name=l159 lab=bal2}
C {lab_pin.sym} 2780 3380 0 0 {name=l160 lab=bal2_n}
C {lab_wire.sym} 2650 3440 0 0 {name=l161 lab=f2_m}
C {lab_pin.sym} 3140 3550 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 3140 3520 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 3140 3380 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 3460 3380 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 3100 3380 0 0 {name=l166 lab=bal3}
C {lab_pin.sym} 3420 3380 0 0 {name=l167 lab=bal3_n}
C {lab_wire.sym} 3290 3440 0 0 {name=l168 lab=f3_m}
C {lab_pin.sym} 3780 3550 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 3780 3520 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 3780 3380 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 4100 3380 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 3740 3380 0 0 {name=l173 lab=bal4}
C {lab_pin.sym} 4060 3380 0 0 {name=l174 lab=bal4_n}
C {lab_pin.sym} 3700 3520 0 0 {name=l175 lab=nu}
C {lab_wire.sym} 3930 3440 0 0 {name=l176 lab=q4_m}
C {lab_wire.sym} 120 3590 0 0 {name=l177 lab=nfn}
C {lab_pin.sym} 1100 3310 0 0 {name=l178 lab=q_dac}
C {lab_wire.sym} 3940 3270 0 0 {name=l179 lab=dump_q}
C {lab_pin.sym} 4100 3160 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 4100 2990 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 4100 3020 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 3700 2990 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 3700 3020 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 4060 3020 0 0 {name=l185 lab=stby}
C {lab_pin.sym} 3660 3020 0 0 {name=l186 lab=vss}
C {lab_wire.sym} 3900 3090 0 0 {name=l187 lab=dmq_s}
C {lab_pin.sym} 20 3920 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 20 3950 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 20 4250 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 20 4220 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 200 4350 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 480 4350 0 1 {name=l193 lab=stby}
C {lab_pin.sym} -20 3950 0 0 {name=l194 lab=pt}
C {lab_pin.sym} 820 4250 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 820 4220 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 1180 4250 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1180 4220 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 1580 4250 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1580 4220 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 1940 4250 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1940 4220 0 1 {name=l202 lab=vss}
C {lab_wire.sym} 560 4290 0 0 {name=l203 lab=nbl}
C {lab_pin.sym} 1180 4100 0 1 {name=l204 lab=vss}
C {lab_pin.sym} 1140 4100 0 0 {name=l205 lab=stby_n}
C {lab_wire.sym} 1180 4160 0 1 {name=l206 lab=bfi_m}
C {lab_pin.sym} 1940 4100 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1900 4100 0 0 {name=l208 lab=stby_n}
C {lab_wire.sym} 1940 4160 0 1 {name=l209 lab=bfq_m}
C {lab_pin.sym} 1360 3980 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 2120 4030 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 20 5100 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 320 5100 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 620 5100 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 920 5100 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 460 5260 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 920 4750 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 920 4780 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} -100 5040 0 0 {name=l219 lab=nb}
C {lab_wire.sym} 470 4980 0 0 {name=l220 lab=pb}
C {lab_wire.sym} 170 5160 0 0 {name=l221 lab=ec}
C {lab_pin.sym} 1100 4650 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1300 4610 0 1 {name=l223 lab=stby_n}
C {lab_pin.sym} 1580 4750 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 1580 4780 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1980 4750 0 1 {name=l226 lab=vdd}
C {lab_pin.sym} 1980 4780 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1980 4890 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 1940 4890 0 0 {name=l229 lab=stby}
C {lab_wire.sym} 1980 4835 0 1 {name=l230 lab=buf_m}
C {lab_pin.sym} 2180 4960 0 1 {name=l231 lab=vss}
