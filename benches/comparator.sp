* quantizer offset, trim range and metastability

.param vdh=0 vdl=0 code=16

* SUPPLY, CLOCK AND CONTROL
vsup vdd 0 {vdd}
vpc pc 0 pulse(0 {vdd} 2.5n 200p 200p 12n 31.25n)
vcal cal 0 0
vcm vcm_src 0 0.9
rcm vcm_src vcm 50

* INPUTS
vhp hp_src 0 {0.9+vdh/2}
vhn hn_src 0 {0.9-vdh/2}
vlp lp_src 0 {0.9+vdl/2}
vln ln_src 0 {0.9-vdl/2}
rhp hp_src yhp 100
rhn hn_src yhn 100
rlp lp_src ylp 100
rln ln_src yln 100

* TRIM CODE, same on both comparators
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 b0 0 {vdd*(code-2*floor(code/2))}

xq yhp yhn ylp yln pc b4 b3 b2 b1 b0 b4 b3 b2 b1 b0 qh ql vdd 0 quantizer

* LOGIC INPUT LOADS
xcqh qh 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcql ql 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Each trial starts from a new operating point, where the NOR latches could settle anywhere and then kick
* dp and dn by millivolts through the wiring as they resolve. Both are therefore set low at the operating
* point. Trapezoidal integration also moved decisions near balance, so gear is used as on the calibration bench.
.ic v(qh)=0 v(ql)=0
.option method=gear

.control
set num_threads=1
save qh ql vdd

* Each trial restarts from reset, so it sees one decision of a settled input. The latch outputs are
* read at 16.4 ns, where p1 rises in the modulator (pc rises 2.5 ns after p2).
* The upper end of the span sits 0.125 mV high, so that no trial of a mismatch-free run lands
* exactly on the balance point, which no real input holds and which leaves the latch metastable.
set span = 0.064
set top = 0.064125
set metastable = 0
set bad = 0
foreach c 16 0 31
  alterparam code = $c
  set hlo = -$span
  set hhi = $top
  set llo = -$span
  set lhi = $top
  repeat 11
    let mid = ($hlo + $hhi)/2
    set hmid = "$&mid"
    let mid = ($llo + $lhi)/2
    set lmid = "$&mid"
    alterparam vdh = $hmid
    alterparam vdl = $lmid
    reset
    tran 20p 16.4n
    let last = length(time) - 1
    let vdd_now = v(vdd)[last]
    let qhv = v(qh)[last]
    let qlv = v(ql)[last]
    let outside = 0
    if qhv > 0.1*vdd_now & qhv < 0.9*vdd_now
      let outside = 1
    end
    if qlv > 0.1*vdd_now & qlv < 0.9*vdd_now
      let outside = outside + 1
    end
    let count = $metastable + outside
    set metastable = "$&count"
    if qhv > 0.5*vdd_now
      set hhi = $hmid
    else
      set hlo = $hmid
    end
    if qlv > 0.5*vdd_now
      set lhi = $lmid
    else
      set llo = $lmid
    end
    destroy all
  end
  let trip = 1e3*($hlo + $hhi)/2
  set high = "$&trip"
  let trip = 1e3*($llo + $lhi)/2
  set low = "$&trip"
  let edge = 1e3*$span - 0.5
  if abs($high) > edge | abs($low) > edge
    set bad = 1
  end
  if $c = 16
    set high_16 = $high
    set low_16 = $low
  end
  if $c = 0
    set high_0 = $high
    set low_0 = $low
  end
  if $c = 31
    set high_31 = $high
    set low_31 = $low
  end
end

* A trip point at the edge of the search span means the span clipped it, so nothing is printed.
if $bad = 0
  let raw_offset_mv = max(abs($high_16), abs($low_16))
  let step_high = ($high_31 - $high_0)/31
  let step_low = ($low_31 - $low_0)/31
  let trim_step_mv = max(step_high, step_low)
  let trim_range_mv = min(min($high_31 - $high_16, $high_16 - $high_0), min($low_31 - $low_16, $low_16 - $low_0))
  let metastable_count = $metastable
  echo "offset_high_mv = $high_16"
  echo "offset_low_mv = $low_16"
  print raw_offset_mv trim_step_mv trim_range_mv metastable_count
else
  echo "comparator bench: a trip point left the search span"
end
.endc
.end
