* bias cell balance dac, iu_q against iu_i over the 32 words, in dB of current
.param tw=40n

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 50u
Rref iref 0 1meg

* WORD COUNTER THROUGH KIT BUFFERS
Vb0 b0 0 pulse(0 {vdd} {tw} 50p 50p {tw-50p} {2*tw})
Vb1 b1 0 pulse(0 {vdd} {2*tw} 50p 50p {2*tw-50p} {4*tw})
Vb2 b2 0 pulse(0 {vdd} {4*tw} 50p 50p {4*tw-50p} {8*tw})
Vb3 b3 0 pulse(0 {vdd} {8*tw} 50p 50p {8*tw-50p} {16*tw})
Vb4 b4 0 pulse(0 {vdd} {16*tw} 50p 50p {16*tw-50p} {32*tw})
Xb0 bal0 b0 vddd 0 sg13g2_buf_2
Xb1 bal1 b1 vddd 0 sg13g2_buf_2
Xb2 bal2 b2 vddd 0 sg13g2_buf_2
Xb3 bal3 b3 vddd 0 sg13g2_buf_2
Xb4 bal4 b4 vddd 0 sg13g2_buf_2
Xbs stby 0 vddd 0 sg13g2_buf_2
Xbd det_en 0 vddd 0 sg13g2_buf_2

Xdut iref stby bal0 bal1 bal2 bal3 bal4 det_en ib_cb ib_ce ib_buf iu_i iu_q ibf_i ibf_q ib_det ib_cmp vdd 0 bias

* SOURCED LOADS
Xqcb ib_cb ib_cb 0 0 npn13G2 Nx=1
Xqce ib_ce ib_ce 0 0 npn13G2 Nx=1
Xqbuf ib_buf ib_buf 0 0 npn13G2 Nx=1
Xqdet ib_det ib_det 0 0 npn13G2 Nx=1
Xqcmp ib_cmp ib_cmp 0 0 npn13G2 Nx=1

* SUNK LOADS
Vmii nii iu_i 0
Vmiq niq iu_q 0
Xpii nii nii vddl vddl sg13_lv_pmos w=8u l=0.5u ng=4 as=1.45p ad=1.45p ps=11.5u pd=11.5u
Xpiq niq niq vddl vddl sg13_lv_pmos w=8u l=0.5u ng=4 as=1.45p ad=1.45p ps=11.5u pd=11.5u
Xpfi ibf_i ibf_i vddl vddl sg13_lv_pmos w=20u l=0.5u ng=10 as=3.2p ad=3.2p ps=25u pd=25u
Xpfq ibf_q ibf_q vddl vddl sg13_lv_pmos w=20u l=0.5u ng=10 as=3.2p ad=3.2p ps=25u pd=25u

.control
tran 0.2n 1280n
let ratio = vector(32)
let word = 0
while word < 32
  let t2 = (word+1)*40e-9-1e-9
  let t1 = t2-8e-9
  meas tran iq avg i(vmiq) from=$&t1 to=$&t2
  meas tran ii avg i(vmii) from=$&t1 to=$&t2
  let ratio[word] = iq/ii
  let r = ratio[word]
  echo "ratio_w$&word = $&r"
  if word = 16
    let v = ii*1e6
    echo "iu_i_ua = $&v"
  end
  let word = word+1
end
let step = vector(31)
let word = 1
while word < 32
  let step[word-1] = 20*log10(ratio[word]/ratio[word-1])
  let word = word+1
end
let in_order = 0
let word = 0
while word < 31
  if step[word] > 0
    let in_order = in_order + 1
  end
  let word = word + 1
end
echo "steps_in_order = $&in_order"
let smin = minimum(step)
let smax = maximum(step)
let smean = mean(step)
let r0 = ratio[0]
let r16 = ratio[16]
let r31 = ratio[31]
let d0 = 20*log10(r0/r16)
let d16 = 20*log10(r16)
let d31 = 20*log10(r31/r16)
echo "ratio_word0 = $&r0"
echo "ratio_word16 = $&r16"
echo "ratio_word31 = $&r31"
echo "range_word0_db = $&d0"
echo "iq_over_ii_word16_db = $&d16"
echo "range_word31_db = $&d31"
echo "step_min_db = $&smin"
echo "step_max_db = $&smax"
echo "step_mean_db = $&smean"

* WORST STEP, NEGATIVE MEANS NOT MONOTONIC
let worst = smax
if abs(smin) > smax
  let worst = smin
end
if smin < 0
  let worst = smin
end
echo "step_worst_db = $&worst"
.endc
.end
