* DIGITAL CONTROLS
* Tester drivers: real edges through 1 kohm.
.param p0=0 p1=0 p2=0 p3=0 p4=0
.param stby_from=0 stby_to=0 stby_at=1n
.param b0=0 b1=0 b2=0 b3=0 b4=1
.param det_on=0
Vstby sstby 0 pwl(0 {stby_from*vdd} {stby_at} {stby_from*vdd} {stby_at+50p} {stby_to*vdd})
Vb0 sb0 0 {b0*vdd}
Vb1 sb1 0 {b1*vdd}
Vb2 sb2 0 {b2*vdd}
Vb3 sb3 0 {b3*vdd}
Vb4 sb4 0 {b4*vdd}
Vdet sdet 0 {det_on*vdd}
Rstby sstby stby 1k
Rb0 sb0 bal0 1k
Rb1 sb1 bal1 1k
Rb2 sb2 bal2 1k
Rb3 sb3 bal3 1k
Rb4 sb4 bal4 1k
Rdet sdet det_en 1k
Rsample sample 0 1k
Rstrobe strobe 0 1k
