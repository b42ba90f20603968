v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -580 0 0 {name=p2 lab=outp}
C {opin.sym} -400 -560 0 0 {name=p3 lab=outn}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=ib_cb}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=ib_ce}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=stby}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vss}
T {COMMON BASE} 0 -250 0 0 0.4 0.4 {}
T {Each output device is two Nx=2 instances with about 70 mV on its own bypassed emitter resistor, which cuts the area mismatch to about 1.5 %.
The emitter resistors are rppd against the rsil references, so the current rises with temperature and at the slow corner and the gain holds.} 0 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 300 0 0 {name=l1 lab=in}
N 0 300 300 300 {}
N 300 300 800 300 {}
N 800 300 1300 300 {}
C {lab_pin.sym} 1300 300 0 0 {name=l2 lab=in}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=base_cb}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {0.3 mA, 0.15 mA a stripe} 350 40 0 0 0.2 0.2 {}
N 320 -30 320 -80 {}
N 320 30 320 80 {}
N 320 80 320 120 {}
C {sg13g2_pr/rppd.sym} 320 150 0 0 {name=R1a w=4e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {270 ohm rppd, 70 mV} 350 205 0 0 0.2 0.2 {}
N 320 80 470 80 {}
N 470 80 470 120 {}
C {sg13g2_pr/cap_cmim.sym} 470 150 0 0 {name=C1a model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF, 5.7 ohm at 28 GHz} 500 190 0 0 0.2 0.2 {}
N 320 180 320 300 {}
N 470 180 470 240 {}
N 470 240 320 240 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 780 0 0 0 {name=l5 lab=base_cb}
C {lab_pin.sym} 820 0 0 0 {name=l6 lab=vss}
T {second instance} 850 40 0 0 0.2 0.2 {}
N 820 -30 820 -80 {}
N 820 30 820 80 {}
N 820 80 820 120 {}
C {sg13g2_pr/rppd.sym} 820 150 0 0 {name=R1b w=4e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as R1a} 850 190 0 0 0.2 0.2 {}
N 820 80 970 80 {}
N 970 80 970 120 {}
C {sg13g2_pr/cap_cmim.sym} 970 150 0 0 {name=C1b model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {same as C1a} 1000 190 0 0 0.2 0.2 {}
N 820 180 820 300 {}
N 970 180 970 240 {}
N 970 240 820 240 {}
N 320 -80 820 -80 {}
N 820 -80 1100 -80 {}
C {lab_pin.sym} 1100 -80 0 0 {name=l7 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l8 lab=base_cb}
C {lab_pin.sym} 1500 30 0 0 {name=l9 lab=vss}
T {0.94 pF, base at RF ground} 1460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=R2 w=0.5e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l10 lab=ib_cb}
C {lab_pin.sym} 1900 30 0 0 {name=l11 lab=base_cb}
T {1.7k, base feed} 1860 50 0 0 0.2 0.2 {}
T {COMMON-BASE REFERENCE} 0 500 0 0 0.4 0.4 {}
T {Two Nx=1 references share 25 uA. 145 mV on each emitter resistor covers the density step and the drop on R1a and R1b.} 0 540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 700 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 670 0 0 {name=l12 lab=ib_cb}
C {lab_pin.sym} 80 700 0 0 {name=l13 lab=ref_cb}
C {lab_pin.sym} 120 700 0 0 {name=l14 lab=vss}
T {12.5 uA} 150 740 0 0 0.2 0.2 {}
N 120 730 120 760 {}
C {sg13g2_pr/rsil.sym} 120 790 0 0 {name=R3a w=0.5e-6 l=880e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 820 0 0 {name=l15 lab=vss}
T {12k rsil, tracks VT} 150 830 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 700 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 670 0 0 {name=l16 lab=ib_cb}
C {lab_pin.sym} 580 700 0 0 {name=l17 lab=ref_cb}
C {lab_pin.sym} 620 700 0 0 {name=l18 lab=vss}
T {same as Q2a} 650 740 0 0 0.2 0.2 {}
N 620 730 620 760 {}
C {sg13g2_pr/rsil.sym} 620 790 0 0 {name=R3b w=0.5e-6 l=880e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 820 0 0 {name=l19 lab=vss}
T {same as R3a} 650 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 700 0 0 {name=R4 w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 670 0 0 {name=l20 lab=ib_cb}
C {lab_pin.sym} 1100 730 0 0 {name=l21 lab=ref_cb}
T {40k, 24 times R2 so beta cancels} 1060 750 0 0 0.2 0.2 {}
T {COMMON EMITTER} 0 1000 0 0 0.4 0.4 {}
T {The base network stays biased through standby and the half is cut at its emitters, so no base capacitor recharges at wake.} 0 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1200 0 0 {name=l22 lab=in}
N 0 1200 100 1200 {}
N 100 1200 100 1230 {}
C {sg13g2_pr/cap_cmim.sym} 100 1260 0 0 {name=C3 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {0.34 pF, 0.9 of the input reaches the base} 130 1300 0 0 0.2 0.2 {}
N 100 1290 100 1320 {}
N 100 1320 280 1320 {}
C {lab_pin.sym} 100 1320 0 0 {name=l23 lab=base_ce}
C {sg13g2_pr/npn13G2.sym} 300 1320 0 0 {name=Q3a model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 1320 0 0 {name=l24 lab=vss}
T {same as Q1a} 350 1360 0 0 0.2 0.2 {}
N 320 1290 320 1240 {}
N 320 1350 320 1400 {}
N 320 1400 320 1440 {}
C {sg13g2_pr/rppd.sym} 320 1470 0 0 {name=R5a w=4e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as R1a} 350 1510 0 0 0.2 0.2 {}
N 320 1400 470 1400 {}
N 470 1400 470 1440 {}
C {sg13g2_pr/cap_cmim.sym} 470 1470 0 0 {name=C4a model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 470 1500 0 0 {name=l25 lab=vss}
T {same as C1a} 500 1510 0 0 0.2 0.2 {}
N 320 1500 320 1560 {}
C {sg13g2_pr/npn13G2.sym} 800 1320 0 0 {name=Q3b model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 780 1320 0 0 {name=l26 lab=base_ce}
C {lab_pin.sym} 820 1320 0 0 {name=l27 lab=vss}
T {second instance} 850 1360 0 0 0.2 0.2 {}
N 820 1290 820 1240 {}
N 820 1350 820 1400 {}
N 820 1400 820 1440 {}
C {sg13g2_pr/rppd.sym} 820 1470 0 0 {name=R5b w=4e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as R1a} 850 1510 0 0 0.2 0.2 {}
N 820 1400 970 1400 {}
N 970 1400 970 1440 {}
C {sg13g2_pr/cap_cmim.sym} 970 1470 0 0 {name=C4b model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 970 1500 0 0 {name=l28 lab=vss}
T {same as C1a} 1000 1510 0 0 0.2 0.2 {}
N 820 1500 820 1560 {}
N 320 1240 820 1240 {}
N 820 1240 1100 1240 {}
C {lab_pin.sym} 1100 1240 0 0 {name=l29 lab=outn}
N 320 1560 820 1560 {}
N 820 1560 1200 1560 {}
C {lab_pin.sym} 1200 1560 0 0 {name=l30 lab=tail}
N 1200 1560 1200 1590 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1620 0 0 {name=M1 l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.88p ad=10.88p ps=66.72u pd=66.72u}
C {lab_pin.sym} 1160 1620 0 0 {name=l31 lab=stby_n}
C {lab_pin.sym} 1200 1650 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1200 1620 0 0 {name=l33 lab=vss}
T {emitter switch, 20 ohm on} 1230 1660 0 0 0.2 0.2 {}
N 1200 1560 1600 1560 {}
N 1600 1560 1600 1590 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1620 0 0 {name=M2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1560 1620 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1600 1650 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1600 1620 0 0 {name=l36 lab=vss}
T {keep-alive, about 1 uA in standby} 1630 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1320 0 0 {name=R6 w=0.5e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1290 0 0 {name=l37 lab=ib_ce}
C {lab_pin.sym} 2000 1350 0 0 {name=l38 lab=base_ce}
T {600 ohm feed, 2.5 ns with C3} 1960 1370 0 0 0.2 0.2 {}
T {COMMON-EMITTER REFERENCE} 0 1800 0 0 0.4 0.4 {}
T {In standby ib_ce falls to 5 %, and R9 then takes the drop that the density step and R7a and R7b give at full current.} 0 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 2000 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 1970 0 0 {name=l39 lab=ib_ce}
C {lab_pin.sym} 80 2000 0 0 {name=l40 lab=ref_ce}
C {lab_pin.sym} 120 2000 0 0 {name=l41 lab=vss}
T {same as Q2a} 150 2040 0 0 0.2 0.2 {}
N 120 2030 120 2060 {}
C {sg13g2_pr/rsil.sym} 120 2090 0 0 {name=R7a w=0.5e-6 l=914e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {same as R3a} 150 2130 0 0 0.2 0.2 {}
N 120 2120 120 2160 {}
C {sg13g2_pr/npn13G2.sym} 600 2000 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1970 0 0 {name=l42 lab=ib_ce}
C {lab_pin.sym} 580 2000 0 0 {name=l43 lab=ref_ce}
C {lab_pin.sym} 620 2000 0 0 {name=l44 lab=vss}
T {same as Q2a} 650 2040 0 0 0.2 0.2 {}
N 620 2030 620 2060 {}
C {sg13g2_pr/rsil.sym} 620 2090 0 0 {name=R7b w=0.5e-6 l=914e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {same as R3a} 650 2130 0 0 0.2 0.2 {}
N 620 2120 620 2160 {}
N 120 2160 620 2160 {}
N 620 2160 1000 2160 {}
C {lab_pin.sym} 1000 2160 0 0 {name=l45 lab=hold}
C {sg13g2_pr/rppd.sym} 1100 2000 0 0 {name=R8 w=0.5e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1970 0 0 {name=l46 lab=ib_ce}
C {lab_pin.sym} 1100 2030 0 0 {name=l47 lab=ref_ce}
T {14k, 24 times R6 so beta cancels} 1060 2050 0 0 0.2 0.2 {}
N 1000 2160 1000 2190 {}
C {sg13g2_pr/rsil.sym} 1000 2220 0 0 {name=R9 w=0.5e-6 l=420e-6 model=rsil body=vss spiceprefix=X b=31 m=1}
C {lab_pin.sym} 1000 2250 0 0 {name=l48 lab=vss}
T {184k rsil, 32 strips, follows VT like R7a, R7b} 1030 2260 0 0 0.2 0.2 {}
N 1000 2160 1400 2160 {}
N 1400 2160 1400 2190 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 2220 0 0 {name=M3 l=0.13u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4522p ad=0.4522p ps=3.34u pd=3.34u}
C {lab_pin.sym} 1360 2220 0 0 {name=l49 lab=stby_n}
C {lab_pin.sym} 1400 2250 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1400 2220 0 0 {name=l51 lab=vss}
T {shorts R9 when active, 1/24 of M1} 1430 2260 0 0 0.2 0.2 {}
T {SWITCH DRIVER} 2000 1800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2000 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 2030 0 0 {name=l52 lab=stby_n}
C {lab_pin.sym} 2080 2000 0 0 {name=l53 lab=stby}
C {lab_pin.sym} 2120 1970 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 2120 2000 0 0 {name=l55 lab=vdd}
T {small inverter} 2060 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2000 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2520 1970 0 0 {name=l56 lab=stby_n}
C {lab_pin.sym} 2480 2000 0 0 {name=l57 lab=stby}
C {lab_pin.sym} 2520 2030 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2520 2000 0 0 {name=l59 lab=vss}
T {small inverter} 2460 2050 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 2450 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 100 2600 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 2570 0 0 {name=l60 lab=in}
C {lab_pin.sym} 100 2630 0 0 {name=l61 lab=vss}
T {pad to emitter} 60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 2600 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 2570 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 500 2630 0 0 {name=l63 lab=vss}
T {route to the VGAs} 460 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2600 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 2570 0 0 {name=l64 lab=outn}
C {lab_pin.sym} 900 2630 0 0 {name=l65 lab=vss}
T {route to the VGAs} 860 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 2600 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 2570 0 0 {name=l66 lab=base_ce}
C {lab_pin.sym} 1300 2630 0 0 {name=l67 lab=vss}
T {short local node} 1260 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 2600 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 0 {name=l68 lab=ib_cb}
C {lab_pin.sym} 1700 2630 0 0 {name=l69 lab=vss}
T {line from the bias cell} 1660 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2600 0 0 {name=C10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 0 {name=l70 lab=ib_ce}
C {lab_pin.sym} 2100 2630 0 0 {name=l71 lab=vss}
T {line from the bias cell} 2060 2650 0 0 0.2 0.2 {}
