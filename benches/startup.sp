startup bias and starving-gate buffer after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp   Bias and vbias start-up under two supply ramps
* ----------------------------------------------------------------------------

.param tfast=1u tslow=20u

* ---- Fast ramp -------------------------------------------------------------
vsa   srca 0 pwl(0 0 {tfast} {vdd})
rsa   srca vdd_a 2
vria  vdd_a vrefa 0
vfia  vdd_a vfila 0
vbua  vdd_a vbufa 0
xrefa nbiasa pbiasa vrefa 0 bias_ref
xfila vloopa preseta nbiasa vfila 0 loop_filter
xbufa vloopa vbiasa pbiasa vbufa 0 vbias_buffer
xpba  preseta vdd_a vdd_a 0 sg13g2_buf_1
xila  al0 0 vdd_a 0 sg13g2_buf_1
xla1  al0 al1 vbiasa vdd_a 0 shrink_stage
xla2  al1 al2 vbiasa vdd_a 0 shrink_stage
xla3  al2 al3 vbiasa vdd_a 0 shrink_stage
xla4  al3 al4 vbiasa vdd_a 0 shrink_stage
xla5  al4 al5 vbiasa vdd_a 0 shrink_stage
xla6  al5 al6 vbiasa vdd_a 0 shrink_stage
xla7  al6 al7 vbiasa vdd_a 0 shrink_stage
xla8  al7 al8 vbiasa vdd_a 0 shrink_stage
xla9  al8 al9 vbiasa vdd_a 0 shrink_stage
xla10 al9 al10 vbiasa vdd_a 0 shrink_stage
xla11 al10 al11 vbiasa vdd_a 0 shrink_stage
xla12 al11 al12 vbiasa vdd_a 0 shrink_stage
xla13 al12 al13 vbiasa vdd_a 0 shrink_stage
xla14 al13 al14 vbiasa vdd_a 0 shrink_stage
xla15 al14 al15 vbiasa vdd_a 0 shrink_stage
xla16 al15 al16 vbiasa vdd_a 0 shrink_stage
xla17 al16 al17 vbiasa vdd_a 0 shrink_stage
xla18 al17 al18 vbiasa vdd_a 0 shrink_stage
xla19 al18 al19 vbiasa vdd_a 0 shrink_stage
xla20 al19 al20 vbiasa vdd_a 0 shrink_stage
xla21 al20 al21 vbiasa vdd_a 0 shrink_stage
xla22 al21 al22 vbiasa vdd_a 0 shrink_stage
xla23 al22 al23 vbiasa vdd_a 0 shrink_stage
xla24 al23 al24 vbiasa vdd_a 0 shrink_stage
xla25 al24 al25 vbiasa vdd_a 0 shrink_stage
xla26 al25 al26 vbiasa vdd_a 0 shrink_stage
xla27 al26 al27 vbiasa vdd_a 0 shrink_stage
xla28 al27 al28 vbiasa vdd_a 0 shrink_stage
xla29 al28 al29 vbiasa vdd_a 0 shrink_stage
xla30 al29 al30 vbiasa vdd_a 0 shrink_stage
xla31 al30 al31 vbiasa vdd_a 0 shrink_stage
xla32 al31 al32 vbiasa vdd_a 0 shrink_stage

