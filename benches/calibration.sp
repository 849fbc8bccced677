quantizer calibration by the co-simulated logic, then trip points behind the adder's output
.param period=31.25n
.param release={3*period}

* SUPPLY, CLOCK AND RESET
* clk starts high, so every run opens in phase 1 with the comparators reset
vsupply vdd 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
vclk clk_source 0 pulse({vdd} 0 {period/2} 200p 200p {period/2 - 200p} {period})
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
xclock clk p1 p1d p2 p2d pc vdd 0 clockgen

* ADDER OUTPUT
* A falling left plate pulls its right plate down at the phase-2 short, so the source on the yhp side
* carries minus half the step. The steps are changed only at stops inside phase 1, before p1d samples them.
.include $ROOT/benches/adder_output.sp
xhigh yhp yhn hp_source hn_source p1 p1d p2d vcm vdd 0 adder_output
xlow ylp yln lp_source ln_source p1 p1d p2d vcm vdd 0 adder_output
vamph amph 0 dc 0
vampl ampl 0 dc 0
bhp hp_ideal 0 v = 0.9 - 0.5*v(amph)
bhn hn_ideal 0 v = 0.9 + 0.5*v(amph)
blp lp_ideal 0 v = 0.9 - 0.5*v(ampl)
bln ln_ideal 0 v = 0.9 + 0.5*v(ampl)
rhp hp_ideal hp_source 100
rhn hn_ideal hn_source 100
rlp lp_ideal lp_source 100
rln ln_ideal ln_source 100

xquant yhp yhn ylp yln pc trimh4 trimh3 trimh2 trimh1 trimh0 triml4 triml3 triml2 triml1 triml0 qh ql vdd 0 quantizer

* LOGIC
alogic_in [ql qh rst_n p1] [lql lqh lrst lclk] logic_in
alogic [lql lqh lrst lclk] [lcode1 lcode0 lcal_done lcal lth4 lth3 lth2 lth1 lth0 ltl4 ltl3 ltl2 ltl1 ltl0 ldn lup] logic
alogic_out [lcal_done lcal lth4 lth3 lth2 lth1 lth0 ltl4 ltl3 ltl2 ltl1 ltl0]
+ [cal_done cal logic_h4 logic_h3 logic_h2 logic_h1 logic_h0 logic_l4 logic_l3 logic_l2 logic_l1 logic_l0] logic_out
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p)
.model logic d_cosim simulation="$ROOT/build/cosim/baceld_logic_cosim.so" delay=100p
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)

* TRIM ACCESS
* With mode at 1 the bench holds the trim codes, so the trip point at a chosen code
* can be found by bisection. Mode 0 is the normal path from the logic.
vmode mode 0 dc 0
vbh4 bench_h4 0 dc 0
vbh3 bench_h3 0 dc 0
vbh2 bench_h2 0 dc 0
vbh1 bench_h1 0 dc 0
vbh0 bench_h0 0 dc 0
vbl4 bench_l4 0 dc 0
vbl3 bench_l3 0 dc 0
vbl2 bench_l2 0 dc 0
vbl1 bench_l1 0 dc 0
vbl0 bench_l0 0 dc 0
bh4 trimh4 0 v = v(mode) > 0.5 ? v(bench_h4) : v(logic_h4)
bh3 trimh3 0 v = v(mode) > 0.5 ? v(bench_h3) : v(logic_h3)
bh2 trimh2 0 v = v(mode) > 0.5 ? v(bench_h2) : v(logic_h2)
bh1 trimh1 0 v = v(mode) > 0.5 ? v(bench_h1) : v(logic_h1)
bh0 trimh0 0 v = v(mode) > 0.5 ? v(bench_h0) : v(logic_h0)
bl4 triml4 0 v = v(mode) > 0.5 ? v(bench_l4) : v(logic_l4)
bl3 triml3 0 v = v(mode) > 0.5 ? v(bench_l3) : v(logic_l3)
bl2 triml2 0 v = v(mode) > 0.5 ? v(bench_l2) : v(logic_l2)
bl1 triml1 0 v = v(mode) > 0.5 ? v(bench_l1) : v(logic_l1)
bl0 triml0 0 v = v(mode) > 0.5 ? v(bench_l0) : v(logic_l0)


.option method=gear
.control
set wr_singlescale
set wr_vecnames

