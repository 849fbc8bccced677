quantizer calibration by the co-simulated logic, offsets before and after trim
.param period=31.25n
.param release={3*period}
.param mode=0
.param vdh=0 vdl=0
.param codeh=16 codel=16

* SUPPLY, CLOCK AND RESET
* clk starts high, so every run opens in phase 1 with the comparators reset
vsupply vdd 0 {vdd}
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 50
vclk clk_source 0 pulse({vdd} 0 {period/2} 200p 200p {period/2 - 200p} {period})
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
xclock clk p1 p1d p2 p2d pc vdd 0 clockgen

* QUANTIZER INPUTS
* The adder drives the comparators from about 0.36 pF a side.
vhp hp_source 0 {0.9 + vdh/2}
vhn hn_source 0 {0.9 - vdh/2}
vlp lp_source 0 {0.9 + vdl/2}
vln ln_source 0 {0.9 - vdl/2}
rhp hp_source yhp 100
rhn hn_source yhn 100
rlp lp_source ylp 100
rln ln_source yln 100
xchp yhp 0 sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 mf=1 m=1
xchn yhn 0 sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 mf=1 m=1
xclp ylp 0 sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 mf=1 m=1
xcln yln 0 sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 mf=1 m=1

xquant yhp yhn ylp yln pc cal trimh4 trimh3 trimh2 trimh1 trimh0 triml4 triml3 triml2 triml1 triml0 vcm qh ql vdd 0 quantizer

* LOGIC
alogic_in [ql qh rst_n p1] [lql lqh lrst lclk] logic_in
alogic [lql lqh lrst lclk] [lcode1 lcode0 lcal_done lcal lth4 lth3 lth2 lth1 lth0 ltl4 ltl3 ltl2 ltl1 ltl0 ldn lup] logic
alogic_out [lcal_done lcal lth4 lth3 lth2 lth1 lth0 ltl4 ltl3 ltl2 ltl1 ltl0]
+ [cal_done logic_cal logic_h4 logic_h3 logic_h2 logic_h1 logic_h0 logic_l4 logic_l3 logic_l2 logic_l1 logic_l0] logic_out
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p)
.model logic d_cosim simulation="$ROOT/build/cosim/baceld_logic_cosim.so" delay=100p
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)

* TRIM ACCESS
* In mode 1 the bench holds the trim codes and opens the input short, so the offset at a chosen code
* can be found by bisection. Mode 0 is the normal path from the logic.
bcal cal 0 v = {mode} > 0.5 ? 0 : v(logic_cal)
bh4 trimh4 0 v = {mode} > 0.5 ? {vdd*(floor(codeh/16) - 2*floor(codeh/32))} : v(logic_h4)
bh3 trimh3 0 v = {mode} > 0.5 ? {vdd*(floor(codeh/8) - 2*floor(codeh/16))} : v(logic_h3)
bh2 trimh2 0 v = {mode} > 0.5 ? {vdd*(floor(codeh/4) - 2*floor(codeh/8))} : v(logic_h2)
bh1 trimh1 0 v = {mode} > 0.5 ? {vdd*(floor(codeh/2) - 2*floor(codeh/4))} : v(logic_h1)
bh0 trimh0 0 v = {mode} > 0.5 ? {vdd*(codeh - 2*floor(codeh/2))} : v(logic_h0)
bl4 triml4 0 v = {mode} > 0.5 ? {vdd*(floor(codel/16) - 2*floor(codel/32))} : v(logic_l4)
bl3 triml3 0 v = {mode} > 0.5 ? {vdd*(floor(codel/8) - 2*floor(codel/16))} : v(logic_l3)
bl2 triml2 0 v = {mode} > 0.5 ? {vdd*(floor(codel/4) - 2*floor(codel/8))} : v(logic_l2)
bl1 triml1 0 v = {mode} > 0.5 ? {vdd*(floor(codel/2) - 2*floor(codel/4))} : v(logic_l1)
bl0 triml0 0 v = {mode} > 0.5 ? {vdd*(codel - 2*floor(codel/2))} : v(logic_l0)

