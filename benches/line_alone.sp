shrink_line alone, open-loop lock voltage
* ----------------------------------------------------------------------------
* line_alone.sp   Open-loop lock voltage of the drawn line
* ----------------------------------------------------------------------------

.param tclk=5n toff=50p
.csparam half={vdd/2}

* Latch 32 is read about 3 ns after the latest set seen, 11.0 ns at ss_hot.
.csparam tcheck=13.9n tstop=14n
vdd   vdd   0 {vdd}

* vbias behind the follower's output resistance near 37 uA
vset  vset  0 0.7
rset  vset  vbias 1k

* Reference pulse of one period plus the latch threshold allowance, and
* the clears, through kit buffers. Each q carries its wire to the encoder.
vref  refs  0 pulse(0 {vdd} 1n 50p 50p {tclk + toff - 50p} 20n)
vclr  clrs  0 pwl(0 0 0.4n 0 0.45n {vdd})
xbin  in         refs vdd 0 sg13g2_buf_1
xbclr clr_n      clrs vdd 0 sg13g2_buf_2
xblst clr_last_n clrs vdd 0 sg13g2_buf_1

xline in vbias clr_n clr_last_n q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+     q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32
+     vdd 0 shrink_line
cq1  q1  0 10f
cq2  q2  0 10f
cq3  q3  0 10f
cq4  q4  0 10f
cq5  q5  0 10f
cq6  q6  0 10f
cq7  q7  0 10f
cq8  q8  0 10f
cq9  q9  0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f
cq16 q16 0 10f
cq17 q17 0 10f
cq18 q18 0 10f
cq19 q19 0 10f
cq20 q20 0 10f
cq21 q21 0 10f
cq22 q22 0 10f
cq23 q23 0 10f
cq24 q24 0 10f
cq25 q25 0 10f
cq26 q26 0 10f
cq27 q27 0 10f
cq28 q28 0 10f
cq29 q29 0 10f
cq30 q30 0 10f
cq31 q31 0 10f
cq32 q32 0 10f

.control
save v(in) v(q32)
let vanish = 0.4
let survive = 1.0
let step = 0
let q_end = 0
let delay = 0

* bisection on vbias to 5 mV, judged by latch 32
while step < 7
  let vb = (vanish + survive) / 2
  alter vset dc = $&vb
  tran 20p $&tstop
  meas tran q_end find v(q32) at=$&tcheck
  if q_end > half
    let survive = vb
    meas tran delay trig v(in) val=$&half rise=1 targ v(q32) val=$&half rise=1
  else
    let vanish = vb
  end
  let step = step + 1
end

meas tran in_width trig v(in) val=$&half rise=1 targ v(in) val=$&half fall=1
let lock = (vanish + survive) / 2
let width_ps = in_width * 1e12
let delay_ns = delay * 1e9
echo lock_vbias_v = $&lock
echo in_width_ps = $&width_ps
echo q32_delay_ns = $&delay_ns
.endc
.end
