* vecmod decision: detector, hold capacitor and comparator judging one trim state against the other

* SUPPLY AND STAND-IN BIAS
* Both currents stand in for the bias cell's ib_det and ib_cmp, flat mirrors of IREF at 20 uA.
Vdd vdd 0 {vdd}
Iib_det vdd ib_det 20u
Iib_cmp vdd ib_cmp 20u

* TONE AT RFOUT, 50 OHM SOURCE AND LOAD
* v(amp) is the tone's peak at RFOUT in volts, written by the bench for each state.
Brf src 0 v=2*v(amp)*sin(2*pi*28e9*time)
Rsrc src rfout 50
Rload rfout 0 50

* SAMPLE AND STROBE FROM KIT BUFFERS, AS FROM THE LOGIC'S FLOPS
Xbsmp sample smp vdd 0 sg13g2_buf_2
Xbstb strobe stb vdd 0 sg13g2_buf_2

* TRIM SENSING, CONNECTED AS IN THE MACRO
Xdet rfout sample live held ib_det vdd 0 detector
Xcmp live held strobe cmp_out ib_cmp vdd 0 comparator
Ccmp cmp_out 0 5f
.end
