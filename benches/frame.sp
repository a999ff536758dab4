frame: the whole column from power-up, lock, dither and three conversions
* ----------------------------------------------------------------------------
* frame.sp   Whole-column frame run with the control in d_cosim
* ----------------------------------------------------------------------------
.include circuits/shrink_line.sp
.include circuits/radarcolumn.sp
.include benches/spad_pixel.sp

* ---- Timing ----------------------------------------------------------------
* Clock edge n rises at 2.5 ns + n tclk at the source. rst_n rises at the end
* of the ramp, and frame_post finds the preset release on the preset net.
*
*   event                          edge
*   preset release                 53 with the control of this revision
*   conv rises (1 ns after)        293, 312, 333
*   probe starts                   294, 313, 334
*   laser edge                     299, 318, 339
*   stop ended                     300, 320 or 321, 341
*   valid rises                    303, 323 or 324, 344
*   conv falls (1 ns after)        303, 324, 344
*   first slot after conversion    305, 326, 346
*   end of run                     350 tclk, 1.75 us
*
* Forty dither slots do not fit between a lock near cycle 250 and the first
* conversion, so the dither window also takes the probes and the calibrating
* slots between conversions, and leaves out every first slot after a
* conversion. Forty slots then fit for a lock up to about cycle 232.
* conv falls on the edge after valid, so that each first slot after a
* conversion lands at a known phase and the next probe starts on the edge that
* registers conv.
.param ramp      = 100n
.param laser1    = {2.5n + 299*tclk}
.param laser2    = {2.5n + 318*tclk}
.param laser3    = {2.5n + 339*tclk}
.param conv1     = {laser1 - 6*tclk + 1n}
.param conv2     = {laser2 - 6*tclk + 1n}
.param conv3     = {laser3 - 6*tclk + 1n}
.param conv_end1 = {laser1 + 4*tclk + 1n}
.param conv_end2 = {laser2 + 6*tclk + 1n}
.param conv_end3 = {laser3 + 5*tclk + 1n}
.param stoptime  = {350*tclk}

* ---- Stop placement --------------------------------------------------------
* The stop of conversion 2 lands 50 ps before the clkcol edge two periods
* after its laser edge, and that of conversion 3 50 ps after the edge one
* period after. The pixel path less the clock buffer runs from 0.20 to 0.55 ns
* over the corners, so the photon times are offset by the corner's supply.
* The offsets come from the pixels, the OR tree and the clock buffer alone,
* plus the 20 to 24 ps that the whole column added at tt, scaled by the
* corner's delay. The two slow corners share the mean of theirs (21 ps
* either side).
.param lead2     = {vdd < 1.14 ? 553p : (vdd > 1.26 ? 256p : 363p)}
.param lead3     = {vdd < 1.14 ? 461p : (vdd > 1.26 ? 217p : 305p)}
.param photon1   = {laser1 + 2.0n}
.param photon2   = {laser2 + 2*tclk - 50p - lead2}
.param photon3   = {laser3 + tclk + 50p - lead3}

* ---- Supply and clock ------------------------------------------------------
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
vcolumn vdd vdd_col 0
vclock  clock_source 0 pulse(0 {vdd} 2.5n 50p 50p {tclk/2-50p} {tclk})
rclock  clock_source clock_in 100
xclock  clkcol clock_in vdd 0 sg13g2_buf_4

* ---- Array sequencer -------------------------------------------------------
vreset  reset_source 0 pwl(0 0 {ramp} 0 {ramp+50p} {vdd})
xreset  rst_n reset_source vdd 0 sg13g2_buf_1
vconv   conv_source 0 pwl(0 0 {conv1} 0 {conv1+50p} {vdd} {conv_end1} {vdd} {conv_end1+50p} 0
+                          {conv2} 0 {conv2+50p} {vdd} {conv_end2} {vdd} {conv_end2+50p} 0
+                          {conv3} 0 {conv3+50p} {vdd} {conv_end3} {vdd} {conv_end3+50p} 0)
xconv   conv conv_source vdd 0 sg13g2_buf_1
vfire   fire_source 0 pwl(0 0 {laser1-tclk+0.5n} 0 {laser1-tclk+0.55n} {vdd} {laser1+0.5n} {vdd} {laser1+0.55n} 0
+                          {laser2-tclk+0.5n} 0 {laser2-tclk+0.55n} {vdd} {laser2+0.5n} {vdd} {laser2+0.55n} 0
+                          {laser3-tclk+0.5n} 0 {laser3-tclk+0.55n} {vdd} {laser3+0.5n} {vdd} {laser3+0.55n} 0)
xfire   fire fire_source vdd 0 sg13g2_buf_1

* ---- SPAD pixels on the column's stop line ---------------------------------
xpixel1 stop1 vdd 0 spad_pixel t_photon={photon1}
xpixel2 stop2 vdd 0 spad_pixel t_photon={photon2}
xpixel3 stop3 vdd 0 spad_pixel t_photon={photon3}
xstopa  stop12 stop1 stop2 vdd 0 sg13g2_or2_1
xstopb  stop stop12 stop3 vdd 0 sg13g2_or2_1
cw_stop stop 0 20f                                $ wire load, 0.2 fF/um x 100 um

* ---- Column and control ---------------------------------------------------
.include benches/column_control.inc
vpreset preset_col preset_d 0                     $ the control presets the loop node
.model  control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tdc_control.vvp"] delay=1p

.tran 20p {stoptime} 0 200p
.save v(clkcol) v(fire) v(conv) v(stop) v(valid) v(ovf) v(err)
+     v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
+     v(xcol.preset) v(xcol.pulse) v(xcol.xline.tap16) v(xcol.up) v(xcol.dn) v(xcol.vloop) v(xcol.vbias)

.control
* The bridges make XSPICE cut trtol to 1 for the whole circuit, which doubles
* the time points. The analog default of 7 moved the reference widths by
* less than 1 ps.
set xtrtol=7
set filetype=binary
run
write frame.raw v(clkcol) v(fire) v(conv) v(stop) v(valid) v(ovf) v(err) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12) v(xcol.preset) v(xcol.pulse) v(xcol.xline.tap16) v(xcol.up) v(xcol.dn) v(xcol.vloop) v(xcol.vbias)
.endc
.end
