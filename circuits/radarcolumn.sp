* ----------------------------------------------------------------------------
* radarcolumn.sp   One TDC column, analog blocks and control buffers
* ----------------------------------------------------------------------------
* The control logic sits outside this netlist. Its outputs arrive as logic
* levels (suffix _d) and reach the blocks through kit buffers, and done and
* the latch outputs go back to it with the column's buffered clock.

.subckt radarcolumn clk stop preset_d cal_d arm_d clr_n_d clr_last_n_d up_d dn_d
+ clk_ctl done
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32
+ vdd vss

* ---- Clock -----------------------------------------------------------------
xclk     clkb     clk      vdd vss sg13g2_buf_4
xclkctl  clk_ctl  clkb     vdd vss sg13g2_buf_1
cw_clkb  clkb     vss 10f                         $ wire load, 0.2 fF/um x 50 um

* ---- Control buffers -------------------------------------------------------
xbpre    preset     preset_d     vdd vss sg13g2_buf_1
xbcal    cal        cal_d        vdd vss sg13g2_buf_1
xbarm    arm        arm_d        vdd vss sg13g2_buf_1
xbclr    clr_n      clr_n_d      vdd vss sg13g2_buf_4   $ clears 31 latches
xbclrl   clr_last_n clr_last_n_d vdd vss sg13g2_buf_1
xbup     up         up_d         vdd vss sg13g2_buf_1
xbdn     dn         dn_d         vdd vss sg13g2_buf_1
cw_clr   clr_n      vss 20f                       $ wire load, 0.2 fF/um x 100 um along the line

* ---- Bias and loop ---------------------------------------------------------
xbias    nbias pbias            vdd vss bias_ref
xpump    up dn nbias pbias vloop vdd vss charge_pump
xfilter  vloop preset nbias     vdd vss loop_filter
xfollow  vloop vbias pbias      vdd vss vbias_buffer
cw_vbias vbias vss 20f                            $ wire load, 0.2 fF/um x 100 um along the line

* ---- Interval generator and line ------------------------------------------
xgen     clkb stop cal arm pulse done vdd vss interval_gen
xline    pulse vbias clr_n clr_last_n
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+ q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32
+ vdd vss shrink_line

* ---- Outputs to the control -----------------------------------------------
* wire load, 0.2 fF/um x 50 um to the control
cw_q1   q1   vss 10f
cw_q2   q2   vss 10f
cw_q3   q3   vss 10f
cw_q4   q4   vss 10f
cw_q5   q5   vss 10f
cw_q6   q6   vss 10f
cw_q7   q7   vss 10f
cw_q8   q8   vss 10f
cw_q9   q9   vss 10f
cw_q10  q10  vss 10f
cw_q11  q11  vss 10f
cw_q12  q12  vss 10f
cw_q13  q13  vss 10f
cw_q14  q14  vss 10f
cw_q15  q15  vss 10f
cw_q16  q16  vss 10f
cw_q17  q17  vss 10f
cw_q18  q18  vss 10f
cw_q19  q19  vss 10f
cw_q20  q20  vss 10f
cw_q21  q21  vss 10f
cw_q22  q22  vss 10f
cw_q23  q23  vss 10f
cw_q24  q24  vss 10f
cw_q25  q25  vss 10f
cw_q26  q26  vss 10f
cw_q27  q27  vss 10f
cw_q28  q28  vss 10f
cw_q29  q29  vss 10f
cw_q30  q30  vss 10f
cw_q31  q31  vss 10f
cw_q32  q32  vss 10f
.ends radarcolumn
