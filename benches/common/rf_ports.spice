* RF PORTS
* 50 ohm source and load; ac 2 makes v(rfout) read as S21.
.param rf_amp=0 rf_freq=28e9
Vrf rfs 0 dc 0 ac 2 sin(0 {rf_amp} {rf_freq})
Rsource rfs rfin 50
Rload rfout 0 50
