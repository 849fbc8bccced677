BACELD modulator from a supply ramp: reset, calibration, then a DC input
.param vin=0.5
.param period=31.25n
.param ramp=0.5u
.param hold=2u
.param release={ramp + hold}
.param stop={release + 344*period}

.include $ROOT/spice/modulator.sp
.model baceld_logic_cosim d_cosim simulation="$ROOT/build/cosim/baceld_logic_cosim.so" delay=100p

* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrefp refp_source 0 pwl(0 0 {ramp} 1.15)
vrefn refn_source 0 pwl(0 0 {ramp} 0.65)
vvcm vcm_source 0 pwl(0 0 {ramp} 0.9)
rrefp refp_source refp 50
rrefn refn_source refn 50
rvcm vcm_source vcm 50
ibias vdd ibias pwl(0 0 {ramp} 20u)

* INPUT
* vin is in full-scale units, so +-vin/4 V on each side around vcm
vinp vinp_source 0 pwl(0 0 {ramp} {0.9 + 0.25*vin})
vinn vinn_source 0 pwl(0 0 {ramp} {0.9 - 0.25*vin})
rinp vinp_source vinp 100
rinn vinn_source vinn 100
vvin vin_level 0 {vin}

* CLOCK AND RESET
* rst_n is released after the datasheet's hold, once vcmi has come down to its level.
vclk clk_source 0 pulse(0 {vdd} {ramp} 200p 200p {period/2 - 200p} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
rrst rst_source rst_n 50

xmod vinp vinn clk rst_n refp refn vcm ibias vdd 0 code1 code0 cal_done modulator

* The co-simulated logic would make ngspice cut trtol to 1, which makes the run up to twice as long. With xtrtol = 7 the
* bitstream mean moved by 0.006 % FS and power by 0.01 % at tt and at slow_hot against trtol = 1.
.option method=trap klu xtrtol=7
.tran 0.1n {stop} 0 1n
.control
set wr_singlescale
set wr_vecnames
* Only what the post script reads is kept, which holds memory to a few hundred MB.
save v(vin_level) v(vdd) v(xmod.p1) v(xmod.p2) v(xmod.p2d) v(xmod.qh) v(xmod.ql) v(xmod.xdac.upq) v(xmod.xdac.dnq) v(code1) v(code0) v(cal_done) v(rst_n) v(xmod.sum1p) v(xmod.sum1n) v(xmod.vcmi) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) i(vsupply)
run
* The supply energy is integrated on the simulator's own time points, so short clock-edge spikes are not lost.
let supply_energy = integ(-i(vsupply)*v(vdd))
let summing_cm = (v(xmod.sum1p) + v(xmod.sum1n))/2 - v(xmod.vcmi)
let state_x1 = v(xmod.x1p) - v(xmod.x1n)
let state_x2 = v(xmod.x2p) - v(xmod.x2n)
linearize v(vin_level) v(vdd) v(xmod.p1) v(xmod.p2) v(xmod.p2d) v(xmod.qh) v(xmod.ql) v(xmod.xdac.upq) v(xmod.xdac.dnq) v(code1) v(code0) v(cal_done) v(rst_n) summing_cm state_x1 state_x2 supply_energy
wrdata modulator.dat v(vin_level) v(vdd) v(xmod.p1) v(xmod.p2) v(xmod.p2d) v(xmod.qh) v(xmod.ql) v(xmod.xdac.upq) v(xmod.xdac.dnq) v(code1) v(code0) v(cal_done) v(rst_n) summing_cm state_x1 state_x2 supply_energy
.endc
.end
