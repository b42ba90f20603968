* MACRO
.include ../../spice/vecmod_core.spice
.include ../../spice/vecmod_analog.spice
.include ../../build/logic/phase_decoder.spice
Xdut rfin rfout iref stby phase0 phase1 phase2 phase3 phase4 bal0 bal1 bal2 bal3 bal4
+ det_en sample strobe cmp_out vdd 0 vecmod_core
Ccmp_load cmp_out 0 5f
* The bias cell's delta-VBE diodes start from their usual levels: from zero the cold operating point
* (slow_1p08V_m40C) can fall through gmin and source stepping.
.nodeset v(xdut.xanalog.xbias.na)=0.75 v(xdut.xanalog.xbias.nb)=0.73 v(xdut.xanalog.xbias.ea)=0.09 v(xdut.xanalog.xbias.eb)=0.085
