* vecmod compression: output against available input power at 28 GHz, in settled steps
.include common/supply.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice
* A 2 ps step keeps the trapezoidal frequency warp near 1 %
.options reltol=1e-3 method=trap

* STEPPED TONE
* Vlevel carries the generator's available power in dBm, one level a dwell.
Brf rfs 0 V = 0.6325*pow(10, v(level)/20)*sin(2*3.14159265359*28e9*time)
Rsource rfs rfin 50
Rload rfout 0 50
.end
