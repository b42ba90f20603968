* buffer: output 1 dB compression at 28 GHz into 50 ohm
.param amp=0.01

* HYBRID PORT STAND-IN
Vh src 0 dc 0 sin(0 {amp} 28e9)
Rh src h3 50
Lh h3 0 260p
Vsense h3 in 0

* BUFFER AND OUTPUT NETWORK
Vdd vdd 0 {vdd}
Bib vdd ib i = 100u*(temper+273.15)/300.15
Vstby stby 0 0
Xdut in out ib stby vdd 0 buffer
Xlo vdd out coil l=250p
Xco out rfout cap_cmim w=7e-6 l=7e-6 m=1
Rl rfout 0 50

.control
* Amplitudes are the open-circuit source peak, so the available input power is amp^2/400 W.
let count = 10
let gains = vector(count)
let outputs = vector(count)
let index = 0
foreach drive 0.02 0.06 0.1 0.14 0.18 0.22 0.26 0.3 0.36 0.42
  alterparam amp = $drive
  reset
  let drive_peak = $drive
  tran 0.5p 3n 1.5n
  linearize v(rfout)
  let phase = 2*pi*28e9*time
  let in_phase = mean(v(rfout)*cos(phase))
  let quadrature = mean(v(rfout)*sin(phase))
  let peak = 2*sqrt(in_phase^2 + quadrature^2)
  let outputs[index] = 10*log10(peak^2/100/1e-3)
  let gains[index] = outputs[index] - 10*log10(drive_peak^2/400/1e-3)
  let index = index + 1
end

* Interpolate the output power where the gain has fallen 1 dB from the smallest drive.
let op1db_dbm = outputs[count-1]
let index = 1
let found = 0
while index < count
  if found = 0
    if gains[index] < gains[0] - 1
      let share = (gains[index-1] - gains[0] + 1)/(gains[index-1] - gains[index])
      let op1db_dbm = outputs[index-1] + share*(outputs[index] - outputs[index-1])
      let found = 1
    end
  end
  let index = index + 1
end
let gain_small_db = gains[0]
echo "gain_small_db = $&gain_small_db"
echo "op1db_dbm = $&op1db_dbm"
echo "op1db_found = $&found"
.endc
.end
