* vecmod stability: two-port S-parameters from 0.1 to 100 GHz, every state and standby
* 250 points a decade keep the grid under 0.5 GHz up to 50 GHz
.include common/supply.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice

* TWO 50 OHM PORTS
Vport1 rfs 0 dc 0 ac 2
Rport1 rfs rfin 50
Vport2 rls 0 dc 0 ac 0
Rport2 rfout rls 50

.control
shell rm -f forward.txt reverse.txt
set appendwrite
let state = 0
while state < 33
  if state = 32
    alterparam stby_from = 1
    alterparam stby_to = 1
    reset
  else
    .include common/set_state.ctl
  end
  alter vport1 acmag = 2
  alter vport2 acmag = 0
  ac dec 250 1e8 1e11
  let s11 = v(rfin) - 1
  let s21 = v(rfout)
  wrdata forward.txt s11 s21
  alter vport1 acmag = 0
  alter vport2 acmag = 2
  ac dec 250 1e8 1e11
  let s12 = v(rfin)
  let s22 = v(rfout) - 1
  wrdata reverse.txt s12 s22
  let state = state + 1
end
let runs = state
echo "stability_runs = $&runs"
.endc
.end
