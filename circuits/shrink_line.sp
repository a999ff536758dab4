* ----------------------------------------------------------------------------
* shrink_line.sp   32-stage shrinking line with tap latches
* ----------------------------------------------------------------------------
.subckt shrink_line in vbias clr_n clr_last_n q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 vdd vss

* stages
xs1  in    tap1  vbias vdd vss shrink_stage
xs2  tap1  tap2  vbias vdd vss shrink_stage
xs3  tap2  tap3  vbias vdd vss shrink_stage
xs4  tap3  tap4  vbias vdd vss shrink_stage
xs5  tap4  tap5  vbias vdd vss shrink_stage
xs6  tap5  tap6  vbias vdd vss shrink_stage
xs7  tap6  tap7  vbias vdd vss shrink_stage
xs8  tap7  tap8  vbias vdd vss shrink_stage
xs9  tap8  tap9  vbias vdd vss shrink_stage
xs10 tap9  tap10 vbias vdd vss shrink_stage
xs11 tap10 tap11 vbias vdd vss shrink_stage
xs12 tap11 tap12 vbias vdd vss shrink_stage
xs13 tap12 tap13 vbias vdd vss shrink_stage
xs14 tap13 tap14 vbias vdd vss shrink_stage
xs15 tap14 tap15 vbias vdd vss shrink_stage
xs16 tap15 tap16 vbias vdd vss shrink_stage
xs17 tap16 tap17 vbias vdd vss shrink_stage
xs18 tap17 tap18 vbias vdd vss shrink_stage
xs19 tap18 tap19 vbias vdd vss shrink_stage
xs20 tap19 tap20 vbias vdd vss shrink_stage
xs21 tap20 tap21 vbias vdd vss shrink_stage
xs22 tap21 tap22 vbias vdd vss shrink_stage
xs23 tap22 tap23 vbias vdd vss shrink_stage
xs24 tap23 tap24 vbias vdd vss shrink_stage
xs25 tap24 tap25 vbias vdd vss shrink_stage
xs26 tap25 tap26 vbias vdd vss shrink_stage
xs27 tap26 tap27 vbias vdd vss shrink_stage
xs28 tap27 tap28 vbias vdd vss shrink_stage
xs29 tap28 tap29 vbias vdd vss shrink_stage
xs30 tap29 tap30 vbias vdd vss shrink_stage
xs31 tap30 tap31 vbias vdd vss shrink_stage
xs32 tap31 tap32 vbias vdd vss shrink_stage

* Dummy stage at the row end. It loads tap32 as every other tap is loaded,
* so the last stage shrinks like the rest.
xs33 tap32 tap33 vbias vdd vss shrink_stage
cw_tap33 tap33 vss 2f

* tap latches
xl1  tap1  clr_n      q1  vdd vss tap_latch
xl2  tap2  clr_n      q2  vdd vss tap_latch
xl3  tap3  clr_n      q3  vdd vss tap_latch
xl4  tap4  clr_n      q4  vdd vss tap_latch
xl5  tap5  clr_n      q5  vdd vss tap_latch
xl6  tap6  clr_n      q6  vdd vss tap_latch
xl7  tap7  clr_n      q7  vdd vss tap_latch
xl8  tap8  clr_n      q8  vdd vss tap_latch
xl9  tap9  clr_n      q9  vdd vss tap_latch
xl10 tap10 clr_n      q10 vdd vss tap_latch
xl11 tap11 clr_n      q11 vdd vss tap_latch
xl12 tap12 clr_n      q12 vdd vss tap_latch
xl13 tap13 clr_n      q13 vdd vss tap_latch
xl14 tap14 clr_n      q14 vdd vss tap_latch
xl15 tap15 clr_n      q15 vdd vss tap_latch
xl16 tap16 clr_n      q16 vdd vss tap_latch
xl17 tap17 clr_n      q17 vdd vss tap_latch
xl18 tap18 clr_n      q18 vdd vss tap_latch
xl19 tap19 clr_n      q19 vdd vss tap_latch
xl20 tap20 clr_n      q20 vdd vss tap_latch
xl21 tap21 clr_n      q21 vdd vss tap_latch
xl22 tap22 clr_n      q22 vdd vss tap_latch
xl23 tap23 clr_n      q23 vdd vss tap_latch
xl24 tap24 clr_n      q24 vdd vss tap_latch
xl25 tap25 clr_n      q25 vdd vss tap_latch
xl26 tap26 clr_n      q26 vdd vss tap_latch
xl27 tap27 clr_n      q27 vdd vss tap_latch
xl28 tap28 clr_n      q28 vdd vss tap_latch
xl29 tap29 clr_n      q29 vdd vss tap_latch
xl30 tap30 clr_n      q30 vdd vss tap_latch
xl31 tap31 clr_n      q31 vdd vss tap_latch
xl32 tap32 clr_last_n q32 vdd vss tap_latch_last

