* vecmod trim, transistor part: 32 states at mid word, reach at words 0 and 31, bisected word and its 32 states
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice

.control
shell rm -f states.txt balance.txt bisect.txt states_bisect.txt
* vectors made after an analysis live in its plot and vanish with the next one
let state = 0
let balance = 16
let word = 0
let weight = 16
let trial = 0
let gain_i = 0
let gain_q = 0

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

* BALANCE REACH
foreach reach 0 16 31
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

* BISECTION ON THE I-ONLY AND Q-ONLY GAINS
* A bit stays set while the Q-only gain is still under the I-only gain.
while weight >= 1
  destroy all
  let trial = word + weight
  let balance = trial
  .include common/set_word.ctl
  let state = 0
  .include common/set_state.ctl
  ac lin 1 28e9 28e9
  let gain_i = abs(v(rfout))
  let state = 8
  .include common/set_state.ctl
  ac lin 1 28e9 28e9
  let gain_q = abs(v(rfout))
  echo "$&trial $&gain_i $&gain_q" >> bisect.txt
  if gain_q < gain_i
    let word = trial
  end
  let weight = floor(weight/2)
end

* STATES AT THE BISECTED WORD
let balance = word
.include common/set_word.ctl
let state = 0
while state < 32
  destroy all
  .include common/set_state.ctl
  ac lin 1 28e9 28e9
  let s21_re = real(v(rfout))
  let s21_im = imag(v(rfout))
  echo "$&state $&s21_re $&s21_im" >> states_bisect.txt
  let state = state + 1
end
echo "balance_word_bisect = $&word"
.endc
.end
