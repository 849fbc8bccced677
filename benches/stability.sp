Loop stability of both integrators in both phases, Tian probe at the OTA outputs
.param period=31.25n
.param start=2n
.param reset_clocks=16
.param run_clocks=64
.param ctrl_start=0.7
.param release={start + reset_clocks*period + 1n}
.param stop={start + (reset_clocks + run_clocks)*period + 2n}

.include $ROOT/spice/integrator1.sp
.include $ROOT/spice/integrator2.sp

* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 {vdd}
vrefp refp_source 0 1.15
vrefn refn_source 0 0.65
vvcm vcm_source 0 0.9
rrefp refp_source refp 50
rrefn refn_source refn 50
rvcm vcm_source vcm 50
ibias vdd ibias 20u
xbias ibias vbp vbpc vbn vbnc vcmi vdd 0 bias

* CLOCK AND RESET
* The dc levels are what the operating points and AC runs see. Holding clk high freezes
* clockgen in phase 1 and holding it low freezes it in phase 2. rst must have a dc level of 0,
* because ngspice otherwise takes its time-zero level and the integrators sit in reset.
vclk clk_source 0 dc 0 pulse(0 {vdd} {start} 200p 200p {period/2 - 200p} {period})
rclk clk_source clk 50
xclock clk p1 p1d p2 p2d pc vdd 0 clockgen
vrst rst_source 0 dc 0 pwl(0 0 {start} 0 {start + 200p} {vdd} {release} {vdd} {release + 200p} 0)
rrst rst_source rst 50

* INPUT AND DAC CODE
* zero input and code 0, so both integrators stay at zero differential
vinp vinp_source 0 0.9
vinn vinn_source 0 0.9
rinp vinp_source vinp 100
rinn vinn_source vinn 100
vup up_source 0 0
vdn dn_source 0 0
rup up_source up 50
rdn dn_source dn 50

* INTEGRATOR 1 AND THE DAC
xnetwork1 vinp vinn sum1p sum1n x1p x1n vcm vcmi p1 p1d p2 p2d rst vdd 0 integrator1_network
xota1 sum1n sum1p otap1 otan1 vcm vbp vbpc vbn vbnc p1 p2 vdd 0 ota
xdac up dn p1 p1d p2 p2d refp refn vcm vcmi sum1p sum1n vdd 0 dac

* INTEGRATOR 2
xnetwork2 x1p x1n sum2p sum2n x2p x2n vcm vcmi p1 p1d p2 p2d rst vdd 0 integrator2_network
xota2 sum2n sum2p otap2 otan2 vcm vbp vbpc vbn vbnc p1 p2 vdd 0 ota

* ADDER
* The quantizer is left out, since the adder's right plates sit at vcm whenever x1 and x2 are connected.
xadder vinp vinn x1p x1n x2p x2n up dn refp refn vcm p1 p1d p2 p2d yhp yhn ylp yln 0 vdd 0 adder

* TIAN PROBES
vprobep1 x1p otap1 dc 0 ac 0
iprobep1 0 otap1 dc 0 ac 0
vproben1 x1n otan1 dc 0 ac 0
iproben1 0 otan1 dc 0 ac 0
vprobep2 x2p otap2 dc 0 ac 0
iprobep2 0 otap2 dc 0 ac 0
vproben2 x2n otan2 dc 0 ac 0
iproben2 0 otan2 dc 0 ac 0

* CMFB INJECTION AND FOLD TIES
* For the dead-loop runs a tie becomes 1 F, which grounds the fold node in AC and leaves the
* operating point alone.
iinject1 0 xota1.ctrl dc 0 ac 0
ctiep1 xota1.foldp 0 1e-18
ctien1 xota1.foldn 0 1e-18
iinject2 0 xota2.ctrl dc 0 ac 0
ctiep2 xota2.foldp 0 1e-18
ctien2 xota2.foldn 0 1e-18

