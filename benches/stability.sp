* vecmod stability: two-port S-parameters from 0.1 to 100 GHz, every state and standby
* The first Newton pass of an operating point does not converge on this macro, so every
* operating point goes straight to gmin stepping.
.option noopiter
* 250 points a decade keep the grid under 0.5 GHz up to 50 GHz
.include common/supply.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice

* TWO 50 OHM PORTS
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
shell rm -f forward.txt reverse.txt
set appendwrite
let state = 0
* each analysis keeps its plot, so the last one goes before the next
while state < 33
  destroy all
  if state = 32
    alterparam stby_from = 1
    alterparam stby_to = 1
    reset
  else
    .include common/set_state.ctl
  end
  sp dec 250 1e8 1e11
  wrdata forward.txt s_1_1 s_2_1
  wrdata reverse.txt s_1_2 s_2_2
  let state = state + 1
end
let runs = state
echo "stability_runs = $&runs"
.endc
.end