.option method=gear
.control
set wr_singlescale
set wr_vecnames

* CALIBRATION RUN
* Each tran opens a new plot, so results that outlive it are kept in variables.
tran 0.1n 1.45u
meas tran done_at when v(cal_done)=0.9 rise=1
let half_level = v(vdd)[0]/2
set half = "$&half_level"
let found_h = 0
let found_l = 0
let weight = 16
foreach bit 4 3 2 1 0
  meas tran level_h find v(trimh$bit) at=1.44u
  meas tran level_l find v(triml$bit) at=1.44u
  if level_h > $half
    let found_h = found_h + weight
  end
  if level_l > $half
    let found_l = found_l + weight
  end
  let weight = weight/2
end
print found_h
print found_l
set codes_h = ( 16 "$&found_h" 0 31 )
set codes_l = ( 16 "$&found_l" 0 31 )
linearize v(p1) v(rst_n) v(cal_done) v(qh) v(ql) v(vdd)
wrdata calibration.dat v(p1) v(rst_n) v(cal_done) v(qh) v(ql) v(vdd)

* BISECTION
* Each trial starts again in phase 1 and reads the latch just before the next rise of p1.
alterparam mode = 1
set trips_h = ( )
set trips_l = ( )
set index = 0
foreach code_h $codes_h
  let index = $index + 1
  set index = "$&index"
  set code_l = $codes_l[$index]
  alterparam codeh = $code_h
  alterparam codel = $code_l
  set low_h = -0.064
  set high_h = 0.064
  set low_l = -0.064
  set high_l = 0.064
  repeat 10
    let middle = ($low_h + $high_h)/2
    set mid_h = "$&middle"
    let middle = ($low_l + $high_l)/2
    set mid_l = "$&middle"
    alterparam vdh = $mid_h
    alterparam vdl = $mid_l
    reset
    tran 0.05n 31n
    meas tran decision_h find v(qh) at=30.9n
    meas tran decision_l find v(ql) at=30.9n
    if decision_h > $half
      set high_h = $mid_h
    else
      set low_h = $mid_h
    end
    if decision_l > $half
      set high_l = $mid_l
    else
      set low_l = $mid_l
    end
  end
  let trip = ($low_h + $high_h)/2
  set trips_h = ( $trips_h "$&trip" )
  let trip = ($low_l + $high_l)/2
  set trips_l = ( $trips_l "$&trip" )
end

* FIGURES
* worse of the two comparators, smaller range of the four ends
let trips_h = vector(4)
let trips_l = vector(4)
let trips_h[0] = $trips_h[1]
let trips_h[1] = $trips_h[2]
let trips_h[2] = $trips_h[3]
let trips_h[3] = $trips_h[4]
let trips_l[0] = $trips_l[1]
let trips_l[1] = $trips_l[2]
let trips_l[2] = $trips_l[3]
let trips_l[3] = $trips_l[4]
let raw_h = abs(trips_h[0])
let raw_l = abs(trips_l[0])
let raw_offset_mv = 1e3*raw_h
if raw_l > raw_h
  let raw_offset_mv = 1e3*raw_l
end
let residual_h = abs(trips_h[1])
let residual_l = abs(trips_l[1])
let residual_offset_mv = 1e3*residual_h
if residual_l > residual_h
  let residual_offset_mv = 1e3*residual_l
end
let step_h = abs(trips_h[3] - trips_h[2])/31
let step_l = abs(trips_l[3] - trips_l[2])/31
let trim_step_mv = 1e3*step_h
if step_l > step_h
  let trim_step_mv = 1e3*step_l
end
let spans = vector(4)
let spans[0] = abs(trips_h[2] - trips_h[0])
let spans[1] = abs(trips_h[3] - trips_h[0])
let spans[2] = abs(trips_l[2] - trips_l[0])
let spans[3] = abs(trips_l[3] - trips_l[0])
let trim_range_mv = 1e3*vecmin(spans)
print trips_h
print trips_l
print raw_offset_mv
print residual_offset_mv
print trim_step_mv
print trim_range_mv
.endc
.end
