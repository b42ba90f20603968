* vecmod trim, transistor part: 32 states at the word of the model's search
* The first Newton pass of an operating point does not converge on this macro, so every
* operating point goes straight to gmin stepping.
.option noopiter
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice

.control
shell rm -f repeat.txt states_trimmed.txt
* trim_word comes from a .csparam line that the bench adds
let state = 8
let balance = 16

* Each analysis keeps its plot, so the last one goes before the next.

* Q-only at mid word again. It must match the first deck's, which shows that the
* mismatch sample drew the same devices.
.include common/set_word.ctl
destroy all
.include common/set_state.ctl
ac lin 1 28e9 28e9
let s21_re = real(v(rfout))
let s21_im = imag(v(rfout))
echo "$&balance $&state $&s21_re $&s21_im" >> repeat.txt

* STATES AT THE TRIM WORD
let balance = trim_word
.include common/set_word.ctl
let state = 0
while state < 32
  destroy all
  .include common/set_state.ctl
  ac lin 1 28e9 28e9
  let s21_re = real(v(rfout))
  let s21_im = imag(v(rfout))
  echo "$&state $&s21_re $&s21_im" >> states_trimmed.txt
  let state = state + 1
end
echo "balance_word_deck = $&balance"
.endc
.end
