* balun: compression of each output and of the difference at 28 GHz, against available input power
.param amp=0.01

* VGA INPUT STAND-IN
* One selected and one cut npn13G2 Nx=5, each behind its own 0.5 pF coupling cap.
.subckt vga_input in vdd vss
XC1 in base_on cap_cmim w=18.26e-6 l=18.26e-6 m=1
XQ1 coll base_on emit vss npn13G2 Nx=5
XR1 emit vss vss rsil w=2e-6 l=2.5e-6 m=1 b=0
R1 vdd coll 50
R2 base_on ref 2k
XQ2 ref ref emit_ref vss npn13G2 Nx=1
XR2 emit_ref vss vss rsil w=0.5e-6 l=2.5e-6 m=1 b=0
I1 vdd ref 300u
XC2 in base_off cap_cmim w=18.26e-6 l=18.26e-6 m=1
XQ3 vdd base_off vss vss npn13G2 Nx=5
R3 base_off vss 2k
.ends

* SOURCE
Vs src 0 dc 0 sin(0 {amp} 28e9)
Rs src rfin 50
Xchoke rfin 0 coil l=650p

* BALUN AND LOADS
Vdd vdd 0 {vdd}
Icb vdd ib_cb 25u
Ice vdd ib_ce 25u
Vstby stby 0 0
Xdut rfin outp outn ib_cb ib_ce stby vdd 0 balun
Xlp vdd outp coil l=278p
Xrp vdd outp 0 rppd w=2e-6 l=2.55e-6 m=1 b=0
Xln vdd outn coil l=272p
Xrn vdd outn 0 rppd w=2e-6 l=2.44e-6 m=1 b=0
Xvp1 outp vdd 0 vga_input
Xvp2 outp vdd 0 vga_input
Xvn1 outn vdd 0 vga_input
Xvn2 outn vdd 0 vga_input

.control
* Amplitudes are the open-circuit source peak, so the available input power is amp^2/400 W.
* Each level runs 6 ns and is read over its last 1.5 ns, after the bias nodes have moved.
let count = 10
let pins = vector(count)
let gains_p = vector(count)
let gains_n = vector(count)
let gains_d = vector(count)
let index = 0
foreach drive 0.02 0.06 0.1 0.14 0.18 0.22 0.26 0.3 0.36 0.42
  alterparam amp = $drive
  reset
  let drive_peak = $drive
  save outp outn
  tran 0.5p 6n 4.5n
  linearize v(outp) v(outn)
  let phase = 2*pi*28e9*time
  let pi_p = mean(v(outp)*cos(phase))
  let pq_p = mean(v(outp)*sin(phase))
  let pi_n = mean(v(outn)*cos(phase))
  let pq_n = mean(v(outn)*sin(phase))
  let peak_p = 2*sqrt(pi_p^2 + pq_p^2)
  let peak_n = 2*sqrt(pi_n^2 + pq_n^2)
  let peak_d = 2*sqrt((pi_p - pi_n)^2 + (pq_p - pq_n)^2)
  let pins[index] = 10*log10(drive_peak^2/400/1e-3)
  let gains_p[index] = 20*log10(peak_p/drive_peak)
  let gains_n[index] = 20*log10(peak_n/drive_peak)
  let gains_d[index] = 20*log10(peak_d/drive_peak)
  let index = index + 1
end

* Input power where each gain has fallen 1 dB from the smallest drive, by interpolation
let ip1db_p_dbm = pins[count-1]
let ip1db_n_dbm = pins[count-1]
let ip1db_dbm = pins[count-1]
let index = 1
let found_p = 0
let found_n = 0
let found_d = 0
while index < count
  if found_p = 0
    if gains_p[index] < gains_p[0] - 1
      let share = (gains_p[index-1] - gains_p[0] + 1)/(gains_p[index-1] - gains_p[index])
      let ip1db_p_dbm = pins[index-1] + share*(pins[index] - pins[index-1])
      let found_p = 1
    end
  end
  if found_n = 0
    if gains_n[index] < gains_n[0] - 1
      let share = (gains_n[index-1] - gains_n[0] + 1)/(gains_n[index-1] - gains_n[index])
      let ip1db_n_dbm = pins[index-1] + share*(pins[index] - pins[index-1])
      let found_n = 1
    end
  end
  if found_d = 0
    if gains_d[index] < gains_d[0] - 1
      let share = (gains_d[index-1] - gains_d[0] + 1)/(gains_d[index-1] - gains_d[index])
      let ip1db_dbm = pins[index-1] + share*(pins[index] - pins[index-1])
      let found_d = 1
    end
  end
  let index = index + 1
end
let gain_small_p_db = gains_p[0]
let gain_small_n_db = gains_n[0]
echo "gain_small_p_db = $&gain_small_p_db"
echo "gain_small_n_db = $&gain_small_n_db"
echo "ip1db_p_dbm = $&ip1db_p_dbm"
echo "ip1db_n_dbm = $&ip1db_n_dbm"
echo "ip1db_dbm = $&ip1db_dbm"
echo "ip1db_found = $&found_d"
print pins gains_p gains_n gains_d
.endc
.end
