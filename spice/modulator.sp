* BACELD modulator: two integrators, DAC, passive adder, quantizer and the co-simulated logic
* The deck defines the d_cosim model baceld_logic_cosim, which points at the Verilator build of the logic.
.include integrator1.sp
.include integrator2.sp

.subckt modulator vinp vinn clk rst_n refp refn vcm ibias vdd vss code1 code0 cal_done

* CLOCKS AND BIAS
xclock clk p1 p1d p2 p2d pc vdd vss clockgen
xbias ibias vbp vbpc vbn vbnc vcmi vdd vss bias

* LOOP FILTER
* The DAC shares the first integrator's summing nodes and feeds back v[n-1] through its phase-1 code latch.
xint1 vinp vinn sum1p sum1n x1p x1n vcm vcmi vbp vbpc vbn vbnc p1 p1d p2 p2d cal vdd vss integrator1
xdac up dn p1 p1d p2 p2d refp refn vcm vcmi sum1p sum1n vdd vss dac
xint2 x1p x1n x2p x2n vcm vcmi vbp vbpc vbn vbnc p1 p1d p2 p2d cal vdd vss integrator2

* ADDER AND QUANTIZER
* The kf branch takes the same up and dn as the DAC, a clock after the decision.
xadder vinp vinn x1p x1n x2p x2n up dn refp refn vcm p1 p1d p2 p2d yhp yhn ylp yln cal vdd vss adder
xquant yhp yhn ylp yln pc trimh4 trimh3 trimh2 trimh1 trimh0 triml4 triml3 triml2 triml1 triml0 qh ql vdd vss quantizer

* LOGIC
* Clocked by p1, so up and dn move only at the start of phase 1.
alogic_in [ql qh rst_n p1] [lql lqh lrst lclk] logic_in
alogic [lql lqh lrst lclk] [lcode1 lcode0 lcal_done lcal lth4 lth3 lth2 lth1 lth0 ltl4 ltl3 ltl2 ltl1 ltl0 ldn lup] baceld_logic_cosim
alogic_out [lcode1 lcode0 lcal_done lcal lth4 lth3 lth2 lth1 lth0 ltl4 ltl3 ltl2 ltl1 ltl0 ldn lup]
+ [code1 code0 cal_done cal trimh4 trimh3 trimh2 trimh1 trimh0 triml4 triml3 triml2 triml1 triml0 dn up] logic_out
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=20p fall_delay=20p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)
.ends modulator
