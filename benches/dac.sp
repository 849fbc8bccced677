* three-level DAC charge steps into an integrator stand-in

.param tclk=31.25n

* SUPPLY, REFERENCES AND BIAS
vsup vdd 0 {vdd}
vrefp refp_src 0 1.15
rrefp refp_src refp 50
vrefn refn_src 0 0.65
rrefn refn_src refn 50
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50
vvcmi vcmi_src 0 0.25
rvcmi vcmi_src vcmi 50

* CLOCKS
vp1 p1 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 14.4n {tclk})
vp1d p1d 0 pulse(0 {vdd} 0.9n 0.2n 0.2n 14.4n {tclk})
vp2 p2 0 pulse(0 {vdd} 16.1n 0.2n 0.2n 14.4n {tclk})
vp2d p2d 0 pulse(0 {vdd} 16.5n 0.2n 0.2n 14.4n {tclk})

* CODES
* Each code is applied 3 ns into phase 2 of the cycle before it, so the
* charge is wrong unless the latch holds the old code through phase 2.
* Cycles 0 to 5: zero, zero, up, dn, zero, up.
vup up 0 pwl(0 0 {tclk+19.1n} 0 {tclk+19.3n} {vdd} {2*tclk+19.1n} {vdd} {2*tclk+19.3n} 0
+ {4*tclk+19.1n} 0 {4*tclk+19.3n} {vdd})
vdn dn 0 pwl(0 0 {2*tclk+19.1n} 0 {2*tclk+19.3n} {vdd} {3*tclk+19.1n} {vdd} {3*tclk+19.3n} 0)

* DEVICE UNDER TEST AND INTEGRATOR STAND-IN
* Ideal integrators with 2 pF of feedback hold the summing nodes at 0.25 V,
* and the charge of each phase is read from the voltage across the feedback
* capacitor, which is exact where an integral of the switch current spikes
* is not. The 1 GOhm resistors only set the operating point.
xdut up dn p1 p1d p2 p2d refp refn vcm vcmi outp outn vdd 0 dac
vgnd vg 0 0.25
eop oip 0 vg outp 1e5
cfp outp oip 2p
rfp outp oip 1g
eon oin 0 vg outn 1e5
cfn outn oin 2p
rfn outn oin 1g

* DRAWN 1 PF REFERENCE
* The same kit capacitor as Cs1 and Cd1 takes a 0.5 V step into a third
* integrator, so that the figure follows the drawn capacitor at the
* capacitance corners.
vstep step 0 pwl(0 0 1n 0 3n 0.5)
xcref step sref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
eor oir 0 vg sref 1e5
cfr sref oir 2p
rfr sref oir 1g

.control
save v(outp) v(oip) v(outn) v(oin) v(sref) v(oir)
tran 25p 190n
linearize

* CHARGE OF EACH PHASE 2
* Charge leaving a DAC output lands on the summing-node plate of the
* feedback capacitor. Samples sit 0.3 ns before each p2 rises and after
* each p2d falls.
let qp = 2p*(v(outp) - v(oip))
let qn = 2p*(v(outn) - v(oin))
let qr = 2p*(v(sref) - v(oir))
let cdrawn = abs(qr[6n/25p] - qr[0.5n/25p])/0.5
let k = 0
let dq = vector(4)
while k < 4
  let t0 = ((k + 1)*31.25n + 15.8n)/25p
  let t1 = ((k + 2)*31.25n + 0.2n)/25p
  let dq[k] = (qp[t1] - qp[t0]) - (qn[t1] - qn[t0])
  let k = k + 1
end

* EQUIVALENT DIFFERENTIAL INPUT
* Sampling +v on the input branch draws charge from the P summing node, so
* the equivalent input is minus the differential charge over the capacitor.
let v1 = -dq[0]/cdrawn
let v2 = -dq[1]/cdrawn
let v3 = -dq[2]/cdrawn
let v4 = -dq[3]/cdrawn
echo drawn capacitor $&cdrawn F
echo equivalent input zero up dn zero: $&v1 $&v2 $&v3 $&v4 V

* Up must give -0.5 V and dn +0.5 V; a swapped sign reads as a 200 % error.
let errup = abs((v2 - v1)/(-0.5) - 1)*100
let errdn = abs((v3 - v1)/0.5 - 1)*100
let dac_step_error_pct = errup
if errdn > errup
  let dac_step_error_pct = errdn
end
let dac_zero_mv = abs(v1)*1000
if abs(v4) > abs(v1)
  let dac_zero_mv = abs(v4)*1000
end
echo dac_step_error_pct = $&dac_step_error_pct
echo dac_zero_mv = $&dac_zero_mv
.endc
.end
