* vecmod trim, transistor part: 32 states at mid word and at word 0, I-only and Q-only at words 8, 24 and 31
* The first Newton pass of an operating point does not converge on this macro, so every
* operating point goes straight to gmin stepping.
.option noopiter
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice

.control
shell rm -f states.txt states_word0.txt balance.txt
* vectors made after an analysis live in its plot and vanish with the next one
let state = 0
let balance = 16

* Each analysis keeps its plot, so the last one goes before the next.

* UNTRIMMED, MID WORD
.include common/set_word.ctl
while state < 32
  destroy all
  .include common/set_state.ctl
  ac lin 1 28e9 28e9
  let s21_re = real(v(rfout))
  let s21_im = imag(v(rfout))
  echo "$&state $&s21_re $&s21_im" >> states.txt
  let state = state + 1
end

* WORD 0, FOR THE I AND Q PARTS OF EACH STATE
let balance = 0
.include common/set_word.ctl
let state = 0
while state < 32
  destroy all
  .include common/set_state.ctl
  ac lin 1 28e9 28e9
  let s21_re = real(v(rfout))
  let s21_im = imag(v(rfout))
  echo "$&state $&s21_re $&s21_im" >> states_word0.txt
  let state = state + 1
end

* BALANCE LAW, THE OTHER WORDS
foreach reach 8 24 31
  let balance = $reach
  .include common/set_word.ctl
  foreach only 0 8
    destroy all
    let state = $only
    .include common/set_state.ctl
    ac lin 1 28e9 28e9
    let s21_re = real(v(rfout))
    let s21_im = imag(v(rfout))
    echo "$&balance $&state $&s21_re $&s21_im" >> balance.txt
  end
end
.endc
.end
