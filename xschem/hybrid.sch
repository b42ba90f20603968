v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LUMPED BRANCH-LINE HYBRID} -400 -500 0 0 0.4 0.4 {}
T {h1 (I) reaches h3 through the 35 ohm arm, h2 (Q) through the coupled path, h4 is terminated} -400 -460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=h1}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=h2}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=h3}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
T {DC BLOCKS} -400 -260 0 0 0.3 0.3 {}
T {h3 has no block of its own. The buffer's input capacitor blocks it, and the buffer's termination returns it to VSS.} -400 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -150 0 0 {name=C1 model=cap_cmim w=44.67e-6 l=44.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 -180 0 0 {name=l1 lab=h1}
C {lab_pin.sym} -300 -120 0 0 {name=l2 lab=n1}
T {3 pF, 1.9 ohm at 28 GHz} -280 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -150 0 0 {name=C2 model=cap_cmim w=44.67e-6 l=44.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -180 0 0 {name=l3 lab=h2}
C {lab_pin.sym} -100 -120 0 0 {name=l4 lab=n2}
T {3 pF} -80 -140 0 0 0.2 0.2 {}
T {SERIES ARMS} -400 -40 0 0 0.3 0.3 {}
C {coil.sym} -300 50 0 0 {name=L1 l=201p spiceprefix=X}
C {lab_pin.sym} -300 20 0 0 {name=l7 lab=n1}
C {lab_pin.sym} -300 80 0 0 {name=l8 lab=h3}
T {35.4 ohm arm, Z/w} -280 60 0 0 0.2 0.2 {}
C {coil.sym} -100 50 0 0 {name=L2 l=284p spiceprefix=X}
C {lab_pin.sym} -100 20 0 0 {name=l9 lab=h3}
C {lab_pin.sym} -100 80 0 0 {name=l10 lab=n4}
T {50 ohm arm, Z/w} -80 60 0 0 0.2 0.2 {}
C {coil.sym} 100 50 0 0 {name=L3 l=201p spiceprefix=X}
C {lab_pin.sym} 100 20 0 0 {name=l11 lab=n4}
C {lab_pin.sym} 100 80 0 0 {name=l12 lab=n2}
T {35.4 ohm arm} 120 60 0 0 0.2 0.2 {}
C {coil.sym} 300 50 0 0 {name=L4 l=284p spiceprefix=X}
C {lab_pin.sym} 300 20 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 300 80 0 0 {name=l14 lab=n1}
T {50 ohm arm} 320 60 0 0 0.2 0.2 {}
T {SHUNT CAPACITORS} -400 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 250 0 0 {name=C4 model=cap_cmim w=13.2e-6 l=13.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 220 0 0 {name=l15 lab=n1}
C {lab_pin.sym} -300 280 0 0 {name=l16 lab=vss}
T {275 fF less wire load} -280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 250 0 0 {name=C5 model=cap_cmim w=13.2e-6 l=13.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 220 0 0 {name=l17 lab=n2}
C {lab_pin.sym} -100 280 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 250 0 0 {name=C6 model=cap_cmim w=8.82e-6 l=8.82e-6 m=1 spiceprefix=X}
T {less the buffer input, 145 fF} 120 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 220 0 0 {name=l19 lab=h3}
C {lab_pin.sym} 100 280 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C7 model=cap_cmim w=13.2e-6 l=13.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l21 lab=n4}
C {lab_pin.sym} 300 280 0 0 {name=l22 lab=vss}
T {WIRE LOADS} -400 360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 450 0 0 {name=C8 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} -300 420 0 0 {name=l23 lab=n1}
C {lab_pin.sym} -300 480 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 450 0 0 {name=C9 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} -100 420 0 0 {name=l25 lab=n2}
C {lab_pin.sym} -100 480 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 450 0 0 {name=C10 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 100 420 0 0 {name=l27 lab=h3}
C {lab_pin.sym} 100 480 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 450 0 0 {name=C11 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 300 420 0 0 {name=l29 lab=n4}
C {lab_pin.sym} 300 480 0 0 {name=l30 lab=vss}
T {TERMINATION} 500 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 500 50 0 0 {name=R1 w=10e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 20 0 0 {name=l31 lab=n4}
C {lab_pin.sym} 500 80 0 0 {name=l32 lab=vss}
T {50 ohm, wide for the isolated port's power} 520 60 0 0 0.2 0.2 {}