* CALIBRATION RUN
* One transient carries the search and every trial after it. It stops in phase 1 of each cycle, where the
* bench changes its sources with alter and resumes, so no trial pays for a new operating point.
let period = 31.25n
let next = 43*period + 2n
stop when time > $&next
save v(p1) v(rst_n) v(cal_done) v(qh) v(ql) v(vdd) v(pc) v(yhp) v(yhn) v(ylp) v(yln) v(trimh4) v(trimh3) v(trimh2) v(trimh1) v(trimh0) v(triml4) v(triml3) v(triml2) v(triml1) v(triml0)
tran 1n 10u
let supply = v(vdd)[0]
let half = supply/2
let now = length(time) - 1

* The logic raises cal_done 40 clocks after release, one clock before this stop.
if v(cal_done)[now] < half
  echo "calibration: cal_done had not risen when the bisection was due"
  quit 1
end
let found_h = 0
let found_l = 0
let weight = 16
foreach bit 4 3 2 1 0
  if v(trimh$bit)[now] > half
    let found_h = found_h + weight
  end
  if v(triml$bit)[now] > half
    let found_l = found_l + weight
  end
  let weight = weight/2
end
echo "found high $&found_h" > found.dat
echo "found low $&found_l" >> found.dat
echo "bisection $&next" >> found.dat
echo "" > trips.dat

* TRIP POINTS
* Codes in order: the one found, the next one up, the major carry (16 and 15), then the ends. The window of
* the code found reaches 3 mV either side of zero and code 16 is aimed along the slope, reaching 3 mV plus
* 30 % of the distance, both in five halvings (0.19 mV). The next code up and code 15 lie one step from a
* measured trip point, so 1.5 mV and four halvings give the same resolution. The linear trim keeps the ends
* close to the chord, so their windows reach 2 mV plus 15 % of the distance in four halvings (about 0.6 mV).
* A window that missed its trip point is tried once more at twice the reach with one halving more. Every
* window opens with two decisions of opposite sign, and the trials themselves fall on both sides, so each
* trial follows decisions of both signs as in operation. With residual_only set, only the code found is
* measured.
alter vmode dc=1
let codes_h = vector(6)
let codes_l = vector(6)
let codes_h[0] = found_h
let codes_l[0] = found_l
let codes_h[1] = found_h + 1 - 2*(found_h eq 31)
let codes_l[1] = found_l + 1 - 2*(found_l eq 31)
let codes_h[2] = 16
let codes_l[2] = 16
let codes_h[3] = 15
let codes_l[3] = 15
let codes_h[4] = 0
let codes_l[4] = 0
let codes_h[5] = 31
let codes_l[5] = 31
let code_count = 6
if $?residual_only
  let code_count = 1
