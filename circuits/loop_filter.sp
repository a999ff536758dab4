* ----------------------------------------------------------------------------
* loop_filter.sp   Loop capacitor with replica preset
* ----------------------------------------------------------------------------
.subckt loop_filter vloop preset nbias vdd vss

xcap  vloop vss cap_cmim w=35.6u l=35.6u                  $ 1.9 pF, about 0.26 mV a correction

* local PMOS mirror, on only while preset is high
xmr   pdrain  nbias  mref vss sg13_lv_nmos w=1u l=2u m=4
xmrs  mref    preset vss  vss sg13_lv_nmos w=1u l=0.13u
xpd   pdrain  pdrain vdd  vdd sg13_lv_pmos w=1u l=2u m=4
xpa   arep    pdrain vdd  vdd sg13_lv_pmos w=1u l=2u m=49  $ 37 units to three starving replicas plus 12 to the follower; centres the preset at tt

* starving device and follower replicas
* Three starving devices and one follower finger carry scaled currents.
* The lower output resistance settles the 1.9 pF loop node within the start-up
* budget, and the replica draws current only during preset.
xsr   arep    vdd    strep vss sg13_lv_nmos w=0.4u l=0.13u m=3  $ the stage's input switch, held on
xst   strep   arep   vss  vss sg13_lv_nmos w=0.9u l=2.5u m=3  $ same as the line's starving device
xrf   vpre    vpre   arep arep sg13_lv_pmos w=5u l=0.13u      $ one follower finger at 12 of 100/8 units
xrfm  vpre    nbias  rsink vss sg13_lv_nmos w=1u l=2u m=12
xrfs  rsink   preset vss  vss sg13_lv_nmos w=1u l=0.13u

* preset switch
* Two switches in series with the middle node pulled to vdd while idle. The
* switch on the loop node then sees a negative Vgs, which keeps the hold
* leakage negligible, and no replica junction is forward biased.
xsw1  vloop   preset pmid vss sg13_lv_nmos w=1u l=0.13u
xsw2  pmid    preset vpre vss sg13_lv_nmos w=1u l=0.13u
xpu   pmid    preset vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
xpua  pdrain  preset vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
.ends loop_filter
