* ----------------------------------------------------------------------------
* bias_ref.sp   Self-biased Vgs/R current reference with start-up
* ----------------------------------------------------------------------------
.subckt bias_ref nbias pbias vdd vss

* core loop
xm1  sense1 nbias vss    vss sg13_lv_nmos w=1u   l=2u m=4  $ unit device of every NMOS mirror
xm2  pbias  sense1 nbias vss sg13_lv_nmos w=4u   l=2u
xr   nbias  vss  vss rppd w=0.5u l=350u           $ about 180 kOhm, rppd for its small corner spread
xm3  pbias  pbias vdd    vdd sg13_lv_pmos w=1u   l=2u m=4  $ unit device of every PMOS mirror
xm4  sense1 pbias vdd    vdd sg13_lv_pmos w=1u   l=2u m=4

* start-up
xs1  kick   nbias vss    vss sg13_lv_nmos w=2u   l=0.5u
xs2  kick   vss   vdd    vdd sg13_lv_pmos w=0.15u l=40u   $ weak pull-up, tens of nA
xs3  pbias  kick  vss    vss sg13_lv_nmos w=0.3u l=1u

* estimated wire load, 0.2 fF/um x 150 um
cwn  nbias  vss  30f
cwp  pbias  vss  30f
.ends bias_ref
