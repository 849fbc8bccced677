BACELD modulator held in reset from a supply ramp, for the start-up of vcmi
.param period=31.25n
.param ramp=20n
.param hold=2u
.param stop={ramp + hold + 40*period}

.include $ROOT/spice/modulator.sp
.model baceld_logic_cosim d_cosim simulation="$ROOT/build/cosim/baceld_logic_cosim.so" delay=100p

* SUPPLY, REFERENCES AND BIAS
* A supply and bias that step up leave the bias cell the most to do after the ramp.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vrefp refp_source 0 pwl(0 0 {ramp} 1.15)
vrefn refn_source 0 pwl(0 0 {ramp} 0.65)
vvcm vcm_source 0 pwl(0 0 {ramp} 0.9)
rrefp refp_source refp 50
rrefn refn_source refn 50
rvcm vcm_source vcm 50
ibias vdd ibias pwl(0 0 {ramp} 20u)

* INPUT
vinp vinp_source 0 pwl(0 0 {ramp} 0.9)
vinn vinn_source 0 pwl(0 0 {ramp} 0.9)
rinp vinp_source vinp 100
rinn vinn_source vinn 100

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vdd} {ramp} 200p 200p {period/2 - 200p} {period})
rclk clk_source clk 50
vrst rst_source 0 0
rrst rst_source rst_n 50

xmod vinp vinn clk rst_n refp refn vcm ibias vdd 0 code1 code0 cal_done modulator

.option method=trap klu xtrtol=7
.tran 0.1n {stop} 0 1n
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xmod.p1) v(xmod.vcmi)
run
wrdata startup.dat v(vdd) v(xmod.p1) v(xmod.vcmi)
.endc
.end
