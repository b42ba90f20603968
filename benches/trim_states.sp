* vecmod trim, transistor part: 32 states at mid balance word, I-only and Q-only at words 0, 16 and 31
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice

.control
shell rm -f states.txt balance.txt
* vectors made after an analysis live in its plot and vanish with the next one
let word = 0
let state = 0
while state < 32
  .include common/set_state.ctl
  ac lin 1 28e9 28e9
  let s21_re = real(v(rfout))
  let s21_im = imag(v(rfout))
  echo "$&state $&s21_re $&s21_im" >> states.txt
  let state = state + 1
end

* BALANCE REACH
foreach word 0 16 31
  let word = $word
  let bit0 = word - 2*floor(word/2)
  let bit1 = floor(word/2) - 2*floor(word/4)
  let bit2 = floor(word/4) - 2*floor(word/8)
  let bit3 = floor(word/8) - 2*floor(word/16)
  let bit4 = floor(word/16)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  foreach state 0 8
    let state = $state
    .include common/set_state.ctl
    ac lin 1 28e9 28e9
    let s21_re = real(v(rfout))
    let s21_im = imag(v(rfout))
    echo "$&word $&state $&s21_re $&s21_im" >> balance.txt
  end
end
.endc
.end
