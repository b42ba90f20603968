* PHASE COUNTER, ONE STATE A DWELL
Vp0 sp0 0 pulse(0 {vdd} {dwell} 50p 50p {dwell-50p} {2*dwell})
Vp1 sp1 0 pulse(0 {vdd} {2*dwell} 50p 50p {2*dwell-50p} {4*dwell})
Vp2 sp2 0 pulse(0 {vdd} {4*dwell} 50p 50p {4*dwell-50p} {8*dwell})
Vp3 sp3 0 pulse(0 {vdd} {8*dwell} 50p 50p {8*dwell-50p} {16*dwell})
Vp4 sp4 0 pulse(0 {vdd} {16*dwell} 50p 50p {16*dwell-50p} {32*dwell})
.include phase_drive.spice
