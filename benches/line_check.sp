interval_gen capture point and offset
* ----------------------------------------------------------------------------
* line_check.sp   Capture point and offset of interval_gen
* ----------------------------------------------------------------------------

.param tstop=4.5n
.csparam half={vdd/2}
vdd   vdd   0 {vdd}
vb    vbias 0 0.86

* control through kit buffers
vclk  clks  0 pulse(0 {vdd} 0.5n 50p 50p 2.45n 5n)
varm  arms  0 pwl(0 0 0.20n 0 0.25n {vdd})
vcal  cals  0 0
vstop stops 0 pwl(0 0 {tstop} 0 {tstop + 50p} {vdd})
xbclk clk   clks  vdd 0 sg13g2_buf_1
xbarm arm   arms  vdd 0 sg13g2_buf_1
xbcal cal   cals  vdd 0 sg13g2_buf_1
xbstp stop  stops vdd 0 sg13g2_buf_1

* generator loaded by the first stage of the line
xg    clk stop cal arm pulse done vdd 0 interval_gen
xs1   pulse tap1 vbias vdd 0 shrink_stage
cw    tap1  0 2f

.option method=gear reltol=1e-4

.control
save v(pulse) v(clk)
let early = -100e-12
let late = 300e-12
let step = 0
let lead = 0
let at = 0
let width = -1

* offset, stop 1 ns before E1
alterparam tstop = 4.5n
reset
tran 10p 7n
meas tran width trig v(pulse) val=$&half rise=1 targ v(pulse) val=$&half fall=1
meas tran stop_to_pulse trig v(stop) val=$&half rise=1 targ v(pulse) val=$&half rise=1
let toff = (width - 1e-9) * 1e12
let launch = stop_to_pulse * 1e12
echo toff_conv_ps = $&toff
echo launch_ps = $&launch

* capture point by bisection on the stop lead before E1
while step < 8
  let lead = (early + late) / 2
  let at = 5.5e-9 - lead
  alterparam tstop = $&at
  reset
  tran 10p 12n
  let width = -1
  meas tran width trig v(pulse) val=$&half rise=1 targ v(pulse) val=$&half fall=1
  if width < 2.5e-9
    let late = lead
  else
    let early = lead
  end
  let step = step + 1
end
let tc = (early + late) / 2 * 1e12
echo tc_ps = $&tc
.endc
.end
