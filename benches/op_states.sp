* vecmod operating point in the 32 states: VGA headroom, buffer bias and hybrid termination
* The first Newton pass of an operating point does not converge on this macro, so every
* operating point goes straight to gmin stepping.
.option noopiter
.include common/supply.spice
.include common/rf_ports.spice
.include common/controls.spice
.include common/phase_static.spice
.include common/dut.spice

.control
let vce_min = 10
let term_max = 0
let state = 0
* each analysis keeps its plot, so the last one goes before the next
while state < 32
  destroy all
  .include common/set_state.ctl
  op
  * the selected transistor by sign: pair A's in+ device or pair B's in- device
  let emit_i = v(xdut.xanalog.xvgai.eap)
  if v(xdut.sign_i) > v(vdd)/2
    let emit_i = v(xdut.xanalog.xvgai.ebn)
  end
  let emit_q = v(xdut.xanalog.xvgaq.eap)
  if v(xdut.sign_q) > v(vdd)/2
    let emit_q = v(xdut.xanalog.xvgaq.ebn)
  end
  let vce_i = v(xdut.xanalog.vout_i) - emit_i
  let vce_q = v(xdut.xanalog.vout_q) - emit_q
  echo "state $&state vce_i $&vce_i vce_q $&vce_q"
  if vce_i < vce_min
    let vce_min = vce_i
  end
  if vce_q < vce_min
    let vce_min = vce_q
  end
  let term = abs(v(xdut.xanalog.xhyb.n4))/50
  if term > term_max
    let term_max = term
  end
  let state = state + 1
end
let vga_vce_min_v = vce_min
let termination_dc_ua = 1e6*term_max
let buffer_base_v = v(xdut.xanalog.xbuf.base)
let buffer_ic_ma = 1000*(@q.xdut.xanalog.xbuf.xq1.qnpn13g2[ic] + @q.xdut.xanalog.xbuf.xq2.qnpn13g2[ic])
echo "vga_vce_min_v = $&vga_vce_min_v"
echo "termination_dc_ua = $&termination_dc_ua"
echo "buffer_base_v = $&buffer_base_v"
echo "buffer_ic_ma = $&buffer_ic_ma"
.endc
.end
