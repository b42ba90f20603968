v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -580 0 0 {name=p2 lab=out}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=stby}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vss}
T {OUTPUT STAGE} 0 -200 0 0 0.4 0.4 {}
T {The base network stays biased in standby and the stage is cut at its emitters, so a wake only moves the reference by its trickle step.} 0 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=in}
N 0 0 100 0 {}
N 100 0 400 0 {}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=R3 w=8e-6 l=2.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 90 0 0 {name=l2 lab=vss}
N 100 0 100 30 {}
T {80 ohm, with the base the input is 52 ohm} 130 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=C1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
N 400 0 400 30 {}
T {1.2 pF, takes the place of the hybrid's output block} 430 100 0 0 0.2 0.2 {}
N 400 90 400 120 {}
N 400 120 700 120 {}
N 700 120 1000 120 {}
C {sg13g2_pr/rppd.sym} 700 60 0 0 {name=R5 w=1e-6 l=0.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 30 0 0 {name=l3 lab=ib}
N 700 90 700 120 {}
T {200 ohm feed, C1 recharges in 1.3 ns} 730 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 180 0 0 {name=R7 w=8e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1000 120 1000 150 {}
T {25 ohm, keeps mu above 1 up to 100 GHz} 1030 220 0 0 0.2 0.2 {}
N 1000 210 1000 260 {}
N 1000 260 1280 260 {}
C {lab_pin.sym} 1000 260 0 0 {name=l4 lab=base}
C {sg13g2_pr/npn13G2.sym} 1300 260 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1320 260 0 0 {name=l5 lab=vss}
T {2.3 mA, 0.6 mA a stripe} 1350 300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 260 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1780 260 0 0 {name=l6 lab=base}
C {lab_pin.sym} 1820 260 0 0 {name=l7 lab=vss}
T {second half of the stage} 1850 300 0 0 0.2 0.2 {}
N 1320 230 1320 170 {}
N 1320 170 1820 170 {}
N 1820 170 2100 170 {}
N 1820 230 1820 170 {}
C {lab_pin.sym} 2100 170 0 0 {name=l8 lab=out}
N 1320 290 1320 320 {}
C {sg13g2_pr/rsil.sym} 1320 350 0 0 {name=R1 w=4e-6 l=1.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {2.2 ohm, with the switch the degeneration of before} 1350 390 0 0 0.2 0.2 {}
N 1820 290 1820 320 {}
C {sg13g2_pr/rsil.sym} 1820 350 0 0 {name=R2 w=4e-6 l=1.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {same as R1} 1850 390 0 0 0.2 0.2 {}
N 1820 380 1820 420 {}
N 1320 380 1320 420 {}
N 1320 420 1580 420 {}
N 1580 420 1820 420 {}
N 1820 420 2220 420 {}
C {lab_pin.sym} 1580 420 0 0 {name=l9 lab=tail}
N 1580 420 1580 450 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 480 0 0 {name=M1 l=0.13u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=108.8p ad=108.8p ps=661.76u pd=661.76u}
C {lab_pin.sym} 1540 480 0 0 {name=l10 lab=stby_n}
C {lab_pin.sym} 1580 510 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1580 480 0 0 {name=l12 lab=vss}
T {emitter switch, 2 ohm on} 1610 520 0 0 0.2 0.2 {}
N 2220 420 2220 450 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 480 0 0 {name=M2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2180 480 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 2220 510 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 2220 480 0 0 {name=l15 lab=vss}
T {keep-alive, about 1 uA in standby} 2250 520 0 0 0.2 0.2 {}
T {REFERENCE} 0 700 0 0 0.4 0.4 {}
T {R6 is 40 times R5 and R7, so base current does not move the bias.} 0 740 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 900 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 870 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 80 900 0 0 {name=l17 lab=ref}
C {lab_pin.sym} 120 900 0 0 {name=l18 lab=vss}
T {100 uA at 27 C, follows T} 150 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 900 0 0 {name=R6 w=0.5e-6 l=17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 600 930 0 0 {name=l20 lab=ref}
T {8.5k, 40 times R5 and R7} 630 940 0 0 0.2 0.2 {}
N 120 930 120 960 {}
C {sg13g2_pr/rsil.sym} 120 990 0 0 {name=R4 w=0.5e-6 l=57e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {800 ohm, density step plus the R1 and switch drop} 150 1030 0 0 0.2 0.2 {}
N 120 1020 120 1050 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1080 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 80 1080 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 120 1110 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 120 1080 0 0 {name=l23 lab=vss}
T {always on, 1/40 of M1, tracks its drop} 150 1120 0 0 0.2 0.2 {}
T {SWITCH DRIVER} 1200 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 900 0 0 {name=M4 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08p ad=4.08p ps=28.08u pd=28.08u}
C {lab_pin.sym} 1320 930 0 0 {name=l24 lab=stby_n}
C {lab_pin.sym} 1280 900 0 0 {name=l25 lab=stby}
C {lab_pin.sym} 1320 870 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1320 900 0 0 {name=l27 lab=vdd}
T {drives 0.5 pF of M1 gate in 0.2 ns} 1350 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=9.36u pd=9.36u}
C {lab_pin.sym} 1820 870 0 0 {name=l28 lab=stby_n}
C {lab_pin.sym} 1780 900 0 0 {name=l29 lab=stby}
C {lab_pin.sym} 1820 930 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1820 900 0 0 {name=l31 lab=vss}
T {turn-off edge, a third of M4} 1850 940 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 1300 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 1450 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 1420 0 0 {name=l32 lab=in}
C {lab_pin.sym} 100 1480 0 0 {name=l33 lab=vss}
T {route from the hybrid} 60 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1450 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 1420 0 0 {name=l34 lab=out}
C {lab_pin.sym} 600 1480 0 0 {name=l35 lab=vss}
T {route to coil and pad} 560 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1450 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 1420 0 0 {name=l36 lab=ib}
C {lab_pin.sym} 1100 1480 0 0 {name=l37 lab=vss}
T {line from the bias cell} 1060 1500 0 0 0.2 0.2 {}
