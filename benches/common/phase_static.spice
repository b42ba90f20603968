* PHASE WORD, STATIC
Vp0 sp0 0 {p0*vdd}
Vp1 sp1 0 {p1*vdd}
Vp2 sp2 0 {p2*vdd}
Vp3 sp3 0 {p3*vdd}
Vp4 sp4 0 {p4*vdd}
.include phase_drive.spice
