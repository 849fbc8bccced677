OTA1 DC gain across the output swing, clocked CMFB running

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vcms vcms 0 0.9
rcm vcms vcm 50
iref 0 ibias 20u

* CLOCKS
vp1 p1 0 pulse(0 {vdd} 0.8n 0.2n 0.2n 14.425n 31.25n)
vp2 p2 0 pulse(0 {vdd} 16.425n 0.2n 0.2n 14.425n 31.25n)

* BLOCKS
xbias ibias vbp vbpc vbn vbnc vcmi vddb 0 bias
xdut inp inn outp outn vcm vbp vbpc vbn vbnc p1 p2 vdda 0 ota

* LOAD
* About the phase-2 load of OTA1 (Ci against the summing node plus wiring).
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=26 L=26 MF=1

* OUTPUT SERVO
* The differential input is forced to level - vout, so the loop walks the output
* through the levels below and the gain is the ratio of output to input steps.
vlev lev 0 pwl(0.000n -0.5 2000.000n -0.5 2001.000n -0.46 2156.250n -0.46 2157.250n -0.27 
+ 2312.500n -0.27 2313.500n -0.23 2468.750n -0.23 2469.750n -0.02 2625.000n -0.02 2626.000n 0.02 
+ 2781.250n 0.02 2782.250n 0.23 2937.500n 0.23 2938.500n 0.27 3093.750n 0.27 3094.750n 0.5 
+ 3250.000n 0.5 3251.000n 0.46 3406.250n 0.46)
bdrvp drvp 0 v = v(vcmi) + 0.5*(v(lev) - v(outp) + v(outn))
bdrvn drvn 0 v = v(vcmi) - 0.5*(v(lev) - v(outp) + v(outn))
rinp drvp inp 100
rinn drvn inn 100

.options reltol=1e-5 vntol=1e-9 abstol=1e-13
.control
save v(outp) v(outn) v(inp) v(inn) v(lev) i(vdda) v(vdda) v(xdut.ctrl) v(vcmi)
tran 20p 3.40625u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let t0 = 2u
let step = 156.25n
let k = 0
let gmin = 1e9
let npair = 0
while k < 5
  let ta = t0 + 2*k*step - 31.25n
  let tb = t0 + (2*k + 1)*step - 31.25n
  meas tran oa avg vout from=$&ta to={$&ta + 31.25n}
  meas tran ia avg vin from=$&ta to={$&ta + 31.25n}
  meas tran ob avg vout from=$&tb to={$&tb + 31.25n}
  meas tran ib avg vin from=$&tb to={$&tb + 31.25n}
  let g = abs((ob - oa) / (ib - ia))
  echo "pair $&k vout $&oa $&ob vin $&ia $&ib gain $&g"
  if g < gmin
    let gmin = g
  end
  let npair = npair + 1
  let k = k + 1
end
meas tran itot avg i(vdda) from=3.1u to=3.25u
if npair = 5
  let min_gain_db = 20*log10(gmin)
  print min_gain_db
end
let power_mw = -itot * v(vdda)[0] * 1e3
print power_mw
.endc
.end