* ---- Slow ramp -------------------------------------------------------------
vsb   srcb 0 pwl(0 0 {tslow} {vdd})
rsb   srcb vdd_b 2
vrib  vdd_b vrefb 0
vfib  vdd_b vfilb 0
vbub  vdd_b vbufb 0
xrefb nbiasb pbiasb vrefb 0 bias_ref
xfilb vloopb presetb nbiasb vfilb 0 loop_filter
xbufb vloopb vbiasb pbiasb vbufb 0 vbias_buffer
xpbb  presetb vdd_b vdd_b 0 sg13g2_buf_1
xilb  bl0 0 vdd_b 0 sg13g2_buf_1
xlb1  bl0 bl1 vbiasb vdd_b 0 shrink_stage
xlb2  bl1 bl2 vbiasb vdd_b 0 shrink_stage
xlb3  bl2 bl3 vbiasb vdd_b 0 shrink_stage
xlb4  bl3 bl4 vbiasb vdd_b 0 shrink_stage
xlb5  bl4 bl5 vbiasb vdd_b 0 shrink_stage
xlb6  bl5 bl6 vbiasb vdd_b 0 shrink_stage
xlb7  bl6 bl7 vbiasb vdd_b 0 shrink_stage
xlb8  bl7 bl8 vbiasb vdd_b 0 shrink_stage
xlb9  bl8 bl9 vbiasb vdd_b 0 shrink_stage
xlb10 bl9 bl10 vbiasb vdd_b 0 shrink_stage
xlb11 bl10 bl11 vbiasb vdd_b 0 shrink_stage
xlb12 bl11 bl12 vbiasb vdd_b 0 shrink_stage
xlb13 bl12 bl13 vbiasb vdd_b 0 shrink_stage
xlb14 bl13 bl14 vbiasb vdd_b 0 shrink_stage
xlb15 bl14 bl15 vbiasb vdd_b 0 shrink_stage
xlb16 bl15 bl16 vbiasb vdd_b 0 shrink_stage
xlb17 bl16 bl17 vbiasb vdd_b 0 shrink_stage
xlb18 bl17 bl18 vbiasb vdd_b 0 shrink_stage
xlb19 bl18 bl19 vbiasb vdd_b 0 shrink_stage
xlb20 bl19 bl20 vbiasb vdd_b 0 shrink_stage
xlb21 bl20 bl21 vbiasb vdd_b 0 shrink_stage
xlb22 bl21 bl22 vbiasb vdd_b 0 shrink_stage
xlb23 bl22 bl23 vbiasb vdd_b 0 shrink_stage
xlb24 bl23 bl24 vbiasb vdd_b 0 shrink_stage
xlb25 bl24 bl25 vbiasb vdd_b 0 shrink_stage
xlb26 bl25 bl26 vbiasb vdd_b 0 shrink_stage
xlb27 bl26 bl27 vbiasb vdd_b 0 shrink_stage
xlb28 bl27 bl28 vbiasb vdd_b 0 shrink_stage
xlb29 bl28 bl29 vbiasb vdd_b 0 shrink_stage
xlb30 bl29 bl30 vbiasb vdd_b 0 shrink_stage
xlb31 bl30 bl31 vbiasb vdd_b 0 shrink_stage
xlb32 bl31 bl32 vbiasb vdd_b 0 shrink_stage

