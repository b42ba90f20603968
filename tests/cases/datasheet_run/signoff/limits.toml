[[corner]]
name = "typ_1p20V_27C"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_1p08V_m40C"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"

[[corner]]
name = "slow_1p08V_85C"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"

[[corner]]
name = "fast_1p32V_m40C"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"

[[spec]]
name = "phase_rms"
figure = "trim.phase_rms_deg"
about = "RMS phase error over 32 states, after trim"

[[spec]]
name = "phase_rms_untrimmed"
figure = "trim.phase_rms_untrimmed_deg"
corners = ["typ_1p20V_27C"]
about = "RMS phase error over 32 states before trim"

[[spec]]
name = "states_in_order"
figure = "states.steps_in_order"
about = "Steps in order"

[[spec]]
name = "logic_bench"
figure = "logic.bench_failures"
corners = ["typ_1p20V_27C"]
about = "Failures of the logic bench"
