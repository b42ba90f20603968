* vecmod gain law against frequency: S21 from 26.5 to 29.5 GHz of the I path and the Q path alone, every code and sign
* The first Newton pass of an operating point does not converge on this macro, so every
* operating point goes straight to gmin stepping.
.option noopiter
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice

.include common/weights.spice

.control
shell rm -f gainlaw_frequency.txt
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
let point = 0
let hertz = 0
foreach path i q
  foreach sign 0 1
    let code = 0
    let vsign = vsup*$sign
    alter vs$path dc = $&vsign
    * each analysis keeps its plot, so the last one goes before the next
    while code lt 16
      destroy all
      * gt and lt, because ngspice reads > in a let as a redirection and sets enable to the code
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
      * seven points on the same operating point as the single one at 28 GHz
      ac lin 7 26.5e9 29.5e9
      let point = 0
      while point lt 7
        let hertz = real(frequency[point])
        let s21_re = real(v(rfout)[point])
        let s21_im = imag(v(rfout)[point])
        echo "$path $sign $&code $&hertz $&s21_re $&s21_im" >> gainlaw_frequency.txt
        let point = point + 1
      end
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
