* clock generator with its phase loads and the quantizer on pc

* SUPPLIES AND CLOCK
vclk vdd 0 {vdd}
vq vddq 0 {vdd}
* A pulse source collapsed the time step at its falling breakpoint here, so the clock is a repeating PWL.
vsrc clk_src 0 pwl(0 0 200p {vdd} 15.625n {vdd} 15.825n 0 31.25n 0) r=0
rclk clk_src clk 50

xdut clk p1 p1d p2 p2d pc vdd 0 clockgen

* PHASE LOADS
xc1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xc3 p1d 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc4 p2d 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* The quantizer itself loads pc, on a supply of its own so that its power stays out of the figure.
vcm vcm_src 0 0.9
rcm vcm_src vcm 50
vhp hp 0 0.905
vhn hn 0 0.895
vlp lp 0 0.895
vln ln 0 0.905
vtrim trim 0 0
vtop top 0 {vdd}
xq hp hn lp ln pc top trim trim trim trim top trim trim trim trim qh ql vddq 0 quantizer

.control
set num_threads=1
save p1 p1d p2 p2d pc vdd i(vclk)
tran 20p 100n
let half = 0.5*v(vdd)[0]
let t1 = 2*31.25e-9 + 31.25e-9/4
let t2 = 2*31.25e-9 + 3*31.25e-9/4

* A failed measure keeps its old value, so every time starts negative and is checked below.
let p1_fall = -1
let p1d_fall = -1
let p2_rise = -1
let p2d_rise = -1
let pc_rise = -1
let p2_fall = -1
let p2d_fall = -1
let pc_fall = -1
let p1_rise = -1
let p1d_rise = -1

* PHASE 1 TO PHASE 2
meas tran p1_fall when v(p1)=half fall=1 td=$&t1
meas tran p1d_fall when v(p1d)=half fall=1 td=$&t1
meas tran p2_rise when v(p2)=half rise=1 td=$&t1
meas tran p2d_rise when v(p2d)=half rise=1 td=$&t1
meas tran pc_rise when v(pc)=half rise=1 td=$&t1

* PHASE 2 TO PHASE 1
meas tran p2_fall when v(p2)=half fall=1 td=$&t2
meas tran p2d_fall when v(p2d)=half fall=1 td=$&t2
meas tran pc_fall when v(pc)=half fall=1 td=$&t2
meas tran p1_rise when v(p1)=half rise=1 td=$&t2
meas tran p1d_rise when v(p1d)=half rise=1 td=$&t2

meas tran supply_current avg i(vclk) from=62.5n to=93.75n

let edges = vector(10)
let edges[0] = p1_fall
let edges[1] = p1d_fall
let edges[2] = p2_rise
let edges[3] = p2d_rise
let edges[4] = pc_rise
let edges[5] = p2_fall
let edges[6] = p2d_fall
let edges[7] = pc_fall
let edges[8] = p1_rise
let edges[9] = p1d_rise
if vecmin(edges) > 0
  let gaps = vector(8)
  let gaps[0] = p2_rise - p1_fall
  let gaps[1] = p2d_rise - p1_fall
  let gaps[2] = p2_rise - p1d_fall
  let gaps[3] = p2d_rise - p1d_fall
  let gaps[4] = p1_rise - p2_fall
  let gaps[5] = p1d_rise - p2_fall
  let gaps[6] = p1_rise - p2d_fall
  let gaps[7] = p1d_rise - p2d_fall
  let nonoverlap_min_ns = 1e9*vecmin(gaps)
  let nonoverlap_max_ns = 1e9*vecmax(gaps)
  let pc_delay_ns = 1e9*(pc_rise - p2_rise)
  let pc_lead_ns = 1e9*(p2_fall - pc_fall)
  let p1d_lag_ns = 1e9*(p1d_fall - p1_fall)
  let p2d_lag_ns = 1e9*(p2d_fall - p2_fall)
  let power_mw = -1e3*supply_current*v(vdd)[0]
  print nonoverlap_min_ns nonoverlap_max_ns pc_delay_ns pc_lead_ns p1d_lag_ns p2d_lag_ns power_mw
else
  echo "clocks bench: an edge was not found"
end
.endc
.end
