v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -700 0 0 {name=p1 lab=inp}
C {iopin.sym} -900 -675 0 0 {name=p2 lab=inn}
C {iopin.sym} -900 -650 0 0 {name=p3 lab=out}
C {iopin.sym} -900 -625 0 0 {name=p4 lab=idac}
C {iopin.sym} -900 -600 0 0 {name=p5 lab=sign}
C {iopin.sym} -900 -575 0 0 {name=p6 lab=en}
C {iopin.sym} -900 -550 0 0 {name=p7 lab=ibf}
C {iopin.sym} -900 -525 0 0 {name=p8 lab=stby}
C {iopin.sym} -900 -500 0 0 {name=p9 lab=vdd}
C {iopin.sym} -900 -475 0 0 {name=p10 lab=vss}
T {vga} -900 -860 0 0 0.6 0.6 {}
T {Pair A drives out from inp, pair B from inn. The unselected pair is cut at its emitters.} -900 -790 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -220 -110 0 0 {name=CCAp model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N -220 -140 -220 -180 {}
C {lab_pin.sym} -220 -180 0 0 {name=l1 lab=inp}
N -220 -80 -220 -40 {}
C {sg13g2_pr/rppd.sym} -360 -110 0 0 {name=RBAp w=3e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -360 -140 -360 -180 {}
C {lab_pin.sym} -360 -180 0 0 {name=l2 lab=line}
N -360 -80 -360 -40 {}
N -360 -40 1280 -40 {}
C {lab_pin.sym} 1280 -40 0 1 {name=l3 lab=bap}
T {600 fF, 10 ohm at 28 GHz} -300 -260 0 0 0.2 0.2 {}
T {400 ohm base feed} -440 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QAp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
N -20 0 -20 -40 {}
N 20 -30 20 -200 {}
C {sg13g2_pr/rsil.sym} 20 130 0 0 {name=REAp1 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 20 30 20 100 {}
C {lab_pin.sym} 20 100 0 1 {name=l5 lab=eap}
C {sg13g2_pr/cap_cmim.sym} 120 230 0 0 {name=CBAp1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 20 100 120 100 {}
N 120 100 120 200 {}
C {lab_pin.sym} 120 260 0 1 {name=l6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QAp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 0 0 1 {name=l7 lab=vss}
N 240 0 240 -40 {}
N 280 -30 280 -200 {}
C {sg13g2_pr/rsil.sym} 280 130 0 0 {name=REAp2 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 280 30 280 100 {}
C {lab_pin.sym} 280 100 0 1 {name=l8 lab=eap2}
C {sg13g2_pr/cap_cmim.sym} 380 230 0 0 {name=CBAp2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 280 100 380 100 {}
N 380 100 380 200 {}
C {lab_pin.sym} 380 260 0 1 {name=l9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=QAp3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 0 0 1 {name=l10 lab=vss}
N 500 0 500 -40 {}
N 540 -30 540 -200 {}
C {sg13g2_pr/rsil.sym} 540 130 0 0 {name=REAp3 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 540 30 540 100 {}
C {lab_pin.sym} 540 100 0 1 {name=l11 lab=eap3}
C {sg13g2_pr/cap_cmim.sym} 640 230 0 0 {name=CBAp3 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 540 100 640 100 {}
N 640 100 640 200 {}
C {lab_pin.sym} 640 260 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=QAp4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 0 0 1 {name=l13 lab=vss}
N 760 0 760 -40 {}
N 800 -30 800 -200 {}
C {sg13g2_pr/rsil.sym} 800 130 0 0 {name=REAp4 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 800 30 800 100 {}
C {lab_pin.sym} 800 100 0 1 {name=l14 lab=eap4}
C {sg13g2_pr/cap_cmim.sym} 900 230 0 0 {name=CBAp4 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 800 100 900 100 {}
N 900 100 900 200 {}
C {lab_pin.sym} 900 260 0 1 {name=l15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=QAp5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 0 0 1 {name=l16 lab=vss}
N 1020 0 1020 -40 {}
N 1060 -30 1060 -200 {}
C {sg13g2_pr/rsil.sym} 1060 130 0 0 {name=REAp5 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 1060 30 1060 100 {}
C {lab_pin.sym} 1060 100 0 1 {name=l17 lab=eap5}
C {sg13g2_pr/cap_cmim.sym} 1160 230 0 0 {name=CBAp5 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 1060 100 1160 100 {}
N 1160 100 1160 200 {}
C {lab_pin.sym} 1160 260 0 1 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=QAp6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 0 0 1 {name=l19 lab=vss}
N 1280 0 1280 -40 {}
N 1320 -30 1320 -200 {}
C {sg13g2_pr/rsil.sym} 1320 130 0 0 {name=REAp6 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 1320 30 1320 100 {}
C {lab_pin.sym} 1320 100 0 1 {name=l20 lab=eap6}
C {sg13g2_pr/cap_cmim.sym} 1420 230 0 0 {name=CBAp6 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 1320 100 1420 100 {}
N 1420 100 1420 200 {}
C {lab_pin.sym} 1420 260 0 1 {name=l21 lab=vss}
N 20 -200 1320 -200 {}
C {lab_pin.sym} 1320 -200 0 1 {name=l22 lab=out}
N 20 160 1560 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 240 0 0 {name=MSAp model=sg13_lv_nmos spiceprefix=X w=400e-6 l=0.13e-6 ng=40 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-10 ad=1.36e-10 ps=0.0008272 pd=0.0008272}
C {lab_pin.sym} 1520 240 0 0 {name=l23 lab=ga}
C {lab_pin.sym} 1560 270 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1560 240 0 1 {name=l25 lab=vss}
N 1560 160 1560 210 {}
C {lab_pin.sym} 1560 160 0 1 {name=l26 lab=sap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 240 0 0 {name=MKAp model=sg13_lv_nmos spiceprefix=X w=0.15e-6 l=8e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {lab_pin.sym} 1760 210 0 0 {name=l27 lab=sap}
C {lab_pin.sym} 1720 240 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1760 270 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1760 240 0 1 {name=l30 lab=vss}
T {six npn13G2 Nx=1, each on its own 77 ohm rsil, 340 fF from each emitter to VSS} -20 330 0 0 0.25 0.25 {}
T {one area draw per device, so six draws average the sign-pair gain} -20 360 0 0 0.2 0.2 {}
T {0.3 mA per device at code 15, DC drop 23 mV} -20 385 0 0 0.2 0.2 {}
T {capacitors to VSS keep the emitter switch out of the RF path} -20 410 0 0 0.2 0.2 {}
T {emitter switch, 400 um} 1480 330 0 0 0.2 0.2 {}
T {keep-alive, about 1 uA} 1680 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2380 -110 0 0 {name=CCAn model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 2380 -140 2380 -180 {}
C {lab_pin.sym} 2380 -180 0 0 {name=l31 lab=inn}
N 2380 -80 2380 -40 {}
C {sg13g2_pr/rppd.sym} 2240 -110 0 0 {name=RBAn w=3e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2240 -140 2240 -180 {}
C {lab_pin.sym} 2240 -180 0 0 {name=l32 lab=line}
N 2240 -80 2240 -40 {}
N 2240 -40 3880 -40 {}
C {lab_pin.sym} 3880 -40 0 1 {name=l33 lab=ban}
T {600 fF, 10 ohm at 28 GHz} 2300 -260 0 0 0.2 0.2 {}
T {400 ohm base feed} 2160 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 0 0 0 {name=QAn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 0 0 1 {name=l34 lab=vss}
N 2580 0 2580 -40 {}
N 2620 -30 2620 -200 {}
C {sg13g2_pr/rsil.sym} 2620 130 0 0 {name=REAn1 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 2620 30 2620 100 {}
C {lab_pin.sym} 2620 100 0 1 {name=l35 lab=ean}
C {sg13g2_pr/cap_cmim.sym} 2720 230 0 0 {name=CBAn1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 2620 100 2720 100 {}
N 2720 100 2720 200 {}
C {lab_pin.sym} 2720 260 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2860 0 0 0 {name=QAn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2880 0 0 1 {name=l37 lab=vss}
N 2840 0 2840 -40 {}
N 2880 -30 2880 -200 {}
C {sg13g2_pr/rsil.sym} 2880 130 0 0 {name=REAn2 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 2880 30 2880 100 {}
C {lab_pin.sym} 2880 100 0 1 {name=l38 lab=ean2}
C {sg13g2_pr/cap_cmim.sym} 2980 230 0 0 {name=CBAn2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 2880 100 2980 100 {}
N 2980 100 2980 200 {}
C {lab_pin.sym} 2980 260 0 1 {name=l39 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3120 0 0 0 {name=QAn3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3140 0 0 1 {name=l40 lab=vss}
N 3100 0 3100 -40 {}
N 3140 -30 3140 -200 {}
C {sg13g2_pr/rsil.sym} 3140 130 0 0 {name=REAn3 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 3140 30 3140 100 {}
C {lab_pin.sym} 3140 100 0 1 {name=l41 lab=ean3}
C {sg13g2_pr/cap_cmim.sym} 3240 230 0 0 {name=CBAn3 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 3140 100 3240 100 {}
N 3240 100 3240 200 {}
C {lab_pin.sym} 3240 260 0 1 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3380 0 0 0 {name=QAn4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3400 0 0 1 {name=l43 lab=vss}
N 3360 0 3360 -40 {}
N 3400 -30 3400 -200 {}
C {sg13g2_pr/rsil.sym} 3400 130 0 0 {name=REAn4 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 3400 30 3400 100 {}
C {lab_pin.sym} 3400 100 0 1 {name=l44 lab=ean4}
C {sg13g2_pr/cap_cmim.sym} 3500 230 0 0 {name=CBAn4 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 3400 100 3500 100 {}
N 3500 100 3500 200 {}
C {lab_pin.sym} 3500 260 0 1 {name=l45 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3640 0 0 0 {name=QAn5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3660 0 0 1 {name=l46 lab=vss}
N 3620 0 3620 -40 {}
N 3660 -30 3660 -200 {}
C {sg13g2_pr/rsil.sym} 3660 130 0 0 {name=REAn5 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 3660 30 3660 100 {}
C {lab_pin.sym} 3660 100 0 1 {name=l47 lab=ean5}
C {sg13g2_pr/cap_cmim.sym} 3760 230 0 0 {name=CBAn5 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 3660 100 3760 100 {}
N 3760 100 3760 200 {}
C {lab_pin.sym} 3760 260 0 1 {name=l48 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3900 0 0 0 {name=QAn6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 0 0 1 {name=l49 lab=vss}
N 3880 0 3880 -40 {}
N 3920 -30 3920 -200 {}
C {sg13g2_pr/rsil.sym} 3920 130 0 0 {name=REAn6 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 3920 30 3920 100 {}
C {lab_pin.sym} 3920 100 0 1 {name=l50 lab=ean6}
C {sg13g2_pr/cap_cmim.sym} 4020 230 0 0 {name=CBAn6 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 3920 100 4020 100 {}
N 4020 100 4020 200 {}
C {lab_pin.sym} 4020 260 0 1 {name=l51 lab=vss}
N 2620 -200 3920 -200 {}
C {lab_pin.sym} 3920 -200 0 1 {name=l52 lab=vdd}
N 2620 160 4160 160 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 240 0 0 {name=MSAn model=sg13_lv_nmos spiceprefix=X w=400e-6 l=0.13e-6 ng=40 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-10 ad=1.36e-10 ps=0.0008272 pd=0.0008272}
C {lab_pin.sym} 4120 240 0 0 {name=l53 lab=ga}
C {lab_pin.sym} 4160 270 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 4160 240 0 1 {name=l55 lab=vss}
N 4160 160 4160 210 {}
C {lab_pin.sym} 4160 160 0 1 {name=l56 lab=san}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 240 0 0 {name=MKAn model=sg13_lv_nmos spiceprefix=X w=0.15e-6 l=8e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {lab_pin.sym} 4360 210 0 0 {name=l57 lab=san}
C {lab_pin.sym} 4320 240 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 4360 270 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 4360 240 0 1 {name=l60 lab=vss}
T {six npn13G2 Nx=1, each on its own 77 ohm rsil, 340 fF from each emitter to VSS} 2580 330 0 0 0.25 0.25 {}
T {one area draw per device, so six draws average the sign-pair gain} 2580 360 0 0 0.2 0.2 {}
T {0.3 mA per device at code 15, DC drop 23 mV} 2580 385 0 0 0.2 0.2 {}
T {capacitors to VSS keep the emitter switch out of the RF path} 2580 410 0 0 0.2 0.2 {}
T {emitter switch, 400 um} 4080 330 0 0 0.2 0.2 {}
T {keep-alive, about 1 uA} 4280 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -220 790 0 0 {name=CCBp model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N -220 760 -220 720 {}
C {lab_pin.sym} -220 720 0 0 {name=l61 lab=inp}
N -220 820 -220 860 {}
C {sg13g2_pr/rppd.sym} -360 790 0 0 {name=RBBp w=3e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N -360 760 -360 720 {}
C {lab_pin.sym} -360 720 0 0 {name=l62 lab=line}
N -360 820 -360 860 {}
N -360 860 1280 860 {}
C {lab_pin.sym} 1280 860 0 1 {name=l63 lab=bbp}
T {600 fF, 10 ohm at 28 GHz} -300 640 0 0 0.2 0.2 {}
T {400 ohm base feed} -440 670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=QBp1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=vss}
N -20 900 -20 860 {}
N 20 870 20 700 {}
C {sg13g2_pr/rsil.sym} 20 1030 0 0 {name=REBp1 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 20 930 20 1000 {}
C {lab_pin.sym} 20 1000 0 1 {name=l65 lab=ebp}
C {sg13g2_pr/cap_cmim.sym} 120 1130 0 0 {name=CBBp1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 20 1000 120 1000 {}
N 120 1000 120 1100 {}
C {lab_pin.sym} 120 1160 0 1 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 260 900 0 0 {name=QBp2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 900 0 1 {name=l67 lab=vss}
N 240 900 240 860 {}
N 280 870 280 700 {}
C {sg13g2_pr/rsil.sym} 280 1030 0 0 {name=REBp2 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 280 930 280 1000 {}
C {lab_pin.sym} 280 1000 0 1 {name=l68 lab=ebp2}
C {sg13g2_pr/cap_cmim.sym} 380 1130 0 0 {name=CBBp2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 280 1000 380 1000 {}
N 380 1000 380 1100 {}
C {lab_pin.sym} 380 1160 0 1 {name=l69 lab=vss}
C {sg13g2_pr/npn13G2.sym} 520 900 0 0 {name=QBp3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 900 0 1 {name=l70 lab=vss}
N 500 900 500 860 {}
N 540 870 540 700 {}
C {sg13g2_pr/rsil.sym} 540 1030 0 0 {name=REBp3 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 540 930 540 1000 {}
C {lab_pin.sym} 540 1000 0 1 {name=l71 lab=ebp3}
C {sg13g2_pr/cap_cmim.sym} 640 1130 0 0 {name=CBBp3 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 540 1000 640 1000 {}
N 640 1000 640 1100 {}
C {lab_pin.sym} 640 1160 0 1 {name=l72 lab=vss}
C {sg13g2_pr/npn13G2.sym} 780 900 0 0 {name=QBp4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 900 0 1 {name=l73 lab=vss}
N 760 900 760 860 {}
N 800 870 800 700 {}
C {sg13g2_pr/rsil.sym} 800 1030 0 0 {name=REBp4 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 800 930 800 1000 {}
C {lab_pin.sym} 800 1000 0 1 {name=l74 lab=ebp4}
C {sg13g2_pr/cap_cmim.sym} 900 1130 0 0 {name=CBBp4 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 800 1000 900 1000 {}
N 900 1000 900 1100 {}
C {lab_pin.sym} 900 1160 0 1 {name=l75 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1040 900 0 0 {name=QBp5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 900 0 1 {name=l76 lab=vss}
N 1020 900 1020 860 {}
N 1060 870 1060 700 {}
C {sg13g2_pr/rsil.sym} 1060 1030 0 0 {name=REBp5 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 1060 930 1060 1000 {}
C {lab_pin.sym} 1060 1000 0 1 {name=l77 lab=ebp5}
C {sg13g2_pr/cap_cmim.sym} 1160 1130 0 0 {name=CBBp5 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 1060 1000 1160 1000 {}
N 1160 1000 1160 1100 {}
C {lab_pin.sym} 1160 1160 0 1 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 900 0 0 {name=QBp6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 900 0 1 {name=l79 lab=vss}
N 1280 900 1280 860 {}
N 1320 870 1320 700 {}
C {sg13g2_pr/rsil.sym} 1320 1030 0 0 {name=REBp6 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 1320 930 1320 1000 {}
C {lab_pin.sym} 1320 1000 0 1 {name=l80 lab=ebp6}
C {sg13g2_pr/cap_cmim.sym} 1420 1130 0 0 {name=CBBp6 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 1320 1000 1420 1000 {}
N 1420 1000 1420 1100 {}
C {lab_pin.sym} 1420 1160 0 1 {name=l81 lab=vss}
N 20 700 1320 700 {}
C {lab_pin.sym} 1320 700 0 1 {name=l82 lab=vdd}
N 20 1060 1560 1060 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1140 0 0 {name=MSBp model=sg13_lv_nmos spiceprefix=X w=400e-6 l=0.13e-6 ng=40 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-10 ad=1.36e-10 ps=0.0008272 pd=0.0008272}
C {lab_pin.sym} 1520 1140 0 0 {name=l83 lab=gb}
C {lab_pin.sym} 1560 1170 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1560 1140 0 1 {name=l85 lab=vss}
N 1560 1060 1560 1110 {}
C {lab_pin.sym} 1560 1060 0 1 {name=l86 lab=sbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1140 0 0 {name=MKBp model=sg13_lv_nmos spiceprefix=X w=0.15e-6 l=8e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {lab_pin.sym} 1760 1110 0 0 {name=l87 lab=sbp}
C {lab_pin.sym} 1720 1140 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1760 1170 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1760 1140 0 1 {name=l90 lab=vss}
T {six npn13G2 Nx=1, each on its own 77 ohm rsil, 340 fF from each emitter to VSS} -20 1230 0 0 0.25 0.25 {}
T {one area draw per device, so six draws average the sign-pair gain} -20 1260 0 0 0.2 0.2 {}
T {0.3 mA per device at code 15, DC drop 23 mV} -20 1285 0 0 0.2 0.2 {}
T {capacitors to VSS keep the emitter switch out of the RF path} -20 1310 0 0 0.2 0.2 {}
T {emitter switch, 400 um} 1480 1230 0 0 0.2 0.2 {}
T {keep-alive, about 1 uA} 1680 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2380 790 0 0 {name=CCBn model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N 2380 760 2380 720 {}
C {lab_pin.sym} 2380 720 0 0 {name=l91 lab=inn}
N 2380 820 2380 860 {}
C {sg13g2_pr/rppd.sym} 2240 790 0 0 {name=RBBn w=3e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 2240 760 2240 720 {}
C {lab_pin.sym} 2240 720 0 0 {name=l92 lab=line}
N 2240 820 2240 860 {}
N 2240 860 3880 860 {}
C {lab_pin.sym} 3880 860 0 1 {name=l93 lab=bbn}
T {600 fF, 10 ohm at 28 GHz} 2300 640 0 0 0.2 0.2 {}
T {400 ohm base feed} 2160 670 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 900 0 0 {name=QBn1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 900 0 1 {name=l94 lab=vss}
N 2580 900 2580 860 {}
N 2620 870 2620 700 {}
C {sg13g2_pr/rsil.sym} 2620 1030 0 0 {name=REBn1 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 2620 930 2620 1000 {}
C {lab_pin.sym} 2620 1000 0 1 {name=l95 lab=ebn}
C {sg13g2_pr/cap_cmim.sym} 2720 1130 0 0 {name=CBBn1 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 2620 1000 2720 1000 {}
N 2720 1000 2720 1100 {}
C {lab_pin.sym} 2720 1160 0 1 {name=l96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2860 900 0 0 {name=QBn2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2880 900 0 1 {name=l97 lab=vss}
N 2840 900 2840 860 {}
N 2880 870 2880 700 {}
C {sg13g2_pr/rsil.sym} 2880 1030 0 0 {name=REBn2 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 2880 930 2880 1000 {}
C {lab_pin.sym} 2880 1000 0 1 {name=l98 lab=ebn2}
C {sg13g2_pr/cap_cmim.sym} 2980 1130 0 0 {name=CBBn2 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 2880 1000 2980 1000 {}
N 2980 1000 2980 1100 {}
C {lab_pin.sym} 2980 1160 0 1 {name=l99 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3120 900 0 0 {name=QBn3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3140 900 0 1 {name=l100 lab=vss}
N 3100 900 3100 860 {}
N 3140 870 3140 700 {}
C {sg13g2_pr/rsil.sym} 3140 1030 0 0 {name=REBn3 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 3140 930 3140 1000 {}
C {lab_pin.sym} 3140 1000 0 1 {name=l101 lab=ebn3}
C {sg13g2_pr/cap_cmim.sym} 3240 1130 0 0 {name=CBBn3 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 3140 1000 3240 1000 {}
N 3240 1000 3240 1100 {}
C {lab_pin.sym} 3240 1160 0 1 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3380 900 0 0 {name=QBn4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3400 900 0 1 {name=l103 lab=vss}
N 3360 900 3360 860 {}
N 3400 870 3400 700 {}
C {sg13g2_pr/rsil.sym} 3400 1030 0 0 {name=REBn4 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 3400 930 3400 1000 {}
C {lab_pin.sym} 3400 1000 0 1 {name=l104 lab=ebn4}
C {sg13g2_pr/cap_cmim.sym} 3500 1130 0 0 {name=CBBn4 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 3400 1000 3500 1000 {}
N 3500 1000 3500 1100 {}
C {lab_pin.sym} 3500 1160 0 1 {name=l105 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3640 900 0 0 {name=QBn5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3660 900 0 1 {name=l106 lab=vss}
N 3620 900 3620 860 {}
N 3660 870 3660 700 {}
C {sg13g2_pr/rsil.sym} 3660 1030 0 0 {name=REBn5 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 3660 930 3660 1000 {}
C {lab_pin.sym} 3660 1000 0 1 {name=l107 lab=ebn5}
C {sg13g2_pr/cap_cmim.sym} 3760 1130 0 0 {name=CBBn5 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 3660 1000 3760 1000 {}
N 3760 1000 3760 1100 {}
C {lab_pin.sym} 3760 1160 0 1 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3900 900 0 0 {name=QBn6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 900 0 1 {name=l109 lab=vss}
N 3880 900 3880 860 {}
N 3920 870 3920 700 {}
C {sg13g2_pr/rsil.sym} 3920 1030 0 0 {name=REBn6 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 3920 930 3920 1000 {}
C {lab_pin.sym} 3920 1000 0 1 {name=l110 lab=ebn6}
C {sg13g2_pr/cap_cmim.sym} 4020 1130 0 0 {name=CBBn6 model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
N 3920 1000 4020 1000 {}
N 4020 1000 4020 1100 {}
C {lab_pin.sym} 4020 1160 0 1 {name=l111 lab=vss}
N 2620 700 3920 700 {}
C {lab_pin.sym} 3920 700 0 1 {name=l112 lab=out}
N 2620 1060 4160 1060 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 1140 0 0 {name=MSBn model=sg13_lv_nmos spiceprefix=X w=400e-6 l=0.13e-6 ng=40 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-10 ad=1.36e-10 ps=0.0008272 pd=0.0008272}
C {lab_pin.sym} 4120 1140 0 0 {name=l113 lab=gb}
C {lab_pin.sym} 4160 1170 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 4160 1140 0 1 {name=l115 lab=vss}
N 4160 1060 4160 1110 {}
C {lab_pin.sym} 4160 1060 0 1 {name=l116 lab=sbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 4340 1140 0 0 {name=MKBn model=sg13_lv_nmos spiceprefix=X w=0.15e-6 l=8e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {lab_pin.sym} 4360 1110 0 0 {name=l117 lab=sbn}
C {lab_pin.sym} 4320 1140 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 4360 1170 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 4360 1140 0 1 {name=l120 lab=vss}
T {six npn13G2 Nx=1, each on its own 77 ohm rsil, 340 fF from each emitter to VSS} 2580 1230 0 0 0.25 0.25 {}
T {one area draw per device, so six draws average the sign-pair gain} 2580 1260 0 0 0.2 0.2 {}
T {0.3 mA per device at code 15, DC drop 23 mV} 2580 1285 0 0 0.2 0.2 {}
T {capacitors to VSS keep the emitter switch out of the RF path} 2580 1310 0 0 0.2 0.2 {}
T {emitter switch, 400 um} 4080 1230 0 0 0.2 0.2 {}
T {keep-alive, about 1 uA} 4280 1230 0 0 0.2 0.2 {}
T {REFERENCE AND BASE-LINE LOOP} -900 1750 0 0 0.5 0.5 {}
C {sg13g2_pr/npn13G2.sym} 0 2000 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1970 0 0 {name=l121 lab=idac}
C {lab_pin.sym} -20 2000 0 0 {name=l122 lab=refb}
C {lab_pin.sym} 20 2000 0 0 {name=l123 lab=vss}
C {sg13g2_pr/rsil.sym} 20 2100 0 0 {name=RER1 w=2e-6 l=22e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
N 20 2030 20 2070 {}
C {lab_pin.sym} 20 2070 0 1 {name=l124 lab=refe1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2220 0 0 {name=MSR model=sg13_lv_nmos spiceprefix=X w=80e-6 l=0.13e-6 ng=8 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-11 ad=2.72e-11 ps=0.0001654 pd=0.0001654}
C {lab_pin.sym} -20 2220 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 20 2250 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 20 2220 0 1 {name=l127 lab=vss}
N 20 2130 20 2190 {}
C {lab_pin.sym} 20 2130 0 1 {name=l128 lab=refs}
T {one unit device at the output density, not bypassed} -60 2320 0 0 0.2 0.2 {}
T {switch replica, always on} -60 2345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2000 0 0 {name=RM w=0.6e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1970 0 0 {name=l129 lab=line}
C {lab_pin.sym} 400 2030 0 0 {name=l130 lab=refb}
T {base current drop matches the pairs} 360 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 2000 0 0 {name=CM model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l131 lab=line}
C {lab_pin.sym} 820 2030 0 0 {name=l132 lab=refb}
T {keeps refb on line at RF} 780 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 2000 0 0 {name=RRP w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 1970 0 0 {name=l145 lab=idac}
C {lab_pin.sym} 2500 2030 0 0 {name=l146 lab=rep}
T {7.8 kohm, keeps idac conductance positive} 2460 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 2000 0 0 {name=MCL model=sg13_lv_nmos spiceprefix=X w=0.15e-6 l=1.5e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07}
C {lab_pin.sym} 3780 1970 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 3740 2000 0 0 {name=l156 lab=drive}
C {lab_pin.sym} 3780 2030 0 1 {name=l157 lab=idac}
C {lab_pin.sym} 3780 2000 0 1 {name=l158 lab=vss}
T {weak overshoot clamp} 3720 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=CMIL model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2370 0 0 {name=l159 lab=line}
C {lab_pin.sym} 400 2430 0 0 {name=l160 lab=mil}
T {1.94 pF Miller capacitor} 360 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 2400 0 0 {name=RMIL w=1e-6 l=12.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 2370 0 0 {name=l161 lab=mil}
C {lab_pin.sym} 820 2430 0 0 {name=l162 lab=idac}
T {Miller zero, 3.3 kohm} 780 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 2400 0 0 {name=CL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 2370 0 0 {name=l163 lab=line}
C {lab_pin.sym} 1240 2430 0 0 {name=l164 lab=vss}
T {line decoupling} 1200 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 2400 0 0 {name=RPD w=1e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 2370 0 0 {name=l165 lab=line}
C {lab_pin.sym} 1660 2430 0 0 {name=l166 lab=vss}
T {line load, 22 uA left on in standby} 1620 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2080 2400 0 0 {name=RPX w=1e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 2370 0 0 {name=l167 lab=line}
C {lab_pin.sym} 2080 2430 0 0 {name=l168 lab=lpx}
T {another 88 uA when active, keeps the loop upright} 2040 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2400 0 0 {name=MPX model=sg13_lv_nmos spiceprefix=X w=4e-6 l=0.13e-6 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=9.36e-06 pd=9.36e-06}
C {lab_pin.sym} 2520 2370 0 0 {name=l169 lab=lpx}
C {lab_pin.sym} 2480 2400 0 0 {name=l170 lab=stbyb}
C {lab_pin.sym} 2520 2430 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2520 2400 0 1 {name=l172 lab=vss}
T {off in standby to save current} 2460 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 2400 0 0 {name=MHD model=sg13_lv_pmos spiceprefix=X w=2.5e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06}
C {lab_pin.sym} 2940 2430 0 0 {name=l173 lab=ibf}
C {lab_pin.sym} 2900 2400 0 0 {name=l174 lab=ibf}
C {lab_pin.sym} 2940 2370 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2940 2400 0 1 {name=l176 lab=vdd}
T {hold mirror diode} 2880 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3340 2400 0 0 {name=MHS model=sg13_lv_pmos spiceprefix=X w=4.5e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 3360 2430 0 0 {name=l177 lab=hold}
C {lab_pin.sym} 3320 2400 0 0 {name=l178 lab=ibf}
C {lab_pin.sym} 3360 2370 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3360 2400 0 1 {name=l180 lab=vdd}
T {42 uA hold} 3300 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 2400 0 0 {name=MHE model=sg13_lv_pmos spiceprefix=X w=2e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 3780 2430 0 0 {name=l181 lab=idac}
C {lab_pin.sym} 3740 2400 0 0 {name=l182 lab=end}
C {lab_pin.sym} 3780 2370 0 1 {name=l183 lab=hold}
C {lab_pin.sym} 3780 2400 0 1 {name=l184 lab=vdd}
T {hold into the reference} 3720 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=MHF model=sg13_lv_pmos spiceprefix=X w=2e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 420 2830 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 380 2800 0 0 {name=l186 lab=enf}
C {lab_pin.sym} 420 2770 0 1 {name=l187 lab=hold}
C {lab_pin.sym} 420 2800 0 1 {name=l188 lab=vdd}
T {hold to VSS} 360 2860 0 0 0.2 0.2 {}
T {SIGN, ENABLE AND STANDBY LOGIC} -900 2750 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 3000 0 0 {name=MIP1 model=sg13_lv_pmos spiceprefix=X w=1e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} -580 3030 0 0 {name=l189 lab=stbyb}
C {lab_pin.sym} -620 3000 0 0 {name=l190 lab=stby}
C {lab_pin.sym} -580 2970 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} -580 3000 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 3000 0 0 {name=MIN1 model=sg13_lv_nmos spiceprefix=X w=0.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} -200 2970 0 0 {name=l193 lab=stbyb}
C {lab_pin.sym} -240 3000 0 0 {name=l194 lab=stby}
C {lab_pin.sym} -200 3030 0 1 {name=l195 lab=vss}
C {lab_pin.sym} -200 3000 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 3000 0 0 {name=MIP2 model=sg13_lv_pmos spiceprefix=X w=1e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 180 3030 0 0 {name=l197 lab=signb}
C {lab_pin.sym} 140 3000 0 0 {name=l198 lab=sign}
C {lab_pin.sym} 180 2970 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 180 3000 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 3000 0 0 {name=MIN2 model=sg13_lv_nmos spiceprefix=X w=0.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 560 2970 0 0 {name=l201 lab=signb}
C {lab_pin.sym} 520 3000 0 0 {name=l202 lab=sign}
C {lab_pin.sym} 560 3030 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 560 3000 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 3000 0 0 {name=MNPA0 model=sg13_lv_pmos spiceprefix=X w=3e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 940 3030 0 0 {name=l205 lab=cuta}
C {lab_pin.sym} 900 3000 0 0 {name=l206 lab=en}
C {lab_pin.sym} 940 2970 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 940 3000 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3000 0 0 {name=MNPA1 model=sg13_lv_pmos spiceprefix=X w=3e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 1320 3030 0 0 {name=l209 lab=cuta}
C {lab_pin.sym} 1280 3000 0 0 {name=l210 lab=stbyb}
C {lab_pin.sym} 1320 2970 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1320 3000 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3000 0 0 {name=MNPA2 model=sg13_lv_pmos spiceprefix=X w=3e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 1700 3030 0 0 {name=l213 lab=cuta}
C {lab_pin.sym} 1660 3000 0 0 {name=l214 lab=signb}
C {lab_pin.sym} 1700 2970 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1700 3000 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 3000 0 0 {name=MNNA0 model=sg13_lv_nmos spiceprefix=X w=4.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 2080 2970 0 0 {name=l217 lab=cuta}
C {lab_pin.sym} 2040 3000 0 0 {name=l218 lab=en}
C {lab_pin.sym} 2080 3030 0 1 {name=l219 lab=na1}
C {lab_pin.sym} 2080 3000 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 3000 0 0 {name=MNNA1 model=sg13_lv_nmos spiceprefix=X w=4.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 2460 2970 0 0 {name=l221 lab=na1}
C {lab_pin.sym} 2420 3000 0 0 {name=l222 lab=stbyb}
C {lab_pin.sym} 2460 3030 0 1 {name=l223 lab=na2}
C {lab_pin.sym} 2460 3000 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 3000 0 0 {name=MNNA2 model=sg13_lv_nmos spiceprefix=X w=4.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 2840 2970 0 0 {name=l225 lab=na2}
C {lab_pin.sym} 2800 3000 0 0 {name=l226 lab=signb}
C {lab_pin.sym} 2840 3030 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2840 3000 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 3300 0 0 {name=MDPA model=sg13_lv_pmos spiceprefix=X w=48e-6 l=0.13e-6 ng=12 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.632e-11 ad=1.632e-11 ps=0.0001042 pd=0.0001042}
C {lab_pin.sym} -580 3330 0 0 {name=l229 lab=ga}
C {lab_pin.sym} -620 3300 0 0 {name=l230 lab=cuta}
C {lab_pin.sym} -580 3270 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} -580 3300 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 3300 0 0 {name=MDNA model=sg13_lv_nmos spiceprefix=X w=24e-6 l=0.13e-6 ng=6 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.16e-12 ad=8.16e-12 ps=5.208e-05 pd=5.208e-05}
C {lab_pin.sym} -200 3270 0 0 {name=l233 lab=ga}
C {lab_pin.sym} -240 3300 0 0 {name=l234 lab=cuta}
C {lab_pin.sym} -200 3330 0 1 {name=l235 lab=vss}
C {lab_pin.sym} -200 3300 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 3300 0 0 {name=MNPB0 model=sg13_lv_pmos spiceprefix=X w=3e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 180 3330 0 0 {name=l237 lab=cutb}
C {lab_pin.sym} 140 3300 0 0 {name=l238 lab=en}
C {lab_pin.sym} 180 3270 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 180 3300 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 3300 0 0 {name=MNPB1 model=sg13_lv_pmos spiceprefix=X w=3e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 560 3330 0 0 {name=l241 lab=cutb}
C {lab_pin.sym} 520 3300 0 0 {name=l242 lab=stbyb}
C {lab_pin.sym} 560 3270 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 560 3300 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 3300 0 0 {name=MNPB2 model=sg13_lv_pmos spiceprefix=X w=3e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06}
C {lab_pin.sym} 940 3330 0 0 {name=l245 lab=cutb}
C {lab_pin.sym} 900 3300 0 0 {name=l246 lab=sign}
C {lab_pin.sym} 940 3270 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 940 3300 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3300 0 0 {name=MNNB0 model=sg13_lv_nmos spiceprefix=X w=4.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 1320 3270 0 0 {name=l249 lab=cutb}
C {lab_pin.sym} 1280 3300 0 0 {name=l250 lab=en}
C {lab_pin.sym} 1320 3330 0 1 {name=l251 lab=nb1}
C {lab_pin.sym} 1320 3300 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3300 0 0 {name=MNNB1 model=sg13_lv_nmos spiceprefix=X w=4.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 1700 3270 0 0 {name=l253 lab=nb1}
C {lab_pin.sym} 1660 3300 0 0 {name=l254 lab=stbyb}
C {lab_pin.sym} 1700 3330 0 1 {name=l255 lab=nb2}
C {lab_pin.sym} 1700 3300 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 3300 0 0 {name=MNNB2 model=sg13_lv_nmos spiceprefix=X w=4.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.53e-12 ad=1.53e-12 ps=9.68e-06 pd=9.68e-06}
C {lab_pin.sym} 2080 3270 0 0 {name=l257 lab=nb2}
C {lab_pin.sym} 2040 3300 0 0 {name=l258 lab=sign}
C {lab_pin.sym} 2080 3330 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 2080 3300 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 3300 0 0 {name=MDPB model=sg13_lv_pmos spiceprefix=X w=48e-6 l=0.13e-6 ng=12 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.632e-11 ad=1.632e-11 ps=0.0001042 pd=0.0001042}
C {lab_pin.sym} 2460 3330 0 0 {name=l261 lab=gb}
C {lab_pin.sym} 2420 3300 0 0 {name=l262 lab=cutb}
C {lab_pin.sym} 2460 3270 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 2460 3300 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 3300 0 0 {name=MDNB model=sg13_lv_nmos spiceprefix=X w=24e-6 l=0.13e-6 ng=6 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.16e-12 ad=8.16e-12 ps=5.208e-05 pd=5.208e-05}
C {lab_pin.sym} 2840 3270 0 0 {name=l265 lab=gb}
C {lab_pin.sym} 2800 3300 0 0 {name=l266 lab=cutb}
C {lab_pin.sym} 2840 3330 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 2840 3300 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 3600 0 0 {name=MEP1 model=sg13_lv_pmos spiceprefix=X w=1e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} -580 3630 0 0 {name=l269 lab=enb}
C {lab_pin.sym} -620 3600 0 0 {name=l270 lab=en}
C {lab_pin.sym} -580 3570 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} -580 3600 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 3600 0 0 {name=MEN1 model=sg13_lv_nmos spiceprefix=X w=0.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} -200 3570 0 0 {name=l273 lab=enb}
C {lab_pin.sym} -240 3600 0 0 {name=l274 lab=en}
C {lab_pin.sym} -200 3630 0 1 {name=l275 lab=vss}
C {lab_pin.sym} -200 3600 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 3600 0 0 {name=MEP2 model=sg13_lv_pmos spiceprefix=X w=1.2e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06}
C {lab_pin.sym} 180 3630 0 0 {name=l277 lab=end}
C {lab_pin.sym} 140 3600 0 0 {name=l278 lab=enb}
C {lab_pin.sym} 180 3570 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 180 3600 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 3600 0 0 {name=MEN2 model=sg13_lv_nmos spiceprefix=X w=1e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 560 3570 0 0 {name=l281 lab=end}
C {lab_pin.sym} 520 3600 0 0 {name=l282 lab=enb}
C {lab_pin.sym} 560 3630 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 560 3600 0 1 {name=l284 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 3600 0 0 {name=CD2 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 3570 0 0 {name=l285 lab=end}
C {lab_pin.sym} 920 3630 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3600 0 0 {name=MEP3 model=sg13_lv_pmos spiceprefix=X w=0.3e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 1320 3630 0 0 {name=l287 lab=enf}
C {lab_pin.sym} 1280 3600 0 0 {name=l288 lab=en}
C {lab_pin.sym} 1320 3570 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 1320 3600 0 1 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3600 0 0 {name=MEN3 model=sg13_lv_nmos spiceprefix=X w=1e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1700 3570 0 0 {name=l291 lab=enf}
C {lab_pin.sym} 1660 3600 0 0 {name=l292 lab=en}
C {lab_pin.sym} 1700 3630 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 1700 3600 0 1 {name=l294 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2060 3600 0 0 {name=CD3 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2060 3570 0 0 {name=l295 lab=enf}
C {lab_pin.sym} 2060 3630 0 0 {name=l296 lab=vss}
T {emitter switch drivers 48/24 um after a NAND3 of en, stbyb and the sign} -600 3700 0 0 0.2 0.2 {}
T {MEP2 1.2/1 um, hold leaves idac about 0.5 ns after the DAC turns on} 120 3660 0 0 0.2 0.2 {}
T {LINE DRIVER, ITS STANDBY COPY AND THE STANDBY REFERENCE CURRENT} 4300 1560 0 0 0.5 0.5 {}
T {Each device is built of equal fingers: an a part, always on, and a b part five times as wide, cut at its source in standby with the 88 uA line load.} 4300 1620 0 0 0.25 0.25 {}
T {The a parts carry a sixth of the active currents at the active densities, so drive and idac keep their levels through standby.} 4300 1645 0 0 0.25 0.25 {}
T {In standby MSX, RSX1 and RSX2 add 5 to 11 uA to the DAC's 5 % trickle in the reference, so the line stays near its level at the smallest codes} 4300 1670 0 0 0.25 0.25 {}
T {and at wake the loop need not slew the line on the DAC current of a small code.} 4300 1695 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 1790 0 0 {name=MSP model=sg13_lv_pmos spiceprefix=X w=32e-6 l=0.13e-6 ng=8 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.088e-11 ad=1.088e-11 ps=6.944e-05 pd=6.944e-05}
C {lab_pin.sym} 4500 1760 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 4460 1790 0 0 {name=l302 lab=stby}
C {lab_pin.sym} 4500 1790 0 1 {name=l303 lab=vdd}
T {source switch of the b parts, 32 um, about 10 mV at 180 uA} 4040 1830 0 0 0.2 0.2 {}
N 4500 1820 4500 1880 {}
N 4500 1880 6020 1880 {lab=ps}
C {lab_pin.sym} 6020 1880 0 1 {name=l304 lab=ps}
N 4560 1850 6020 1850 {lab=vdd}
C {lab_pin.sym} 4560 1850 0 0 {name=l305 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1940 0 0 {name=MYa model=sg13_lv_pmos spiceprefix=X w=1.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
N 4620 1910 4620 1850 {}
C {lab_pin.sym} 4620 1940 0 1 {name=l306 lab=vdd}
N 4580 1940 4580 2010 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 1940 0 0 {name=MYb model=sg13_lv_pmos spiceprefix=X w=7.5e-6 l=0.13e-6 ng=5 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.55e-12 ad=2.55e-12 ps=1.84e-05 pd=1.84e-05}
N 4820 1910 4820 1880 {}
C {lab_pin.sym} 4820 1940 0 1 {name=l307 lab=vdd}
N 4780 1940 4780 2010 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 1940 0 0 {name=MYRa model=sg13_lv_pmos spiceprefix=X w=1.5e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06}
N 5220 1910 5220 1850 {}
C {lab_pin.sym} 5220 1940 0 1 {name=l308 lab=vdd}
N 5180 1940 5180 2010 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 1940 0 0 {name=MYRb model=sg13_lv_pmos spiceprefix=X w=7.5e-6 l=0.13e-6 ng=5 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.55e-12 ad=2.55e-12 ps=1.84e-05 pd=1.84e-05}
N 5420 1910 5420 1880 {}
C {lab_pin.sym} 5420 1940 0 1 {name=l309 lab=vdd}
N 5380 1940 5380 2010 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 1940 0 0 {name=MPa model=sg13_lv_pmos spiceprefix=X w=3e-6 l=0.13e-6 ng=2 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-12 ad=1.02e-12 ps=7.36e-06 pd=7.36e-06}
N 5820 1910 5820 1850 {}
C {lab_pin.sym} 5820 1940 0 1 {name=l310 lab=vdd}
N 5780 1940 5780 2010 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1940 0 0 {name=MPb model=sg13_lv_pmos spiceprefix=X w=15e-6 l=0.13e-6 ng=10 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.1e-12 ad=5.1e-12 ps=3.68e-05 pd=3.68e-05}
N 6020 1910 6020 1880 {}
C {lab_pin.sym} 6020 1940 0 1 {name=l311 lab=vdd}
N 5980 1940 5980 2010 {}
N 4580 2010 5980 2010 {lab=drive}
C {lab_pin.sym} 4580 2010 0 0 {name=l312 lab=drive}
N 4620 1970 4620 2010 {}
N 4620 2010 4620 2170 {}
N 4820 1970 4820 2010 {}
N 4820 2010 4820 2170 {}
N 5220 1970 5220 2110 {}
N 5220 2110 5220 2170 {}
N 5420 1970 5420 2110 {}
N 5420 2110 5420 2170 {}
N 5180 2110 5420 2110 {lab=rep}
C {lab_pin.sym} 5180 2110 0 0 {name=l313 lab=rep}
N 5820 1970 5820 2060 {}
N 6020 1970 6020 2060 {}
N 5820 2060 6120 2060 {lab=line}
C {lab_pin.sym} 6120 2060 0 1 {name=l314 lab=line}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 2200 0 0 {name=MNa model=sg13_lv_nmos spiceprefix=X w=0.875e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.975e-13 ad=2.975e-13 ps=2.43e-06 pd=2.43e-06}
N 4620 2230 4620 2300 {}
C {lab_pin.sym} 4620 2200 0 1 {name=l315 lab=vss}
N 4580 2200 4580 2130 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 2200 0 0 {name=MNb model=sg13_lv_nmos spiceprefix=X w=4.375e-6 l=1e-6 ng=5 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.487e-12 ad=1.487e-12 ps=1.215e-05 pd=1.215e-05}
N 4820 2230 4820 2270 {}
C {lab_pin.sym} 4820 2200 0 1 {name=l316 lab=vss}
N 4780 2200 4780 2130 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 2200 0 0 {name=MRPa model=sg13_lv_nmos spiceprefix=X w=0.875e-6 l=1e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.975e-13 ad=2.975e-13 ps=2.43e-06 pd=2.43e-06}
N 5220 2230 5220 2300 {}
C {lab_pin.sym} 5220 2200 0 1 {name=l317 lab=vss}
N 5180 2200 5180 2110 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 2200 0 0 {name=MRPb model=sg13_lv_nmos spiceprefix=X w=4.375e-6 l=1e-6 ng=5 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.487e-12 ad=1.487e-12 ps=1.215e-05 pd=1.215e-05}
N 5420 2230 5420 2270 {}
C {lab_pin.sym} 5420 2200 0 1 {name=l318 lab=vss}
N 5380 2200 5380 2110 {}
N 4480 2130 4780 2130 {lab=idac}
C {lab_pin.sym} 4540 2130 0 0 {name=l319 lab=idac}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 1950 0 0 {name=MSX model=sg13_lv_pmos spiceprefix=X w=1e-6 l=0.13e-6 ng=1 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 4480 1920 0 1 {name=l320 lab=vdd}
C {lab_pin.sym} 4440 1950 0 0 {name=l321 lab=stbyb}
C {lab_pin.sym} 4480 1950 0 1 {name=l322 lab=vdd}
C {sg13g2_pr/rppd.sym} 4480 2010 0 0 {name=RSX1 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4480 2070 0 0 {name=RSX2 w=0.5e-6 l=75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4480 1980 0 1 {name=l323 lab=sbx}
C {lab_pin.sym} 4480 2040 0 1 {name=l324 lab=sbm}
N 4480 2100 4480 2130 {}
T {MSX, RSX1, RSX2: 78 kohm,} 4160 2200 0 0 0.2 0.2 {}
T {5 to 11 uA into the} 4160 2225 0 0 0.2 0.2 {}
T {reference in standby} 4160 2250 0 0 0.2 0.2 {}
N 4820 2270 5420 2270 {lab=ns}
C {lab_pin.sym} 5420 2270 0 1 {name=l325 lab=ns}
N 4560 2300 5420 2300 {lab=vss}
C {lab_pin.sym} 4560 2300 0 0 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 2340 0 0 {name=MSN model=sg13_lv_nmos spiceprefix=X w=8e-6 l=0.13e-6 ng=4 m=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.872e-05 pd=1.872e-05}
N 5020 2310 5020 2270 {}
C {lab_pin.sym} 5020 2370 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 4980 2340 0 0 {name=l328 lab=stbyb}
C {lab_pin.sym} 5020 2340 0 1 {name=l329 lab=vss}
T {source switch of the b parts, 8 um} 5060 2400 0 0 0.2 0.2 {}
T {MYa, MYb: driver diode, 1.5 + 7.5 um;} 4520 2480 0 0 0.2 0.2 {}
T {its current sets the drive pole} 4520 2505 0 0 0.2 0.2 {}
T {MNa, MNb: sense idac at 1 um} 4520 2540 0 0 0.2 0.2 {}
T {length, 0.875 + 4.375 um} 4520 2565 0 0 0.2 0.2 {}
T {MYRa, MYRb: replica of MY;} 5120 2480 0 0 0.2 0.2 {}
T {MRPa, MRPb: replica of MN,} 5120 2505 0 0 0.2 0.2 {}
T {sits at the idac level} 5120 2530 0 0 0.2 0.2 {}
T {MPa, MPb: line driver, twice MY,} 5720 2480 0 0 0.2 0.2 {}
T {3 + 15 um} 5720 2505 0 0 0.2 0.2 {}