* HOLDS
* Capacitor-only nodes are held through 1 TOhm. The kit's leakage and gmin outweigh 1 TOhm, so
* each hold is driven by a servo that sets its node to the transient value. The servo reaches
* the hold through 1 kOhm into 1 F, so it acts in the operating point alone: the AC runs see a
* plain 1 TOhm, and in the transient, with the gain still 0, the hold stays at 0 V.
* ctrl has no level of its own in a frozen phase, because the output common mode integrates
* the step of ctrl between phases and the charge that the switched loads draw. Its servo
* therefore sets the output common mode to the transient's, and the move of ctrl is printed.
rhold1 slow1 sum1p 1e12
cslow1 slow1 0 1
rslow1 servo1 slow1 1k
eservo1 servo1 0 target1 sum1p 0
vtarget1 target1 0 0
rhold2 slow2 sum1n 1e12
cslow2 slow2 0 1
rslow2 servo2 slow2 1k
eservo2 servo2 0 target2 sum1n 0
vtarget2 target2 0 0
rhold3 slow3 xota1.ctrl 1e12
cslow3 slow3 0 1
rslow3 servo3 slow3 1k
eservo3 servo3 0 common1 target3 0
vtarget3 target3 0 0
ecommon1 common1 0 vol='(v(otap1) + v(otan1))/2'
rhold4 slow4 sum2p 1e12
cslow4 slow4 0 1
rslow4 servo4 slow4 1k
eservo4 servo4 0 target4 sum2p 0
vtarget4 target4 0 0
rhold5 slow5 sum2n 1e12
cslow5 slow5 0 1
rslow5 servo5 slow5 1k
eservo5 servo5 0 target5 sum2n 0
vtarget5 target5 0 0
rhold6 slow6 xota2.ctrl 1e12
cslow6 slow6 0 1
rslow6 servo6 slow6 1k
eservo6 servo6 0 common2 target6 0
vtarget6 target6 0 0
ecommon2 common2 0 vol='(v(otap2) + v(otan2))/2'
* bootstrapped gates of the input switches, floating in phase 1
rhold7 slow7 xnetwork1.xsample_p.top 1e12
cslow7 slow7 0 1
rslow7 servo7 slow7 1k
eservo7 servo7 0 target7 xnetwork1.xsample_p.top 0
vtarget7 target7 0 0
rhold8 slow8 xnetwork1.xsample_n.top 1e12
cslow8 slow8 0 1
rslow8 servo8 slow8 1k
eservo8 servo8 0 target8 xnetwork1.xsample_n.top 0
vtarget8 target8 0 0

* START
* ctrl has no DC path, and the switched-capacitor CMFB takes over 100 clocks to bring it from where the
* operating point leaves it. Both start at vbn, next to where they settle.
.ic v(xota1.ctrl)={ctrl_start} v(xota2.ctrl)={ctrl_start}

.options klu
.tran 1n {stop}

.control
save v(vbn)
tran 1n 1n
let vbn_start = v(vbn)[0]
alterparam ctrl_start = $&vbn_start
reset

save v(vdd) v(p1) v(p2) v(rst) v(sum1p) v(sum1n) v(xota1.ctrl) v(sum2p) v(sum2n) v(xota2.ctrl) v(xnetwork1.xsample_p.top) v(xnetwork1.xsample_n.top) v(otap1) v(otan1) v(otap2) v(otan2) i(vprobep1) i(vproben1) i(vprobep2) i(vproben2)
set held_nodes = ( sum1p sum1n xota1.ctrl sum2p sum2n xota2.ctrl xnetwork1.xsample_p.top xnetwork1.xsample_n.top )
set failures = 0
run
set transient = $curplot
let supply = v(vdd)[0]
let half = supply/2
let common_out1 = (v(otap1) + v(otan1))/2
let common_out2 = (v(otap2) + v(otan2))/2

* A failed operating point must stop the run rather than fall back to a transient one, whose
* sources would sit at their time-zero levels. Tight tolerances keep the two sides of each
* integrator equal. With the default gmin factor of 10, gmin stepping took about 40 s an
* operating point at slow_cold, and with 1000 it takes under a second.
optran 0 1 1 0 10u 0
option reltol=1e-4 vntol=1e-9 abstol=1e-13 gminfactor=1000

* FREEZE INSTANTS
* 1 ns before the last fall of each phase
let fall1 = -1
meas tran fall1 when v(p1)=half fall=last
let fall2 = -1
meas tran fall2 when v(p2)=half fall=last
if fall1 lt 0
  set failures = 1