* ---- Hold, vloop steps and line gain after preset release ------------------
* preset falls at 3 us, and the loop node then holds with the pump idle. A
* bench capacitor couples a step onto it at 3.5 us for the vbias time
* constant, and a second one at 6.6 us while the replica line carries 6 ns
* pulses every 10 ns, which gives the line's gain. The droop is taken from
* 10 us on, long after both steps. The 20 fF capacitor adds about 1% to the
* loop capacitor.
vsc   srcc 0 pwl(0 0 {tfast} {vdd})
rsc   srcc vdd_c 2
vric  vdd_c vrefc 0
vfic  vdd_c vfilc 0
vbuc  vdd_c vbufc 0
vpuc  vdd_c vpmpc 0
xrefc nbiasc pbiasc vrefc 0 bias_ref
xfilc vloopc presetc nbiasc vfilc 0 loop_filter
xbufc vloopc vbiasc pbiasc vbufc 0 vbias_buffer
xpmpc upc dnc nbiasc pbiasc vloopc vpmpc 0 charge_pump
vprc  princ 0 pwl(0 0 {tfast} {vdd} 3u {vdd} 3.0001u 0)
xpbc  presetc princ vdd_c 0 sg13g2_buf_1
xbuc  upc 0 vdd_c 0 sg13g2_buf_1
xbdc  dnc 0 vdd_c 0 sg13g2_buf_1
vkc   kick 0 pwl(0 0 3.5u 0 3.50005u 1 6.6u 1 6.60005u 2)
* Corners every 0.5 ns from 3.49 to 3.525 us keep the time points of the
* time-constant windows as close as under a 1 ns largest step.
vtick tick 0 pwl(0 0
+ 3.4900u 0 3.4905u 1 3.4910u 0 3.4915u 1 3.4920u 0 3.4925u 1 3.4930u 0 3.4935u 1
+ 3.4940u 0 3.4945u 1 3.4950u 0 3.4955u 1 3.4960u 0 3.4965u 1 3.4970u 0 3.4975u 1
+ 3.4980u 0 3.4985u 1 3.4990u 0 3.4995u 1 3.5000u 0 3.5005u 1 3.5010u 0 3.5015u 1
+ 3.5020u 0 3.5025u 1 3.5030u 0 3.5035u 1 3.5040u 0 3.5045u 1 3.5050u 0 3.5055u 1
+ 3.5060u 0 3.5065u 1 3.5070u 0 3.5075u 1 3.5080u 0 3.5085u 1 3.5090u 0 3.5095u 1
+ 3.5100u 0 3.5105u 1 3.5110u 0 3.5115u 1 3.5120u 0 3.5125u 1 3.5130u 0 3.5135u 1
+ 3.5140u 0 3.5145u 1 3.5150u 0 3.5155u 1 3.5160u 0 3.5165u 1 3.5170u 0 3.5175u 1
+ 3.5180u 0 3.5185u 1 3.5190u 0 3.5195u 1 3.5200u 0 3.5205u 1 3.5210u 0 3.5215u 1
+ 3.5220u 0 3.5225u 1 3.5230u 0 3.5235u 1 3.5240u 0 3.5245u 1 3.5250u 0)
rtick tick 0 1k
rkc   kick kickr 100
ckc   kickr vloopc 20f
vlc   linec 0 pulse(0 {vdd} 6.5u 50p 50p 6n 10n 16)
* The gain is taken on the bare stages, which have no tap latches and read
* about 15% below shrink_line (25.1 against 29.7 ps/mV at tt, one run of
* each). Pulses pass the first 17 stages only, so that tap 16 is loaded as in
* the line, and the other 15 rest on a static input to save run time.
xilc  cl0 linec vdd_c 0 sg13g2_buf_1
xlc1  cl0 cl1 vbiasc vdd_c 0 shrink_stage
xlc2  cl1 cl2 vbiasc vdd_c 0 shrink_stage
xlc3  cl2 cl3 vbiasc vdd_c 0 shrink_stage
xlc4  cl3 cl4 vbiasc vdd_c 0 shrink_stage
xlc5  cl4 cl5 vbiasc vdd_c 0 shrink_stage
xlc6  cl5 cl6 vbiasc vdd_c 0 shrink_stage
xlc7  cl6 cl7 vbiasc vdd_c 0 shrink_stage
xlc8  cl7 cl8 vbiasc vdd_c 0 shrink_stage
xlc9  cl8 cl9 vbiasc vdd_c 0 shrink_stage
xlc10 cl9 cl10 vbiasc vdd_c 0 shrink_stage
xlc11 cl10 cl11 vbiasc vdd_c 0 shrink_stage
xlc12 cl11 cl12 vbiasc vdd_c 0 shrink_stage
xlc13 cl12 cl13 vbiasc vdd_c 0 shrink_stage
xlc14 cl13 cl14 vbiasc vdd_c 0 shrink_stage
xlc15 cl14 cl15 vbiasc vdd_c 0 shrink_stage
xlc16 cl15 cl16 vbiasc vdd_c 0 shrink_stage
xlc17 cl16 cl17 vbiasc vdd_c 0 shrink_stage
xirc  cr17 0 vdd_c 0 sg13g2_buf_1
xlc18 cr17 cr18 vbiasc vdd_c 0 shrink_stage
xlc19 cr18 cr19 vbiasc vdd_c 0 shrink_stage
xlc20 cr19 cr20 vbiasc vdd_c 0 shrink_stage
xlc21 cr20 cr21 vbiasc vdd_c 0 shrink_stage
xlc22 cr21 cr22 vbiasc vdd_c 0 shrink_stage
xlc23 cr22 cr23 vbiasc vdd_c 0 shrink_stage
xlc24 cr23 cr24 vbiasc vdd_c 0 shrink_stage
xlc25 cr24 cr25 vbiasc vdd_c 0 shrink_stage
xlc26 cr25 cr26 vbiasc vdd_c 0 shrink_stage
xlc27 cr26 cr27 vbiasc vdd_c 0 shrink_stage
xlc28 cr27 cr28 vbiasc vdd_c 0 shrink_stage
xlc29 cr28 cr29 vbiasc vdd_c 0 shrink_stage
xlc30 cr29 cr30 vbiasc vdd_c 0 shrink_stage
xlc31 cr30 cr31 vbiasc vdd_c 0 shrink_stage
xlc32 cr31 cr32 vbiasc vdd_c 0 shrink_stage

