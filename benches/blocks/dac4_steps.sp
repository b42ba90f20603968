* dac4 step error over the 16 codes, output held at the vga reference level
.param iu=80u

* SUPPLY, UNIT CURRENT AND LOAD STAND-INS
vdd vdd 0 {vdd}
vss vss 0 0
bunit iunit 0 i = {iu}*(temper+273.15)/300.15
vref ref 0 0.6
viout iout ref 0

* CODE STAND-INS
vb0 code0 0 0
vb1 code1 0 0
vb2 code2 0 0
vb3 code3 0 0

xdac iunit code0 code1 code2 code3 iout vdd vss dac4

.control
let vsup = @vdd[dc]
let current = vector(16)
let c = 0
while c < 16
  let c0 = c - 2*floor(c/2)
  let c1 = floor(c/2) - 2*floor(c/4)
  let c2 = floor(c/4) - 2*floor(c/8)
  let c3 = floor(c/8)
  alter vb0 = c0 * vsup
  alter vb1 = c1 * vsup
  alter vb2 = c2 * vsup
  alter vb3 = c3 * vsup
  op
  let io = i(viout)
  let current[c] = io
  destroy all
  let c = c + 1
end
let lsb = (current[15] - current[0]) / 15
let worst = 0
let c = 1
while c < 16
  let step = (current[c] - current[c - 1]) / lsb
  let error = abs(step - 1)
  if error > worst
    let worst = error
  end
  let c = c + 1
end
let lsb_ua = 1e6 * lsb
let full_ua = 1e6 * current[15]
echo "lsb_ua = $&lsb_ua"
echo "full_scale_ua = $&full_ua"
echo "step_error_max_lsb = $&worst"
.endc
.end
