first integrator settling, 14 ns into phase 2, worst step each way
.param period=31.25n
.param start=2n
.param ustep=0.9
.param ctrl_start=0.7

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

* CLOCK
vclk clk_source 0 pulse(0 {vdd} {start} 200p 200p {period/2 - 200p} {period})
rclk clk_source clk 50
xclock clk p1 p1d p2 p2d pc vdd 0 clockgen
xbias ibias vbp vbpc vbn vbnc vcmi vdd 0 bias

* STEPS
* Cycle 16 integrates +0.9 FS against a -1 code and cycle 20 -0.9 FS against +1, each from reset,
* so each moves the output by 0.475 V, the largest step the loop asks for.
.param c4={start + 16*period + 1n}
.param c5={start + 17*period + 1n}
.param c8={start + 20*period + 1n}
.param c9={start + 21*period + 1n}
vrst rst_source 0 pwl(0 {vdd} {c4} {vdd} {c4 + 200p} 0 {c5} 0 {c5 + 200p} {vdd} {c8} {vdd} {c8 + 200p} 0 {c9} 0 {c9 + 200p} {vdd})
rrst rst_source rst 50
vinp vinp_source 0 pwl(0 {0.9 + 0.25*ustep} {c5 + period} {0.9 + 0.25*ustep} {c5 + period + 1n} {0.9 - 0.25*ustep})
vinn vinn_source 0 pwl(0 {0.9 - 0.25*ustep} {c5 + period} {0.9 - 0.25*ustep} {c5 + period + 1n} {0.9 + 0.25*ustep})
rinp vinp_source vinp 100
rinn vinn_source vinn 100
vdn dn_source 0 pwl(0 {vdd} {c5 + period} {vdd} {c5 + period + 200p} 0)
vup up_source 0 pwl(0 0 {c5 + period} 0 {c5 + period + 200p} {vdd})
rdn dn_source dn 50
rup up_source up 50

* FIRST INTEGRATOR AND ITS LOADS
xint1 vinp vinn sum1p sum1n x1p x1n vcm vcmi vbp vbpc vbn vbnc p1 p1d p2 p2d rst vdd 0 integrator1
xdac up dn p1 p1d p2 p2d refp refn vcm vcmi sum1p sum1n vdd 0 dac
xint2 x1p x1n x2p x2n vcm vcmi vbp vbpc vbn vbnc p1 p1d p2 p2d rst vdd 0 integrator2
xadder vinp vinn x1p x1n x2p x2n up dn refp refn vcm p1 p1d p2 p2d yhp yhn ylp yln 0 vdd 0 adder

* START
* The control nodes of the clocked CMFB have no DC path, and from the operating point they need about
* 2 us of reset to settle. They start at vbn, next to where they settle, which leaves 0.5 us of reset.
.ic v(xint1.xota.ctrl)={ctrl_start} v(xint2.xota.ctrl)={ctrl_start}

.option method=gear
.tran 0.1n {start + 22*period}
.control
save v(vbn)
tran 1n 1n
let vbn_start = v(vbn)[0]
alterparam ctrl_start = $&vbn_start
reset

save v(x1p) v(x1n) v(p2) v(p1d) v(vinp) v(vinn) v(refp) v(refn) v(vdd)
run
let half = v(vdd)[0]/2
let output = v(x1p) - v(x1n)
let input = v(vinp) - v(vinn)
let reference = v(refp) - v(refn)
let c4 = 2e-9 + 16*31.25e-9 + 1e-9
let c8 = 2e-9 + 20*31.25e-9 + 1e-9
meas tran rise_a when v(p2)=half rise=1 td=$&c4
meas tran rise_b when v(p2)=half rise=1 td=$&c8
meas tran sample_a when v(p1d)=half fall=1 td=$&c4
meas tran sample_b when v(p1d)=half fall=1 td=$&c8
let at_a = rise_a + 14n
let at_b = rise_b + 14n
let before_a = rise_a - 0.5n
let before_b = rise_b - 0.5n

* The input and the references are read where the bootstrapped switch and the DAC gates open,
* because the pins ring through their source resistance in the non-overlap gap after it.
let taken_a = sample_a - 0.1n
let taken_b = sample_b - 0.1n
meas tran out_a find output at=$&at_a
meas tran out_b find output at=$&at_b
meas tran base_a find output at=$&before_a
meas tran base_b find output at=$&before_b
meas tran input_a find input at=$&taken_a
meas tran input_b find input at=$&taken_b
meas tran reference_a find reference at=$&taken_a
meas tran reference_b find reference at=$&taken_b

* ideal step is k1 (u - v) with v = -1 in cycle 4 and +1 in cycle 8
let ideal_a = 0.5*(input_a + reference_a)
let ideal_b = 0.5*(input_b - reference_b)
let error_a = abs((out_a - base_a - ideal_a)/ideal_a)*100
let error_b = abs((out_b - base_b - ideal_b)/ideal_b)*100
let error_pct = error_a
if error_b > error_a
  let error_pct = error_b
end
print error_a
print error_b
print error_pct
.endc
.end
