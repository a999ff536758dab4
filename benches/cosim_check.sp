cosim_check: tdc_control in d_cosim with kit buffers
* ----------------------------------------------------------------------------
* cosim_check.sp   tdc_control through d_cosim at the analog nodes
* ----------------------------------------------------------------------------
.include benches/spad_pixel.sp

* ---- Supply and clock -------------------------------------------------------
vdd     vdd 0 {vdd}
vclock  clock_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
xclock  clk clock_source vdd 0 sg13g2_buf_1
cclk    clk 0 20f                                  $ estimated wire load, 0.2 fF/um x 100 um
xclkld  clk_load clk vdd 0 sg13g2_inv_1

* ---- Sequencer stand-ins -----------------------------------------------------
* rst_n rises at 20 ns, and latch 32 reads vanished until 150 ns and survivor after
vreset  reset_source 0 pwl(0 0 20n 0 20.05n {vdd})
xreset  rst_n reset_source vdd 0 sg13g2_buf_1
vlast   last_source 0 pwl(0 0 150n 0 150.05n {vdd})
xlast   therm32 last_source vdd 0 sg13g2_buf_1
vlow    low 0 0

* ---- Into the logic ----------------------------------------------------------
abits   [low low low rst_n clk therm32 low] [done_d fire_d conv_d rst_d clk_d therm32_d therm_low_d] to_logic
.model  to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

* ---- Control logic -----------------------------------------------------------
alogic  [done_d fire_d conv_d rst_d clk_d therm32_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d therm_low_d]
+       [preset_d dn_d up_d clr_last_n_d clr_n_d arm_d cal_d err_d ovf_d valid_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] control
.model  control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tdc_control.vvp"] delay=1p

* ---- Back to the analog blocks -----------------------------------------------
adrive  [preset_d dn_d up_d clr_last_n_d clr_n_d arm_d cal_d] [preset_b dn_b up_b clr_last_n_b clr_n_b arm_b cal_b] to_analog
.model  to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

xpreset preset     preset_b     vdd 0 sg13g2_buf_1
xdn     dn         dn_b         vdd 0 sg13g2_buf_1
xup     up         up_b         vdd 0 sg13g2_buf_1
xclrl   clr_last_n clr_last_n_b vdd 0 sg13g2_buf_1
xclr    clr_n      clr_n_b      vdd 0 sg13g2_buf_1
xarm    arm        arm_b        vdd 0 sg13g2_buf_1
xcal    cal        cal_b        vdd 0 sg13g2_buf_1

* next-stage loads, estimated wire load 0.2 fF/um x 50 um each
cpreset preset     0 10f
cdn     dn         0 10f
cup     up         0 10f
cclrl   clr_last_n 0 10f
cclr    clr_n      0 10f
carm    arm        0 10f
ccal    cal        0 10f
xldpre  preset_ld     preset     vdd 0 sg13g2_inv_1
xlddn   dn_ld         dn         vdd 0 sg13g2_inv_1
xldup   up_ld         up         vdd 0 sg13g2_inv_1
xldclrl clr_last_n_ld clr_last_n vdd 0 sg13g2_inv_1
xldclr  clr_n_ld      clr_n      vdd 0 sg13g2_inv_1
xldarm  arm_ld        arm        vdd 0 sg13g2_inv_1
xldcal  cal_ld        cal        vdd 0 sg13g2_inv_1

* ---- SPAD pixel front end ----------------------------------------------------
xpixel  stop vdd 0 spad_pixel t_photon=100n
cstop   stop 0 20f                                 $ estimated wire load, 0.2 fF/um x 100 um
xstopld stop_ld stop vdd 0 sg13g2_inv_1

.tran 10p 300n
.save v(clk) v(rst_n) v(therm32) v(preset) v(up) v(dn) v(cal) v(arm) v(clr_last_n) v(clr_n) v(stop) v(xpixel.avalanche)

.control
run

* ---- Pixel delay -------------------------------------------------------------
meas tran spad_delay trig v(xpixel.avalanche) val=0.6 rise=1 targ v(stop) val=0.6 rise=1
let spad_delay_ps = spad_delay * 1e12

* ---- Reset and calibration start ---------------------------------------------
meas tran preset_fall when v(preset)=0.6 fall=1
meas tran cal_rise    when v(cal)=0.6 rise=1
meas tran clk_at_cal  find v(clk) at=cal_rise
meas tran up_first    when v(up)=0.6 rise=1
meas tran up_fifth    when v(up)=0.6 rise=5
meas tran up_last     when v(up)=0.6 rise=last
meas tran up_rise2    when v(up)=0.6 rise=2
meas tran up_fall2    when v(up)=0.6 fall=2
meas tran dn_first    when v(dn)=0.6 rise=1
meas tran dn_fifth    when v(dn)=0.6 rise=5
meas tran dn_rise2    when v(dn)=0.6 rise=2
meas tran dn_fall2    when v(dn)=0.6 fall=2
meas tran preset_rise when v(preset)=0.6 rise=1
meas tran clr_last_low when v(clr_last_n)=0.6 fall=3
meas tran clr_last_high when v(clr_last_n)=0.6 rise=4
meas tran clk_first   when v(clk)=0.6 rise=1
meas tran clr_n_max   max v(clr_n) from=30n to=300n

let up_width_ns  = (up_fall2 - up_rise2) * 1e9
let dn_width_ns  = (dn_fall2 - dn_rise2) * 1e9
let slot_ns      = (up_fifth - up_first) / 4 * 1e9
let clr_last_ns  = (clr_last_high - clr_last_low) * 1e9
let release_ps   = (clr_last_high - clk_first - 5n * floor((clr_last_high - clk_first) / 5n)) * 1e12

* ---- Verdict -----------------------------------------------------------------
let ok = 1
if preset_fall < 20n or preset_fall > 40n
  let ok = 0
end
if clk_at_cal > 0.6 or cal_rise < preset_fall
  let ok = 0
end
if abs(up_width_ns - 5) > 0.1 or abs(dn_width_ns - 5) > 0.1
  let ok = 0
end
if abs(slot_ns - 10) > 0.1
  let ok = 0
end
if up_last > 165n or dn_first < 150n or dn_first > 165n
  let ok = 0
end
if abs(clr_last_ns - 5) > 0.1 or release_ps > 1000
  let ok = 0
end
if clr_n_max > 0.1 or preset_rise > 1n
  let ok = 0
end

echo "spad_delay_ps = $&spad_delay_ps"
echo "up_width_ns = $&up_width_ns"
echo "dn_width_ns = $&dn_width_ns"
echo "slot_ns = $&slot_ns"
echo "clr_last_ns = $&clr_last_ns"
echo "release_ps = $&release_ps"
echo "cosim_ok = $&ok"
.endc
.end
