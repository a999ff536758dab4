* ----------------------------------------------------------------------------
* loop_filter.sp   Loop capacitor with replica preset
* ----------------------------------------------------------------------------
.subckt loop_filter vloop preset nbias vdd vss

xcap  vloop vss cap_cmim w=35.6u l=35.6u                  $ 1.9 pF, about 0.26 mV a correction

* preset complement
xipp  preset_n preset vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xipn  preset_n preset vss vss sg13_lv_nmos w=0.15u l=0.13u

* The replica runs at all times, and preset only closes the switches onto the
* loop node. Switching the replica's nbias mirrors moved their gate charge onto
* nbias at the release, and the bias then took hundreds of nanoseconds to
* settle while the loop was already running.
xmr   pdrain  nbias  vss  vss sg13_lv_nmos w=1u l=2u m=4
xpd   pdrain  pdrain vdd  vdd sg13_lv_pmos w=1u l=2u m=4
xpa   arep    pdrain vdd  vdd sg13_lv_pmos w=1u l=2u m=49  $ 37 units to three starving replicas plus 12 to the follower; centres the preset at tt

* starving device and follower replicas
* Three starving devices and one follower finger carry scaled currents.
* The lower output resistance settles the 1.9 pF loop node within the start-up
* budget.
xsr   arep    vdd    strep vss sg13_lv_nmos w=0.4u l=0.13u m=3  $ the stage's input switch, held on
xst   strep   arep   vss  vss sg13_lv_nmos w=0.9u l=2.5u m=3  $ same as the line's starving device
xrf   vpre    vpre   arep arep sg13_lv_pmos w=5u l=0.13u      $ one follower finger, 12 units as each finger carries
xrfm  vpre    nbias  vss  vss sg13_lv_nmos w=1u l=2u m=12

* preset switch
* Two switches in series with the middle node pulled to vdd while idle. The
* switch on the loop node then sees a negative Vgs, which keeps the hold
* leakage negligible, and no replica junction is forward biased. The switch
* on the loop node is small and carries a half-size dummy on its inverted
* gate, so that its release moves the loop node by a fraction of a step.
xsw1  vloop   preset pmid vss sg13_lv_nmos w=0.3u l=0.13u
xswd  vloop   preset_n vloop vss sg13_lv_nmos w=0.15u l=0.13u
xsw2  pmid    preset vpre vss sg13_lv_nmos w=1u l=0.13u
xpu   pmid    preset vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
.ends loop_filter