* The other three row ends hold dummy units, and xs33 shares its unit with
* a dummy latch. They are tied to vdd, so that each rests in a fixed state.
xsd1  vdd   dtap1 vdd vdd vss shrink_stage
xsd2  vdd   dtap2 vdd vdd vss shrink_stage
xsd3  vdd   dtap3 vdd vdd vss shrink_stage
xld1  dtap1 vdd   dq1  vdd vss tap_latch
xld2  dtap2 vdd   dq2  vdd vss tap_latch
xld3  dtap3 vdd   dq3  vdd vss tap_latch
xld33 vdd   vdd   dq33 vdd vss tap_latch

* Estimated wire loads at 0.2 fF/um. A tap runs 10 um to the next stage
* and its latch, vbias and the clears run 200 um along the two rows, and
* every q runs 50 um to the encoder.
cw_tap1  tap1  vss 2f
cw_tap2  tap2  vss 2f
cw_tap3  tap3  vss 2f
cw_tap4  tap4  vss 2f
cw_tap5  tap5  vss 2f
cw_tap6  tap6  vss 2f
cw_tap7  tap7  vss 2f
cw_tap8  tap8  vss 2f
cw_tap9  tap9  vss 2f
cw_tap10 tap10 vss 2f
cw_tap11 tap11 vss 2f
cw_tap12 tap12 vss 2f
cw_tap13 tap13 vss 2f
cw_tap14 tap14 vss 2f
cw_tap15 tap15 vss 2f
cw_tap16 tap16 vss 2f
cw_tap17 tap17 vss 2f
cw_tap18 tap18 vss 2f
cw_tap19 tap19 vss 2f
cw_tap20 tap20 vss 2f
cw_tap21 tap21 vss 2f
cw_tap22 tap22 vss 2f
cw_tap23 tap23 vss 2f
cw_tap24 tap24 vss 2f
cw_tap25 tap25 vss 2f
cw_tap26 tap26 vss 2f
cw_tap27 tap27 vss 2f
cw_tap28 tap28 vss 2f
cw_tap29 tap29 vss 2f
cw_tap30 tap30 vss 2f
cw_tap31 tap31 vss 2f
cw_tap32 tap32 vss 2f
cw_in    in    vss 2f
cw_vbias vbias vss 40f
cw_clr   clr_n vss 40f
cw_last  clr_last_n vss 2f
cw_q1    q1    vss 10f
cw_q2    q2    vss 10f
cw_q3    q3    vss 10f
cw_q4    q4    vss 10f
cw_q5    q5    vss 10f
cw_q6    q6    vss 10f
cw_q7    q7    vss 10f
cw_q8    q8    vss 10f
cw_q9    q9    vss 10f
cw_q10   q10   vss 10f
cw_q11   q11   vss 10f
cw_q12   q12   vss 10f
cw_q13   q13   vss 10f
cw_q14   q14   vss 10f
cw_q15   q15   vss 10f
cw_q16   q16   vss 10f
cw_q17   q17   vss 10f
cw_q18   q18   vss 10f
cw_q19   q19   vss 10f
cw_q20   q20   vss 10f
cw_q21   q21   vss 10f
cw_q22   q22   vss 10f
cw_q23   q23   vss 10f
cw_q24   q24   vss 10f
cw_q25   q25   vss 10f
cw_q26   q26   vss 10f
cw_q27   q27   vss 10f
cw_q28   q28   vss 10f
cw_q29   q29   vss 10f
cw_q30   q30   vss 10f
cw_q31   q31   vss 10f
cw_q32   q32   vss 10f

.ends shrink_line
