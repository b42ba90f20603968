* vecmod core: the analog macro and its phase decoder

.subckt vecmod_core rfin rfout iref stby phase0 phase1 phase2 phase3 phase4
+ bal0 bal1 bal2 bal3 bal4 det_en sample strobe cmp_out vdd vss
Xdec phase0 phase1 phase2 phase3 phase4 sign_i en_i ci0 ci1 ci2 ci3 sign_q en_q cq0 cq1 cq2 cq3 vdd vss
+ phase_decoder
Xanalog rfin rfout iref stby sign_i en_i ci0 ci1 ci2 ci3 sign_q en_q cq0 cq1 cq2 cq3
+ bal0 bal1 bal2 bal3 bal4 det_en sample strobe cmp_out vdd vss vecmod_analog
.ends vecmod_core
