frame: the whole column from power-up, lock, dither and two conversions
* ----------------------------------------------------------------------------
* frame.sp   Whole-column frame run with the control in d_cosim
* ----------------------------------------------------------------------------
.include circuits/shrink_line.sp
.include circuits/radarcolumn.sp
.include benches/spad_pixel.sp

* ---- Timing ----------------------------------------------------------------
* Clock edges fall at 2.5 ns + n tclk at the source. The frame calibrates until
* the first conv, then converts a stop in the first period and one near the
* end of the range. With the preset centred at tt the loop locked at cycle 96.6
* there and 232.5 at ff_cold in run F, so conv at cycle 370 left 138 and 70
* slots of dither after lock, against the 40 needed; five slots of
* calibration run between the two conversions.
.param ramp    = 100n
.param release = 300n
.param conv1   = {2.5n + 370*tclk + 1n}
.param laser1  = {2.5n + 376*tclk}
.param conv2   = {2.5n + 392*tclk + 1n}
.param laser2  = {2.5n + 398*tclk}
.param photon1 = {laser1 + 2.0n}
.param photon2 = {laser2 + 1279.3n}
.param stoptime = {laser2 + 1300n}

* ---- Supply and clock ------------------------------------------------------
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
vcolumn vdd vdd_col 0
vclock  clock_source 0 pulse(0 {vdd} 2.5n 50p 50p {tclk/2-50p} {tclk})
rclock  clock_source clock_in 100
xclock  clkcol clock_in vdd 0 sg13g2_buf_4

* ---- Array sequencer -------------------------------------------------------
vreset  reset_source 0 pwl(0 0 {release} 0 {release+50p} {vdd})
xreset  rst_n reset_source vdd 0 sg13g2_buf_1
vconv   conv_source 0 pwl(0 0 {conv1} 0 {conv1+50p} {vdd} {conv1+12*tclk} {vdd} {conv1+12*tclk+50p} 0
+                          {conv2} 0 {conv2+50p} {vdd} {conv2+270*tclk} {vdd} {conv2+270*tclk+50p} 0)
xconv   conv conv_source vdd 0 sg13g2_buf_1
vfire   fire_source 0 pwl(0 0 {laser1-tclk+0.5n} 0 {laser1-tclk+0.55n} {vdd} {laser1+0.5n} {vdd} {laser1+0.55n} 0
+                          {laser2-tclk+0.5n} 0 {laser2-tclk+0.55n} {vdd} {laser2+0.5n} {vdd} {laser2+0.55n} 0)
xfire   fire fire_source vdd 0 sg13g2_buf_1

* ---- SPAD pixels on the column's stop line ---------------------------------
xpixel1 stop1 vdd 0 spad_pixel t_photon={photon1}
xpixel2 stop2 vdd 0 spad_pixel t_photon={photon2}
xstopor stop stop1 stop2 vdd 0 sg13g2_or2_1
cw_stop stop 0 20f                                $ wire load, 0.2 fF/um x 100 um

* ---- Column and control ---------------------------------------------------
.include benches/column_control.inc
.model  control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tdc_control.vvp"] delay=1p

.tran 20p {stoptime} 0 200p
.save v(clkcol) v(fire) v(conv) v(stop) v(valid) v(ovf) v(err)
+     v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
+     v(xcol.pulse) v(xcol.xline.tap16) v(xcol.up) v(xcol.dn) v(xcol.vloop) v(xcol.vbias)

.control
* The bridges make XSPICE cut trtol to 1 for the whole circuit, which doubles
* the time points. The analog default of 7 moved the reference widths by
* less than 1 ps.
set xtrtol=7
set filetype=binary
run
write frame.raw v(clkcol) v(fire) v(conv) v(stop) v(valid) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(xcol.pulse) v(xcol.xline.tap16) v(xcol.up) v(xcol.dn) v(xcol.vloop) v(xcol.vbias)
.endc
.end
