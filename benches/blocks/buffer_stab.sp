* buffer: two-port stability from 0.1 to 100 GHz, ports at the buffer input and RFOUT

* PORTS
V1 src1 0 dc 0 ac 2
R1 src1 p1 50
Vsense p1 in 0
V2 src2 0 dc 0 ac 0
R2 src2 rfout 50

* BUFFER AND OUTPUT NETWORK
Vdd vdd 0 {vdd}
Bib vdd ib i = 100u*(temper+273.15)/300.15
Vstby stby 0 0
Xdut in out ib stby vdd 0 buffer
Xlo vdd out coil l=250p
Xco out rfout cap_cmim w=7e-6 l=7e-6 m=1

.control
ac dec 40 0.1e9 100e9
let s11 = v(p1) - 1
let s21 = v(rfout)
alter v1 acmag=0
alter v2 acmag=2
ac dec 40 0.1e9 100e9
let s22 = v(rfout) - 1
let s12 = v(p1)
let delta = ac1.s11*s22 - s12*ac1.s21
let mu_source = (1 - abs(ac1.s11)^2)/(abs(s22 - delta*conj(ac1.s11)) + abs(s12*ac1.s21))
let mu_load = (1 - abs(s22)^2)/(abs(ac1.s11 - delta*conj(s22)) + abs(s12*ac1.s21))
let mu_min = vecmin(mu_source)
let mu_output_min = vecmin(mu_load)
echo "mu_min = $&mu_min"
echo "mu_output_min = $&mu_output_min"
.endc
.end
