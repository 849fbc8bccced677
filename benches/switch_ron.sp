* switch on-resistance from 0.65 V to 1.15 V, bootstrapped switch and transmission gate

.param dv=20m

* SUPPLY RAMP AND ENABLE
* The enable follows the supply, as the clock generator output would.
vsup vdd 0 pwl(0 0 10n 0 110n {vdd})
venraw enraw 0 pulse(0 1 0.5n 0.2n 0.2n 14.4n 31.25n)
ben en 0 v=v(vdd)*v(enraw)
bon on 0 v=v(vdd)

* BOOTSTRAPPED SWITCHES
vb1 sb1 0 {0.65+dv}
rb1 sb1 ib1 100
xb1 ib1 ob1 en vdd 0 bootsw
vmb1 ob1 mb1 0
rl1 mb1 lb1 100
vl1 lb1 0 0.65
xcb1 ob1 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

vb2 sb2 0 {0.9+dv}
rb2 sb2 ib2 100
xb2 ib2 ob2 en vdd 0 bootsw
vmb2 ob2 mb2 0
rl2 mb2 lb2 100
vl2 lb2 0 0.9
xcb2 ob2 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

vb3 sb3 0 {1.15+dv}
rb3 sb3 ib3 100
xb3 ib3 ob3 en vdd 0 bootsw
vmb3 ob3 mb3 0
rl3 mb3 lb3 100
vl3 lb3 0 1.15
xcb3 ob3 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* The transmission gate is weakest near 0.85 V, between its two devices.
vb4 sb4 0 {0.85+dv}
rb4 sb4 ib4 100
xb4 ib4 ob4 en vdd 0 bootsw
vmb4 ob4 mb4 0
rl4 mb4 lb4 100
vl4 lb4 0 0.85
xcb4 ob4 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* TRANSMISSION GATES
vt1 st1 0 {0.65+dv}
rt1 st1 it1 100
xt1 it1 ot1 on vdd 0 tgate
vmt1 ot1 mt1 0
rm1 mt1 lt1 100
vn1 lt1 0 0.65
xct1 ot1 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

vt2 st2 0 {0.9+dv}
rt2 st2 it2 100
xt2 it2 ot2 on vdd 0 tgate
vmt2 ot2 mt2 0
rm2 mt2 lt2 100
vn2 lt2 0 0.9
xct2 ot2 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

vt3 st3 0 {1.15+dv}
rt3 st3 it3 100
xt3 it3 ot3 on vdd 0 tgate
vmt3 ot3 mt3 0
rm3 mt3 lt3 100
vn3 lt3 0 1.15
xct3 ot3 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

vt4 st4 0 {0.85+dv}
rt4 st4 it4 100
xt4 it4 ot4 on vdd 0 tgate
vmt4 ot4 mt4 0
rm4 mt4 lt4 100
vn4 lt4 0 0.85
xct4 ot4 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
save v(ib1) v(ob1) i(vmb1) v(ib2) v(ob2) i(vmb2) v(ib3) v(ob3) i(vmb3) v(ib4) v(ob4) i(vmb4)
save v(it1) v(ot1) i(vmt1) v(it2) v(ot2) i(vmt2) v(it3) v(ot3) i(vmt3) v(it4) v(ot4) i(vmt4)
* Keep the 50 ps step. With 20 ps, ngspice 45 stops this deck at an enable
* edge with a time step too small.
tran 50p 235n

* RESISTANCE LATE IN THE LAST ON PHASE
* Taken 13 ns into the eighth enable pulse, after the supply ramp, so the boot
* capacitors have charged from the ramp alone. The waveforms are put on a 50 ps
* grid first so that the sample is a plain vector index.
linearize
let k = (7*31.25n + 13n)/50p
let ron = vector(8)
let ron[0] = (v(ib1)[k] - v(ob1)[k])/i(vmb1)[k]
let ron[1] = (v(ib2)[k] - v(ob2)[k])/i(vmb2)[k]
let ron[2] = (v(ib3)[k] - v(ob3)[k])/i(vmb3)[k]
let ron[3] = (v(it1)[k] - v(ot1)[k])/i(vmt1)[k]
let ron[4] = (v(it2)[k] - v(ot2)[k])/i(vmt2)[k]
let ron[5] = (v(it3)[k] - v(ot3)[k])/i(vmt3)[k]
let ron[6] = (v(ib4)[k] - v(ob4)[k])/i(vmb4)[k]
let ron[7] = (v(it4)[k] - v(ot4)[k])/i(vmt4)[k]
echo ohm, bootsw then tgate at 0.65 0.9 1.15 V, then bootsw and tgate at 0.85 V: $&ron

* A reversed or floating switch gives a negative resistance and no figure.
if vecmin(ron) > 0
  let ron_max_ohm = vecmax(ron)
  let settle_ns = ron_max_ohm * 1p * ln(4096) / 1n
  echo ron_max_ohm = $&ron_max_ohm
  echo settle_ns = $&settle_ns
else
  echo switch_ron: a switch did not conduct
end
.endc
.end
