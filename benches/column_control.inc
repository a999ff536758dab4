* ----------------------------------------------------------------------------
* column_control.inc   Column with tdc_control joined through d_cosim
* ----------------------------------------------------------------------------
* The including deck defines the model control (d_cosim with the path of the
* compiled control), drives clkcol, stop, rst_n, conv and fire, and feeds the
* column from vdd_col. It also drives the column's preset input, preset_col:
* from the control's preset_d through a 0 V source, or held low where the deck
* starts the loop node at its lock voltage.

* ---- Column ----------------------------------------------------------------
xcol    clkcol stop preset_col cal_d arm_d clr_n_d clr_last_n_d up_d dn_d clk_ctl done
+       q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16
+       q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32
+       vdd_col 0 radarcolumn

* ---- Control in d_cosim ----------------------------------------------------
* Every bridge and the co-simulation carry their delay explicitly, because
* XSPICE defaults to 1 ns.
ain     [done fire conv rst_n clk_ctl
+        q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17
+        q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1]
+       [done_d fire_d conv_d rst_d clk_d
+        q32_d q31_d q30_d q29_d q28_d q27_d q26_d q25_d q24_d q23_d q22_d q21_d q20_d q19_d q18_d q17_d
+        q16_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d] to_logic
.model  to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

alogic  [done_d fire_d conv_d rst_d clk_d
+        q32_d q31_d q30_d q29_d q28_d q27_d q26_d q25_d q24_d q23_d q22_d q21_d q20_d q19_d q18_d q17_d
+        q16_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d]
+       [preset_dd dn_dd up_dd clr_last_n_dd clr_n_dd arm_dd cal_dd err_d ovf_d valid_d
+        code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] control

aout    [preset_dd dn_dd up_dd clr_last_n_dd clr_n_dd arm_dd cal_dd]
+       [preset_d dn_d up_d clr_last_n_d clr_n_d arm_d cal_d] to_analog
.model  to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

* result probes, not loads of the column
aprobe  [err_d ovf_d valid_d code12_d code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+       [err ovf valid code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] to_analog

