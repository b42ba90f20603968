* vecmod states: S21 at 28 GHz in each of the 32 phase states, mid balance word
* The first Newton pass of an operating point does not converge on this macro, so every
* operating point goes straight to gmin stepping.
.option noopiter
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice

.control
shell rm -f states.txt
let state = 0
* each analysis keeps its plot, so the last one goes before the next
while state < 32
  destroy all
  .include common/set_state.ctl
  ac lin 1 28e9 28e9
  let s21_re = real(v(rfout))
  let s21_im = imag(v(rfout))
  echo "$&state $&s21_re $&s21_im" >> states.txt
  let state = state + 1
end
let states_run = state
echo "states_run = $&states_run"
.endc
.end
