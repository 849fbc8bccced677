OTA1 DC gain across the differential output range, clocked CMFB running
.param period=31.25n
.param settle=1u
.param hold=1
.param bottom=-0.71
.param step=10m
.param steps=142
.param cm_offset=0
.param ctrl_start=0.7
.param servo_rate=1e9

* SUPPLIES, REFERENCES AND BIAS
* The OTA, the bias cell and the clock generator each have a supply of their own, so their powers are read apart.
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
ibias vddb ibias 20u
xbias ibias vbp vbpc vbn vbnc vcmi vddb 0 bias

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 1n 200p 200p {period/2 - 200p} {period})
rclk clk_source clk 50
xclock clk p1 p1d p2 p2d pc vddc 0 clockgen

* AMPLIFIER AND ITS PHASE-2 LOAD
* In phase 2 each output drives Ci1 (2 pF) in series with Cs1 and Cd1 (2 pF) at the summing node,
* about 1 pF, plus the wiring of the integrator.
xdut inp inn outp outn vcm vbp vbpc vbn vbnc p1 p2 vdda 0 ota
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
cwirep outp 0 15f
cwiren outn 0 15f

* OUTPUT WALK
* The level holds at -0.71 V while the common-mode loop settles, then climbs in 10 mV steps to +0.71 V,
* one step every hold clocks, each step a 1 ns ramp at the same clock phase. The walk goes on past the
* +-0.5 V range, so the table that the model reads shows where the gain collapses.
.param step_time={hold*period}
bcount count 0 v = min({steps}, max(0, (time - {settle})/{step_time}))
blevel level 0 v = {bottom} + {step}*(floor(v(count)) + min(1, (v(count) - floor(v(count)))*{step_time}/1n))

* SERVO
* A proportional-integral servo drives the differential input through 100 Ohm, so the output sits on each
* level whatever the gain. The integrator is a 1 F capacitor fed by a current.
bservo 0 servo i = {servo_rate}*(v(level) - v(outp) + v(outn))
cservo servo 0 1
bdrvp drvp 0 v = v(vcmi) + {cm_offset} + 0.5*(v(level) - v(outp) + v(outn) + v(servo))
bdrvn drvn 0 v = v(vcmi) + {cm_offset} - 0.5*(v(level) - v(outp) + v(outn) + v(servo))
rinp drvp inp 100
rinn drvn inn 100

* TIMING FOR THE CONTROL SCRIPT
* A .param is not visible inside .control, so these nodes carry the timing there.
bperiod period_node 0 v = {period}
bsteptime step_node 0 v = {step_time}
bsettle settle_node 0 v = {settle}
bsteps steps_node 0 v = {steps}
bbottom bottom_node 0 v = {bottom}
bstepsize stepsize_node 0 v = {step}

* START
* The control node of the clocked CMFB has no DC path, so the operating point would leave it anywhere and
* the loop would need about 1.5 us to settle. It starts at vbn, next to where it settles, with the outputs
* at the first level.
.ic v(servo)=0 v(xdut.ctrl)={ctrl_start} v(outp)={0.9 + bottom/2} v(outn)={0.9 - bottom/2}

.options reltol=1e-4 vntol=1e-9 abstol=1e-13
.tran 125p {settle + steps*step_time} 0 1n
.control
save v(vbn)
tran 1n 1n
let vbn_start = v(vbn)[0]
alterparam ctrl_start = $&vbn_start
reset

save v(period_node) v(step_node) v(settle_node) v(steps_node) v(bottom_node) v(stepsize_node)
save v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xdut.tail) v(xdut.foldp) v(xdut.foldn) i(vdda) i(vddb) v(vdda)
run
linearize v(period_node) v(step_node) v(settle_node) v(steps_node) v(bottom_node) v(stepsize_node) v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xdut.tail) v(xdut.foldp) v(xdut.foldn) i(vdda) i(vddb) v(vdda)
let failed = 0

* LEVEL AVERAGES
* Each level is read over the last clock period before the next step, always at the same clock phase.
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let grid = time[1] - time[0]
let period = v(period_node)[0]
let step_time = v(step_node)[0]
let settle = v(settle_node)[0]
let levels = floor(v(steps_node)[0] + 0.5) + 1
let bottom = v(bottom_node)[0]
let step = v(stepsize_node)[0]
let points = floor(period/grid + 0.5)
let last = floor((settle + (levels - 1)*step_time)/grid + 0.5) - 1
if last >= length(time)
  echo ota_gain: failed, the run stopped before the last level
  let failed = 1
  let last = length(time) - 1
end
let out_level = vector(levels)
let in_level = vector(levels)
let k = 0
while k < levels
  let stop = floor((settle + k*step_time)/grid + 0.5) - 1
  if stop > last
    let stop = last
  end
  let start = stop - points + 1
  let out_level[k] = mean(output[start,stop])
  let in_level[k] = mean(input[start,stop])
  let k = k + 1
end

* The output must sit on every level inside the range, or the servo lost the amplifier and no chord
* there means anything. Past the range the amplifier may fall short of its level.
let target = bottom + step*vector(levels)
let miss = 0
let k = 0
while k < levels
  if abs(target[k]) < 0.515
    if abs(out_level[k] - target[k]) > miss
      let miss = abs(out_level[k] - target[k])
    end
  end
  let k = k + 1
end
if miss > 1m
  echo ota_gain: failed, the output missed its level by $&miss V
  let failed = 1
end

* CHORDS
* A chord counts when it overlaps the range from -0.5 V to +0.5 V. The first chord starts from the level
* held while settling, which carries no step of its own, so it is left out.
let chords = levels - 1
let gain = vector(chords)
let used = 0
let low = 1e9
let k = 1
while k < chords
  let rise = in_level[k+1] - in_level[k]
  if rise <= 0
    echo ota_gain: failed, the input did not rise between levels $&k and the next
    let failed = 1
    let rise = 1
  end
  let gain[k] = (out_level[k+1] - out_level[k])/rise
  if out_level[k] < 0.5
    if out_level[k+1] > -0.5
      let used = used + 1
      if gain[k] < low
        let low = gain[k]
      end
    end
  end
  let k = k + 1
end
if used < 100
  echo ota_gain: failed, only $&used chords fall within -0.5 V to +0.5 V
  let failed = 1
end

* SUPPLY AND OPERATING POINT
let first = floor(settle/grid + 0.5)
let supply = v(vdda)[0]
let power_mw = -mean(i(vdda)[first,last])*supply*1e3
let bias_power_mw = -mean(i(vddb)[first,last])*supply*1e3
let vcmi_v = mean(v(vcmi)[first,last])
let vsd_p = mean(v(xdut.tail)[first,last] - v(xdut.foldp)[first,last])
let vsd_n = mean(v(xdut.tail)[first,last] - v(xdut.foldn)[first,last])
let pair_vsd_v = vsd_p
if vsd_n < vsd_p
  let pair_vsd_v = vsd_n
end

if failed = 0
  let min_gain_db = 20*log10(low)
  print min_gain_db power_mw bias_power_mw vcmi_v pair_vsd_v
else
  echo ota_gain: no figure printed
end
.endc
.end
