loop_check pump step, preset level and hold droop
* ----------------------------------------------------------------------------
* loop_check.sp   Pump step, preset level and hold droop
* ----------------------------------------------------------------------------

* supply through its source impedance
vsup  vsrc 0 {vdd}
rsup  vsrc vdd 2

* loop blocks
xref  nbias pbias vdd 0 bias_ref
xfil  vloop preset nbias vdd 0 loop_filter
xpmp  up dn nbias pbias vloop vdd 0 charge_pump
xbuf  vloop vbias pbias vdd 0 vbias_buffer

* control from kit buffers
vpre  prein 0 pwl(0 {vdd} 300n {vdd} 300.05n 0)
vup   upin  0 pwl(0 0 400n 0 400.05n {vdd} 405n {vdd} 405.05n 0 410n 0 410.05n {vdd} 415n {vdd} 415.05n 0
+ 420n 0 420.05n {vdd} 425n {vdd} 425.05n 0 430n 0 430.05n {vdd} 435n {vdd} 435.05n 0)
vdn   dnin  0 pwl(0 0 500n 0 500.05n {vdd} 505n {vdd} 505.05n 0 510n 0 510.05n {vdd} 515n {vdd} 515.05n 0
+ 520n 0 520.05n {vdd} 525n {vdd} 525.05n 0 530n 0 530.05n {vdd} 535n {vdd} 535.05n 0)
xbp   preset prein vdd 0 sg13g2_buf_1
xbu   up     upin  vdd 0 sg13g2_buf_1
xbd   dn     dnin  vdd 0 sg13g2_buf_1

* starving-gate load, the line itself, pulsed every 10 ns
vlin  linein 0 pulse(0 {vdd} 50n 50p 50p 5n 10n)
xbl   l0 linein vdd 0 sg13g2_buf_1
xs1  l0  l1  vbias vdd 0 shrink_stage
xs2  l1  l2  vbias vdd 0 shrink_stage
xs3  l2  l3  vbias vdd 0 shrink_stage
xs4  l3  l4  vbias vdd 0 shrink_stage
xs5  l4  l5  vbias vdd 0 shrink_stage
xs6  l5  l6  vbias vdd 0 shrink_stage
xs7  l6  l7  vbias vdd 0 shrink_stage
xs8  l7  l8  vbias vdd 0 shrink_stage
xs9  l8  l9  vbias vdd 0 shrink_stage
xs10 l9  l10 vbias vdd 0 shrink_stage
xs11 l10 l11 vbias vdd 0 shrink_stage
xs12 l11 l12 vbias vdd 0 shrink_stage
xs13 l12 l13 vbias vdd 0 shrink_stage
xs14 l13 l14 vbias vdd 0 shrink_stage
xs15 l14 l15 vbias vdd 0 shrink_stage
xs16 l15 l16 vbias vdd 0 shrink_stage
xs17 l16 l17 vbias vdd 0 shrink_stage
xs18 l17 l18 vbias vdd 0 shrink_stage
xs19 l18 l19 vbias vdd 0 shrink_stage
xs20 l19 l20 vbias vdd 0 shrink_stage
xs21 l20 l21 vbias vdd 0 shrink_stage
xs22 l21 l22 vbias vdd 0 shrink_stage
xs23 l22 l23 vbias vdd 0 shrink_stage
xs24 l23 l24 vbias vdd 0 shrink_stage
xs25 l24 l25 vbias vdd 0 shrink_stage
xs26 l25 l26 vbias vdd 0 shrink_stage
xs27 l26 l27 vbias vdd 0 shrink_stage
xs28 l27 l28 vbias vdd 0 shrink_stage
xs29 l28 l29 vbias vdd 0 shrink_stage
xs30 l29 l30 vbias vdd 0 shrink_stage
xs31 l30 l31 vbias vdd 0 shrink_stage
xs32 l31 l32 vbias vdd 0 shrink_stage

.option method=gear reltol=1e-4

.control
save v(vloop) v(vbias) v(xfil.vpre) v(nbias) v(pbias) v(xpmp.tailu) v(xpmp.taild) v(xpmp.vgh) v(xpmp.vgl) i(vsup)
tran 20p 1900n

* preset level and reference
meas tran vpreset_v avg v(xfil.vpre) from=280n to=300n
meas tran vbias_preset_v avg v(vbias) from=280n to=300n
meas tran nbias_v find v(nbias) at=290n
meas tran pbias_v find v(pbias) at=290n
meas tran vgh_v find v(xpmp.vgh) at=390n
meas tran vgl_v find v(xpmp.vgl) at=390n
meas tran tailu_v find v(xpmp.tailu) at=390n
meas tran taild_v find v(xpmp.taild) at=390n

* pump steps
meas tran vl0 avg v(vloop) from=390n to=400n
meas tran vl1 avg v(vloop) from=490n to=500n
meas tran vl2 avg v(vloop) from=590n to=600n
meas tran vb0 avg v(vbias) from=390n to=400n
meas tran vb1 avg v(vbias) from=490n to=500n
meas tran vb2 avg v(vbias) from=590n to=600n
let up_step_mv = 1000*(vl1 - vl0)/4
let dn_step_mv = 1000*(vl1 - vl2)/4
let up_vbias_mv = 1000*(vb1 - vb0)/4
let dn_vbias_mv = 1000*(vb1 - vb2)/4
echo "up_step_mv = $&up_step_mv"
echo "dn_step_mv = $&dn_step_mv"
echo "up_vbias_step_mv = $&up_vbias_mv"
echo "dn_vbias_step_mv = $&dn_vbias_mv"

* hold droop over one conversion
meas tran vl3 avg v(vloop) from=1870n to=1880n
let droop_mv = 1000*(vl3 - vl2)
echo "droop_mv = $&droop_mv"

meas tran isup avg i(vsup) from=590n to=1880n
.endc
.end
