v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=h1}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=h2}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=h3}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vss}
T {LUMPED BRANCH-LINE HYBRID} -800 -300 0 0 0.4 0.4 {}
T {h1 (I) reaches h3 through the 35 ohm arm, h2 (Q) through the coupled path, and n4 is terminated.} -800 -250 0 0 0.2 0.2 {}
T {h3 has no block of its own. The buffer's input capacitor blocks it, and the buffer's termination returns it to VSS.} -800 -220 0 0 0.2 0.2 {}
C {coil.sym} 200 0 3 0 {name=L1 l=201p spiceprefix=X}
T {35.4 ohm arm, Z/w} 150 -60 0 0 0.2 0.2 {}
C {coil.sym} 400 200 0 0 {name=L2 l=284p spiceprefix=X}
T {50 ohm arm, Z/w} 420 190 0 0 0.2 0.2 {}
C {coil.sym} 200 400 1 0 {name=L3 l=201p spiceprefix=X}
T {35.4 ohm arm} 150 440 0 0 0.2 0.2 {}
C {coil.sym} 0 200 2 0 {name=L4 l=284p spiceprefix=X}
T {50 ohm arm} -170 190 0 0 0.2 0.2 {}
N 0 0 170 0 {}
N 230 0 400 0 {}
N 400 0 400 170 {}
N 400 230 400 400 {}
N 400 400 230 400 {}
N 170 400 0 400 {}
N 0 400 0 230 {}
N 0 170 0 0 {}
C {lab_pin.sym} 0 0 0 0 {name=l1 lab=n1}
C {lab_pin.sym} 0 400 0 0 {name=l2 lab=n2}
C {lab_pin.sym} 400 400 0 0 {name=l3 lab=n4}
C {lab_pin.sym} -900 0 0 0 {name=l4 lab=h1}
N -900 0 -780 0 {}
C {sg13g2_pr/cap_cmim.sym} -750 0 3 0 {name=C1 model=cap_cmim w=44.67e-6 l=44.67e-6 m=1 spiceprefix=X}
T {3 pF, 1.9 ohm at 28 GHz} -800 -60 0 0 0.2 0.2 {}
N -720 0 -500 0 {}
N -500 0 -250 0 {}
N -250 0 0 0 {}
C {sg13g2_pr/cap_cmim.sym} -250 30 0 0 {name=C4 model=cap_cmim w=13.2e-6 l=13.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -250 60 0 0 {name=l5 lab=vss}
T {275 fF less wire load} -310 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 30 0 0 {name=C8 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} -500 60 0 0 {name=l6 lab=vss}
T {wire, estimate} -560 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -900 400 0 0 {name=l7 lab=h2}
N -900 400 -780 400 {}
C {sg13g2_pr/cap_cmim.sym} -750 400 3 0 {name=C2 model=cap_cmim w=44.67e-6 l=44.67e-6 m=1 spiceprefix=X}
T {3 pF} -800 340 0 0 0.2 0.2 {}
N -720 400 -500 400 {}
N -500 400 -250 400 {}
N -250 400 0 400 {}
C {sg13g2_pr/cap_cmim.sym} -250 430 0 0 {name=C5 model=cap_cmim w=13.2e-6 l=13.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -250 460 0 0 {name=l8 lab=vss}
T {same as C4} -310 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 430 0 0 {name=C9 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} -500 460 0 0 {name=l9 lab=vss}
T {wire, estimate} -560 500 0 0 0.2 0.2 {}
N 400 0 650 0 {}
N 650 0 900 0 {}
N 900 0 1100 0 {}
C {lab_pin.sym} 1100 0 0 0 {name=l10 lab=h3}
C {sg13g2_pr/cap_cmim.sym} 650 30 0 0 {name=C6 model=cap_cmim w=8.82e-6 l=8.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 60 0 0 {name=l11 lab=vss}
T {less the buffer input, 145 fF} 590 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 30 0 0 {name=C10 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 900 60 0 0 {name=l12 lab=vss}
T {wire, estimate} 840 100 0 0 0.2 0.2 {}
N 400 400 650 400 {}
N 650 400 900 400 {}
N 900 400 1100 400 {}
C {sg13g2_pr/cap_cmim.sym} 650 430 0 0 {name=C7 model=cap_cmim w=13.2e-6 l=13.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 460 0 0 {name=l13 lab=vss}
T {same as C4} 590 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 430 0 0 {name=C11 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 900 460 0 0 {name=l14 lab=vss}
T {wire, estimate} 840 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 430 0 0 {name=R1 w=10e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 460 0 0 {name=l15 lab=vss}
T {50 ohm, wide for the isolated port's power} 1040 500 0 0 0.2 0.2 {}