end
if fall2 lt 0
  set failures = 1
end

* TRANSIENT VALUES
* held1 and held2 in the order of holds 1 to 8, common1 and common2 the output common modes
let held1 = vector(8)
let held2 = vector(8)
let common1 = vector(2)
let common2 = vector(2)
foreach phase 1 2
  let instant = fall$phase - 1n
  let index = 0
  foreach node $held_nodes
    let level = -1e30
    meas tran level find v($node) at=$&instant
    if level lt -1e29
      set failures = 1
    end
    let held{$phase}[index] = level
    let index = index + 1
  end
  let index = 0
  foreach stage 1 2
    let level = -1e30
    meas tran level find common_out$stage at=$&instant
    if level lt -1e29
      set failures = 1
    end
    let common{$phase}[index] = level
    let index = index + 1
  end
end

* SERVOS ON
foreach hold 1 2 3 4 5 6 7 8
  alter eservo$hold gain = 1e5
end

foreach phase 2 1
  setplot $transient
  if $phase = 2
    alter vclk dc = 0
  else
    alter vclk dc = {$transient}.supply
  end

  * OPERATING POINT
  * Holds 3 and 6 servo on the output common modes, the others on their own nodes.
  let index = 0
  foreach hold 1 2 3 4 5 6 7 8
    alter vtarget$hold dc = {$transient}.held{$phase}[index]
    let index = index + 1
  end
  alter vtarget3 dc = {$transient}.common{$phase}[0]
  alter vtarget6 dc = {$transient}.common{$phase}[1]
  op
  if $phase = 2
    let wrong = (v(p2) lt {$transient}.half) or (v(p1) gt {$transient}.half) or (v(rst) gt {$transient}.half)
  else
    let wrong = (v(p1) lt {$transient}.half) or (v(p2) gt {$transient}.half) or (v(rst) gt {$transient}.half)
  end
  if wrong
    echo "stability: the operating point of phase $phase is not in that phase"
    set failures = 1
  end

  * OPERATING-POINT CHECKS
  * Summing nodes and bootstrapped gates against their transient values, ctrl against its
  * transient value, and the output common modes against the transient's
  let held = vector(8)
  let index = 0
  foreach node $held_nodes
    let held[index] = v($node)
    let index = index + 1
  end
  let departure = abs(held - {$transient}.held{$phase})
  let summing = vector(4)
  let summing[0] = departure[0]
  let summing[1] = departure[1]
  let summing[2] = departure[3]
  let summing[3] = departure[4]
  let shift = vector(2)
  let shift[0] = departure[2]
  let shift[1] = departure[5]
  let gate = vector(2)
  let gate[0] = departure[6]
  let gate[1] = departure[7]
  let summing_error = vecmax(summing)
  let ctrl_shift = vecmax(shift)
  let gate_error = vecmax(gate)
  let common_error = vector(2)
  let common_error[0] = abs((v(otap1) + v(otan1))/2 - {$transient}.common{$phase}[0])
  let common_error[1] = abs((v(otap2) + v(otan2))/2 - {$transient}.common{$phase}[1])
  let op_error = vecmax(common_error)
  if summing_error gt 1e-3
    echo "stability: a summing node of phase $phase is more than 1 mV off its transient value"
    set failures = 1
  end
  set summing_error$phase = "$&summing_error"
  set gate_error$phase = "$&gate_error"
  set ctrl_shift$phase = "$&ctrl_shift"
  set op_error$phase = "$&op_error"

  * SMALL-SIGNAL RUNS
  * Run 1 is Tian's voltage injection into both integrators with the CMFB injection into OTA 1,
  * run 2 the current injection with the CMFB injection into OTA 2. The circuit is symmetric,
  * so the differential and common-mode responses separate. Runs 3 and 4 repeat the CMFB
  * injections with the fold nodes of that OTA grounded in AC (Blackman's dead loop).
  foreach stage 1 2
    alter vprobep$stage acmag = 1
    alter vproben$stage acmag = 1
    alter vproben$stage acphase = 180
  end
  alter iinject1 acmag = 1e-3
  ac dec 20 1meg 3g
  set voltage_run = $curplot
  let closed1 = v(xota1.ctrl)
  foreach stage 1 2
    let voltage$stage = (v(otap$stage) - v(otan$stage))/2
    let current$stage = (i(vprobep$stage) - i(vproben$stage))/2
    alter vprobep$stage acmag = 0
    alter vproben$stage acmag = 0
    alter iprobep$stage acmag = 1
    alter iproben$stage acmag = 1
    alter iproben$stage acphase = 180
  end
  alter iinject1 acmag = 0
  alter iinject2 acmag = 1e-3
  ac dec 20 1meg 3g
  set current_run = $curplot
  let closed2 = v(xota2.ctrl)
  alter iinject2 acmag = 0

  * DIFFERENTIAL LOOPS
  foreach stage 1 2
    let voltage = (v(otap$stage) - v(otan$stage))/2
    let current = (i(vprobep$stage) - i(vproben$stage))/2
    let cross = {$voltage_run}.current$stage*voltage - {$voltage_run}.voltage$stage*current
    let loop = -1/(1 - 1/(2*cross - {$voltage_run}.voltage$stage - current))
    let magnitude = mag(loop)
    let margin_curve = 180 + cph(loop)*180/pi
    let crossing = -1
    meas ac crossing when magnitude=1 fall=1
    let margin = -1e30
    if crossing gt 0
      meas ac margin find margin_curve at=$&crossing
    end
    if margin lt -1e29
      echo "stability: no differential crossing for integrator $stage in phase $phase"
      set failures = 1
    end
    set margin$stage$phase = "$&margin"
    set crossing$stage$phase = "$&crossing"
    alter iprobep$stage acmag = 0
    alter iproben$stage acmag = 0
  end

  * COMMON-MODE LOOPS
  * Blackman at ctrl, T = Zdead/Zclosed - 1
  foreach stage 1 2
    if $stage = 1
      set closed_run = $voltage_run
    else
      set closed_run = $current_run
    end
    alter iinject$stage acmag = 1e-3
    alter ctiep$stage = 1
    alter ctien$stage = 1
    ac dec 20 1meg 3g
    let loop = v(xota{$stage}.ctrl)/{$closed_run}.closed$stage - 1
    let magnitude = mag(loop)
    let margin_curve = 180 + cph(loop)*180/pi
    let crossing = -1
    meas ac crossing when magnitude=1 fall=1
    let margin = -1e30
    if crossing gt 0
      meas ac margin find margin_curve at=$&crossing
    end
    if margin lt -1e29
      echo "stability: no common-mode crossing for OTA $stage in phase $phase"
      set failures = 1
    end
    set cm_margin$stage$phase = "$&margin"
    alter ctiep$stage = 1e-18
    alter ctien$stage = 1e-18
    alter iinject$stage acmag = 0
  end
end

* FIGURES
echo "differential margins (integrator 1 phase 2, 1 phase 1, 2 phase 2, 2 phase 1): $margin12 $margin11 $margin22 $margin21 deg"
echo "differential crossings: $crossing12 $crossing11 $crossing22 $crossing21 Hz"
echo "common-mode margins (OTA 1 phase 2, 1 phase 1, 2 phase 2, 2 phase 1): $cm_margin12 $cm_margin11 $cm_margin22 $cm_margin21 deg"
echo "operating points (phase 2, phase 1): summing nodes off by $summing_error2 $summing_error1 V, bootstrapped gates $gate_error2 $gate_error1 V, ctrl moved $ctrl_shift2 $ctrl_shift1 V, output common mode off by $op_error2 $op_error1 V"
if $failures = 0
  compose margins values $margin12 $margin11 $margin22 $margin21
  compose cm_margins values $cm_margin12 $cm_margin11 $cm_margin22 $cm_margin21
  compose op_errors values $op_error2 $op_error1
  compose ctrl_shifts values $ctrl_shift2 $ctrl_shift1
  let pm_deg = vecmin(margins)
  let cm_pm_deg = vecmin(cm_margins)
  let cm_op_error_mv = vecmax(op_errors)*1e3
  let ctrl_shift_mv = vecmax(ctrl_shifts)*1e3
  print pm_deg cm_pm_deg cm_op_error_mv ctrl_shift_mv
else
  echo "stability: a measure or check failed, so no figure is printed"
end
.endc
.end
