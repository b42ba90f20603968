* vecmod match: S11 from 26.5 to 29.5 GHz in every phase state and in standby
* The first Newton pass of an operating point does not converge on this macro, so every
* operating point goes straight to gmin stepping.
.option noopiter
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice

.control
shell rm -f s21.txt
let worst_active = -1000
let state = 0
* each analysis keeps its plot, so the last one goes before the next
while state < 32
  destroy all
  .include common/set_state.ctl
  ac lin 7 26.5e9 29.5e9
  let s11 = db(v(rfin) - 1)
  let here = vecmax(s11)
  if here > worst_active
    let worst_active = here
  end
  let s21_re = real(v(rfout))
  let s21_im = imag(v(rfout))
  let point = 0
  while point < length(s21_re)
    let hertz = real(frequency[point])
    let re = s21_re[point]
    let im = s21_im[point]
    echo "$&state $&hertz $&re $&im" >> s21.txt
    let point = point + 1
  end
  let state = state + 1
end

* STANDBY
alterparam stby_from = 1
alterparam stby_to = 1
reset
ac lin 7 26.5e9 29.5e9
let s11 = db(v(rfin) - 1)
let worst_standby = vecmax(s11)

let s11_active_db = worst_active
let s11_standby_db = worst_standby
echo "s11_active_db = $&s11_active_db"
echo "s11_standby_db = $&s11_standby_db"
.endc
.end
