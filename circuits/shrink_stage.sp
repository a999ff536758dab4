* ----------------------------------------------------------------------------
* shrink_stage.sp   Starved pulse-shrinking delay stage
* ----------------------------------------------------------------------------
.subckt shrink_stage in out vbias vdd vss

* starved inverter
xp1 mid in    vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ fast rise of mid, sets tf
xn1 mid in    st  vss sg13_lv_nmos w=0.4u l=0.13u   $ switch only, small input load
xns st  vbias vss vss sg13_lv_nmos w=0.9u l=2.5u    $ long gate for matching; wide enough to lock at ss_hot

* output inverter
xp2 out mid   vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ drives next stage and tap buffer
xn2 out mid   vss vss sg13_lv_nmos w=0.5u l=0.13u   $ larger loads mid and adds shrink

.ends shrink_stage
