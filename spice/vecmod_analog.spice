* vecmod analog macro: path, bias and trim sensing, driven by decoded weights
* Coils are the project's coil subcircuit, Q = 12 at 28 GHz.

.subckt vecmod_analog rfin rfout iref stby sign_i en_i ci0 ci1 ci2 ci3 sign_q en_q cq0 cq1 cq2 cq3
+ bal0 bal1 bal2 bal3 bal4 det_en sample strobe cmp_out vdd vss

* CONTROL BUFFERS
Xbstby stby_int stby vdd vss sg13g2_buf_4

* BIAS
Xbias iref stby_int bal0 bal1 bal2 bal3 bal4 det_en ib_cb ib_ce ib_buf iu_i iu_q ibf_i ibf_q ib_det ib_cmp
+ vdd vss bias

* BALUN
Xchoke rfin vss coil l=650p
Xbalun rfin bp bn ib_cb ib_ce stby_int vdd vss balun
* outp and outn loads differ by a few pH to centre the imbalance over the corners
* The coils resonate with the drawn VGAs' inputs, whose wiring adds about 30 fF a VGA to each output.
* Load resistors are rsil so that the balun gains at the slow corner and hot, where the rest of the path loses.
Xlbp vdd bp coil l=139p
Xrbp vdd bp vss rsil w=1e-6 l=50e-6 m=1 b=0
Xlbn vdd bn coil l=136p
Xrbn vdd bn vss rsil w=1e-6 l=48e-6 m=1 b=0

* WEIGHTING VGAS
Xdaci iu_i ci0 ci1 ci2 ci3 idac_i vdd vss dac4
Xdacq iu_q cq0 cq1 cq2 cq3 idac_q vdd vss dac4
Xvgai bp bn vout_i idac_i sign_i en_i ibf_i stby_int vdd vss vga
Xvgaq bp bn vout_q idac_q sign_q en_q ibf_q stby_int vdd vss vga
* coil and 44 ohm in series to VDD present about 47 ohm to each hybrid port
Xlvi vout_i load_i coil l=150p
Xrvi load_i vdd vss rppd w=6e-6 l=0.75e-6 m=1 b=0
Xlvq vout_q load_q coil l=150p
Xrvq load_q vdd vss rppd w=6e-6 l=0.75e-6 m=1 b=0

* QUADRATURE HYBRID
Xhyb vout_i vout_q hout vss hybrid

* OUTPUT BUFFER
Xbuf hout bout ib_buf stby_int vdd vss buffer
Xlbuf vdd bout coil l=250p
Xcout bout rfout cap_cmim w=7e-6 l=7e-6 m=1

* TRIM SENSING
Xdet rfout sample live held ib_det vdd vss detector
Xcmp live held strobe cmp_out ib_cmp vdd vss comparator

.ends vecmod_analog
