* ANALOG MACRO, DECODED WEIGHTS FROM THE TESTER
.include ../../spice/vecmod_analog.spice
.param si=0 sq=0 ei=0 eq=0 i0=0 i1=0 i2=0 i3=0 q0=0 q1=0 q2=0 q3=0
Vsi ssi 0 {si*vdd}
Vsq ssq 0 {sq*vdd}
Vei sei 0 {ei*vdd}
Veq seq 0 {eq*vdd}
Vi0 si0 0 {i0*vdd}
Vi1 si1 0 {i1*vdd}
Vi2 si2 0 {i2*vdd}
Vi3 si3 0 {i3*vdd}
Vq0 sq0 0 {q0*vdd}
Vq1 sq1 0 {q1*vdd}
Vq2 sq2 0 {q2*vdd}
Vq3 sq3 0 {q3*vdd}
Rsi ssi sign_i 1k
Rsq ssq sign_q 1k
Rei sei en_i 1k
Req seq en_q 1k
Ri0 si0 ci0 1k
Ri1 si1 ci1 1k
Ri2 si2 ci2 1k
Ri3 si3 ci3 1k
Rq0 sq0 cq0 1k
Rq1 sq1 cq1 1k
Rq2 sq2 cq2 1k
Rq3 sq3 cq3 1k

Xdut rfin rfout iref stby sign_i en_i ci0 ci1 ci2 ci3 sign_q en_q cq0 cq1 cq2 cq3 bal0 bal1 bal2 bal3 bal4
+ det_en sample strobe cmp_out vdd 0 vecmod_analog
Ccmp_load cmp_out 0 5f
* as in dut.spice, the bias cell's delta-VBE diodes start from their usual levels
.nodeset v(xdut.xbias.na)=0.75 v(xdut.xbias.nb)=0.73 v(xdut.xbias.ea)=0.09 v(xdut.xbias.eb)=0.085
