* MACRO
.include ../../spice/vecmod_core.spice
.include ../../spice/vecmod_analog.spice
.include ../../build/logic/phase_decoder.spice
Xdut rfin rfout iref stby phase0 phase1 phase2 phase3 phase4 bal0 bal1 bal2 bal3 bal4
+ det_en sample strobe cmp_out vdd 0 vecmod_core
Ccmp_load cmp_out 0 5f
