* vecmod gain law: S21 at 28 GHz of the I path and the Q path alone, every code and sign
* The first Newton pass of an operating point does not converge on this macro, so every
* operating point goes straight to gmin stepping.
.option noopiter
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice

.include common/weights.spice

.control
shell rm -f gainlaw.txt
* weights are altered at their sources, so no operating point needs a reset
let vsup = @vdd[dc]
let code = 0
let vsign = 0
let enable = 0
let venable = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
foreach path i q
  foreach sign 0 1
    let code = 0
    let vsign = vsup*$sign
    alter vs$path dc = $&vsign
    * each analysis keeps its plot, so the last one goes before the next
    while code < 16
      destroy all
      let enable = code gt 0
      let venable = vsup*enable
      let level0 = vsup*(code - 2*floor(code/2))
      let level1 = vsup*(floor(code/2) - 2*floor(code/4))
      let level2 = vsup*(floor(code/4) - 2*floor(code/8))
      let level3 = vsup*floor(code/8)
      alter ve$path dc = $&venable
      alter v{$path}0 dc = $&level0
      alter v{$path}1 dc = $&level1
      alter v{$path}2 dc = $&level2
      alter v{$path}3 dc = $&level3
      ac lin 1 28e9 28e9
      let s21_re = real(v(rfout))
      let s21_im = imag(v(rfout))
      echo "$path $sign $&code $&s21_re $&s21_im" >> gainlaw.txt
      let code = code + 1
    end
    alter vs$path dc = 0
    alter ve$path dc = 0
  end
  alter v{$path}0 dc = 0
  alter v{$path}1 dc = 0
  alter v{$path}2 dc = 0
  alter v{$path}3 dc = 0
end
.endc
.end
