* vecmod loop: loop gain of each VGA's base-line regulator, broken at its driver's output by a probe
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/weights.spice
* Most operating points go through gmin stepping anyway, so the first Newton pass is skipped.
.option noopiter
.end