.option method=gear reltol=1e-4

.control
save v(vbiasa) v(vbiasb) v(vbiasc) v(vloopb) v(vloopc) v(xfilb.vpre) v(vdd_b) v(vdd_c)
+ v(cl0) v(cl16)
+ i(vria) i(vrib) i(vfib) i(vbub) i(vric) i(vfic) i(vbuc) i(vpuc)
* A 5 ns largest step, where nothing moves, took 234 s against 466 s at 1 ns
* at tt, with the same figures to three digits there, and settle times 2 ns
* apart at ss_hot, ff_cold and ss_cold. The settle times are read to the time
* points, which lie closer while the bias still moves.
tran 1n 24u 0 5n

* settling after each ramp
let tol = 0.01
meas tran vfin_a avg v(vbiasa) from=23u to=24u
meas tran vfin_b avg v(vbiasb) from=23u to=24u
meas tran ifin_a avg i(vria) from=23u to=24u
meas tran ifin_b avg i(vrib) from=23u to=24u
let out_a = (abs(v(vbiasa) - vfin_a) gt tol*vfin_a) * time
let out_b = (abs(v(vbiasb) - vfin_b) gt tol*vfin_b) * time
let settle_a = (vecmax(out_a) - 1u) * 1e9
let settle_b = (vecmax(out_b) - 20u) * 1e9
if settle_a lt 0
  let settle_a = 0
end
if settle_b lt 0
  let settle_b = 0
end

* A reference left in its zero-current state draws only its start-up
* pull-up's tens of nA against about 2 uA when running, and vbias then settles
* without a bias behind it. Such a ramp has not settled at all and counts as
* the whole window after it.
if abs(ifin_a) lt 0.2u
  echo "fast ramp: reference stuck at $&ifin_a A"
  let settle_a = (24u - 1u) * 1e9
end
if abs(ifin_b) lt 0.2u
  echo "slow ramp: reference stuck at $&ifin_b A"
  let settle_b = (24u - 20u) * 1e9
end
let settle = settle_a
if settle_b gt settle_a
  let settle = settle_b
end
echo "settle_fast_ns = $&settle_a"
echo "settle_slow_ns = $&settle_b"
echo "settle_ns = $&settle"

* preset level
meas tran vpreset_v avg v(xfilb.vpre) from=23u to=24u
meas tran vloop_preset_v avg v(vloopb) from=23u to=24u
meas tran vbias_preset_v avg v(vbiasb) from=23u to=24u