end
let trips_h = vector(6)*0
let trips_l = vector(6)*0
let halvings = vector(6)
let halvings[0] = 5
let halvings[1] = 4
let halvings[2] = 5
let halvings[3] = 4
let halvings[4] = 4
let halvings[5] = 4
let slope_h = 1.45m
let slope_l = 1.45m
let history = 20m
let level = 0
let index = 0
while index < code_count
  let code_h = codes_h[index]
  let code_l = codes_l[index]
  let rest_h = code_h
  let rest_l = code_l
  let weight = 16
  foreach bit 4 3 2 1 0
    let level = supply*(rest_h ge weight)
    alter vbh$bit dc=$&level
    let rest_h = rest_h - weight*(rest_h ge weight)
    let level = supply*(rest_l ge weight)
    alter vbl$bit dc=$&level
    let rest_l = rest_l - weight*(rest_l ge weight)
    let weight = weight/2
  end

  * a pair of codes already measured is not measured again
  let repeated = 0
  let earlier = 0
  while earlier < index
    if (codes_h[earlier] = code_h) and (codes_l[earlier] = code_l)
      let repeated = 1
      let trips_h[index] = trips_h[earlier]
      let trips_l[index] = trips_l[earlier]
    end
    let earlier = earlier + 1
  end

  let centre_h = trips_h[0] + slope_h*(code_h - found_h)
  let centre_l = trips_l[0] + slope_l*(code_l - found_l)
  let reach_h = 3m + 0.3*abs(slope_h*(code_h - found_h))*(index gt 1)
  let reach_l = 3m + 0.3*abs(slope_l*(code_l - found_l))*(index gt 1)
  if (index = 1) or (index = 3)
    let reach_h = 1.5m
    let reach_l = 1.5m
  end
  if index = 3
    let centre_h = trips_h[2] - slope_h
    let centre_l = trips_l[2] - slope_l
  end
  if index > 3
    let reach_h = 2m + 0.15*abs(slope_h*(code_h - found_h))
    let reach_l = 2m + 0.15*abs(slope_l*(code_l - found_l))
  end
  let found_both_h = repeated
  let found_both_l = repeated
  let attempt = repeated*2
  while attempt < 2
    let low_h = centre_h - reach_h
    let high_h = centre_h + reach_h
    let low_l = centre_l - reach_l
    let high_l = centre_l + reach_l
    let above_h = 0
    let below_h = 0
    let above_l = 0
    let below_l = 0
    let input_above_h = 0
    let input_below_h = 0
    let input_above_l = 0
    let input_below_l = 0

    * two decisions of opposite sign after the code change
    foreach sign 1 -1
      let level = $sign*history
      alter vamph dc=$&level
      alter vampl dc=$&level
      let next = next + period
      delete all
      stop when time > $&next
      resume
    end

    let trials = halvings[index] + attempt
    let trial = 0
    while trial < trials
      let middle_h = (low_h + high_h)/2
      let middle_l = (low_l + high_l)/2
      alter vamph dc=$&middle_h
      alter vampl dc=$&middle_l
      let next = next + period
      delete all
      stop when time > $&next
      resume

      * the trial cycle began one period before this stop
      let start = next - 2n - period
      let redistribution = start + period/2
      let decided = start + period - 0.35n
      let pc_at = -1
      let input_h = 1
      let input_l = 1
      let decision_h = -10
      let decision_l = -10
      let differential_h = v(yhp) - v(yhn)
      let differential_l = v(ylp) - v(yln)
      meas tran pc_at when v(pc)=$&half rise=1 td=$&redistribution
      if pc_at < 0
        echo "calibration: pc did not rise in the trial cycle"
        quit 1
      end

      * The input is read 0.5 ns ahead of the pc edge, because the inputs float in phase 2 and the first
      * kickback of the input pair, which starts below half swing of pc, would be read as input.
      let sensed_at = pc_at - 0.5n
      meas tran input_h find differential_h at=$&sensed_at
      meas tran input_l find differential_l at=$&sensed_at
      meas tran decision_h find v(qh) at=$&decided
      meas tran decision_l find v(ql) at=$&decided
      if (decision_h < -1) or (decision_l < -1) or (input_h > 0.5) or (input_l > 0.5)
        echo "calibration: a trial measure failed at codes $&code_h and $&code_l"
        quit 1
      end
      if found_both_h = 0
        if decision_h > half
          let high_h = middle_h
          let input_above_h = input_h
          let above_h = 1
        else
          let low_h = middle_h
          let input_below_h = input_h
          let below_h = 1
        end
      end
      if found_both_l = 0
        if decision_l > half
          let high_l = middle_l
          let input_above_l = input_l
          let above_l = 1
        else
          let low_l = middle_l
          let input_below_l = input_l
          let below_l = 1
        end
      end
      let trial = trial + 1
    end

    * A trip is written only when both decisions were seen, so a window that missed it leaves a gap.
    if (found_both_h = 0) and (above_h * below_h > 0)
      let trips_h[index] = (input_above_h + input_below_h)/2
      let trip_h = trips_h[index]
      echo "high $&code_h $&trip_h" >> trips.dat
      let found_both_h = 1
    end
    if (found_both_l = 0) and (above_l * below_l > 0)
      let trips_l[index] = (input_above_l + input_below_l)/2
      let trip_l = trips_l[index]
      echo "low $&code_l $&trip_l" >> trips.dat
      let found_both_l = 1
    end
    let attempt = attempt + 1 + (found_both_h * found_both_l)
    let reach_h = 2*reach_h
    let reach_l = 2*reach_l
  end
  if found_both_h = 0
    echo "calibration: comparator high missed its window twice at code $&code_h"
  end
  if found_both_l = 0
    echo "calibration: comparator low missed its window twice at code $&code_l"
  end
  if index = 1
    let slope_h = (trips_h[1] - trips_h[0])/(codes_h[1] - codes_h[0])
    let slope_l = (trips_l[1] - trips_l[0])/(codes_l[1] - codes_l[0])
  end

  * The ends are aimed along the chord from the code found to code 16 where that spans two codes or more,
  * because one local step can be half the average.
  if index = 2
    if abs(found_h - 16) > 1.5
      let slope_h = (trips_h[2] - trips_h[0])/(16 - found_h)
    end
    if abs(found_l - 16) > 1.5
      let slope_l = (trips_l[2] - trips_l[0])/(16 - found_l)
    end
  end
  let index = index + 1
end

* written on the simulator's own time points, because the run stopped before its nominal end
wrdata calibration.dat v(p1) v(rst_n) v(cal_done) v(qh) v(ql) v(vdd)
.endc
.end
