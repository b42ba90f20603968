* vga gain at code 15 and 28 GHz in both signs, inside the analog macro between the balun and the hybrid

* SUPPLY, REFERENCE AND RF PORTS
* The tester's IREF source and 50 ohm at both RF ports, as in the macro testbenches.
vdd vdd 0 {vdd}
iref 0 iref 50u
rref iref 0 1meg
cref iref 0 1p
vrf rfs 0 dc 0 ac 2
rsource rfs rfin 50
rload rfout 0 50

* CONTROLS
* The I weight at code 15 in the sign under test, the Q weight off, balance word at mid.
vsign sign_i 0 0
ven_i en_i 0 {vdd}
vci0 ci0 0 {vdd}
vci1 ci1 0 {vdd}
vci2 ci2 0 {vdd}
vci3 ci3 0 {vdd}
vsq sign_q 0 0
veq en_q 0 0
vcq0 cq0 0 0
vcq1 cq1 0 0
vcq2 cq2 0 0
vcq3 cq3 0 0
vstby stby 0 0
vbal0 bal0 0 0
vbal1 bal1 0 0
vbal2 bal2 0 0
vbal3 bal3 0 0
vbal4 bal4 0 {vdd}
vdet det_en 0 0
rsample sample 0 1k
rstrobe strobe 0 1k
ccmp cmp_out 0 5f

* CONTROL BUFFERS
Xbstby stby_int stby vdd 0 sg13g2_buf_4

* BIAS
Xbias iref stby_int bal0 bal1 bal2 bal3 bal4 det_en ib_cb ib_ce ib_buf iu_i iu_q ibf_i ibf_q ib_det ib_cmp
+ vdd 0 bias

* BALUN
Xchoke rfin 0 coil l=650p
Xbalun rfin bp bn ib_cb ib_ce stby_int vdd 0 balun
* outp and outn loads differ by a few pH to centre the imbalance over the corners
Xlbp vdd bp coil l=278p
Xrbp vdd bp 0 rppd w=2e-6 l=2.55e-6 m=1 b=0
Xlbn vdd bn coil l=272p
Xrbn vdd bn 0 rppd w=2e-6 l=2.44e-6 m=1 b=0

* WEIGHTING VGAS
Xdaci iu_i ci0 ci1 ci2 ci3 idac_i vdd 0 dac4
Xdacq iu_q cq0 cq1 cq2 cq3 idac_q vdd 0 dac4
Xvgai bp bn vout_i idac_i sign_i en_i ibf_i stby_int vdd 0 vga
Xvgaq bp bn vout_q idac_q sign_q en_q ibf_q stby_int vdd 0 vga
* coil and 44 ohm in series to VDD present about 47 ohm to each hybrid port
Xlvi vout_i load_i coil l=150p
Xrvi load_i vdd 0 rppd w=6e-6 l=0.75e-6 m=1 b=0
Xlvq vout_q load_q coil l=150p
Xrvq load_q vdd 0 rppd w=6e-6 l=0.75e-6 m=1 b=0

* QUADRATURE HYBRID
Xhyb vout_i vout_q hout 0 hybrid

* OUTPUT BUFFER
Xbuf hout bout ib_buf stby_int vdd 0 buffer
Xlbuf vdd bout coil l=250p
Xcout bout rfout cap_cmim w=7e-6 l=7e-6 m=1

* TRIM SENSING
Xdet rfout sample live held ib_det vdd 0 detector
Xcmp live held strobe cmp_out ib_cmp vdd 0 comparator
.nodeset v(xbias.na)=0.75 v(xbias.nb)=0.73 v(xbias.ea)=0.09 v(xbias.eb)=0.085

.control
let vsup = @vdd[dc]
let worst = 1000
let sel = 0
while sel < 2
  alter vsign = sel * vsup
  op
  ac lin 1 28e9 28e9
  let gdb = db(v(vout_i)/(v(bp) - v(bn)))
  echo "gain_db_c15_s$&sel = $&gdb"
  if gdb < worst
    let worst = gdb
  end
  destroy all
  let sel = sel + 1
end
echo "gain_db_c15 = $&worst"
.endc
.end