* vbias time constant
meas tran vb_before avg v(vbiasc) from=3.49u to=3.5u
meas tran vb_after avg v(vbiasc) from=3.515u to=3.52u
let vb63 = vb_before + 0.632*(vb_after - vb_before)
meas tran t63 when v(vbiasc)=vb63 rise=1 from=3.5u
let tau_vbias_ns = (t63 - 3.5u - 25p) * 1e9
let vbias_step_mv = (vb_after - vb_before) * 1e3
echo "tau_vbias_ns = $&tau_vbias_ns"
echo "vbias_step_mv = $&vbias_step_mv"

* branch currents and power, preset high
meas tran iref avg i(vrib) from=23u to=24u
meas tran ifil avg i(vfib) from=23u to=24u
meas tran ibuf avg i(vbub) from=23u to=24u
let ref_ua = iref * 1e6
let filter_preset_ua = ifil * 1e6
let buffer_ua = ibuf * 1e6
let preset_power_uw = (iref + ifil + ibuf) * v(vdd_b)[length(v(vdd_b)) - 1] * 1e6
echo "ref_ua = $&ref_ua"
echo "filter_preset_ua = $&filter_preset_ua"
echo "buffer_ua = $&buffer_ua"
echo "preset_power_uw = $&preset_power_uw"

* loop power in operation, preset low
meas tran irefc avg i(vric) from=5u to=6u
meas tran ifilc avg i(vfic) from=5u to=6u
meas tran ibufc avg i(vbuc) from=5u to=6u
meas tran ipmpc avg i(vpuc) from=5u to=6u
let filter_ua = ifilc * 1e6
let pump_ua = ipmpc * 1e6
let loop_power_uw = (irefc + ifilc + ibufc + ipmpc) * v(vdd_c)[length(v(vdd_c)) - 1] * 1e6
echo "filter_ua = $&filter_ua"
echo "pump_ua = $&pump_ua"
echo "loop_power_uw = $&loop_power_uw"

* loop-node droop over a 1.3 us hold
meas tran vloop_start avg v(vloopc) from=9.99u to=10.01u
meas tran vloop_end avg v(vloopc) from=11.29u to=11.31u
meas tran vbias_start avg v(vbiasc) from=9.99u to=10.01u
meas tran vbias_end avg v(vbiasc) from=11.29u to=11.31u
let droop_mv = (vloop_end - vloop_start) * 1e3
let droop_vbias_mv = (vbias_end - vbias_start) * 1e3
echo "droop_mv = $&droop_mv"
echo "droop_vbias_mv = $&droop_vbias_mv"

* line gain
* Each window holds four pulse periods and starts 1 ns before a pulse, where
* the input and tap 16 are both low, after six pulses that let the line's own
* switching settle. A pulse width is the window's mean voltage over the
* supply, and the line length is twice the shrink to tap 16.
meas tran supply_c avg v(vdd_c) from=6.559u to=6.599u
meas tran input_before avg v(cl0) from=6.559u to=6.599u
meas tran tap_before avg v(cl16) from=6.559u to=6.599u
meas tran input_after avg v(cl0) from=6.619u to=6.659u
meas tran tap_after avg v(cl16) from=6.619u to=6.659u
meas tran gain_vbias_before avg v(vbiasc) from=6.559u to=6.599u
meas tran gain_vbias_after avg v(vbiasc) from=6.619u to=6.659u
let line_before = 2 * 10n * (input_before - tap_before) / supply_c
let line_after = 2 * 10n * (input_after - tap_after) / supply_c
let line_gain = (line_after - line_before) / (gain_vbias_after - gain_vbias_before)
let line_ns = line_before * 1e9
let line_gain_ps_per_mv = line_gain * 1e9
let droop_ps = abs(line_gain * (vbias_end - vbias_start)) * 1e12
echo "line_ns = $&line_ns"
echo "line_gain_ps_per_mv = $&line_gain_ps_per_mv"
echo "droop_ps = $&droop_ps"
.endc
.end
