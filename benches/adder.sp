* passive adder, threshold and weights at the comparator inputs

.param tclk=31.25n
.param ts=0.3n

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vrefp refp_src 0 1.15
rrefp refp_src refp 50
vrefn refn_src 0 0.65
rrefn refn_src refn 50
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 50

* CLOCKS
vp1 p1 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 14.4n {tclk})
vp1d p1d 0 pulse(0 {vdd} 0.9n 0.2n 0.2n 14.4n {tclk})
vp2 p2 0 pulse(0 {vdd} 16.1n 0.2n 0.2n 14.4n {tclk})
vp2d p2d 0 pulse(0 {vdd} 16.5n 0.2n 0.2n 14.4n {tclk})

* INPUT LEVELS
* One input steps in each cycle, at the start of phase 1, by 0.1 V
* differential (kf by one code). Cycles 0 and 1: all zero, 2: u, 3: x1',
* 4: x2', 5: up, 6: dn.
vinp inp_src 0 pwl(0 0.9 {2*tclk+ts} 0.9 {2*tclk+ts+0.2n} 0.95 {3*tclk+ts} 0.95 {3*tclk+ts+0.2n} 0.9)
vinn inn_src 0 pwl(0 0.9 {2*tclk+ts} 0.9 {2*tclk+ts+0.2n} 0.85 {3*tclk+ts} 0.85 {3*tclk+ts+0.2n} 0.9)
vx1p x1p_src 0 pwl(0 0.9 {3*tclk+ts} 0.9 {3*tclk+ts+0.2n} 0.95 {4*tclk+ts} 0.95 {4*tclk+ts+0.2n} 0.9)
vx1n x1n_src 0 pwl(0 0.9 {3*tclk+ts} 0.9 {3*tclk+ts+0.2n} 0.85 {4*tclk+ts} 0.85 {4*tclk+ts+0.2n} 0.9)
vx2p x2p_src 0 pwl(0 0.9 {4*tclk+ts} 0.9 {4*tclk+ts+0.2n} 0.95 {5*tclk+ts} 0.95 {5*tclk+ts+0.2n} 0.9)
vx2n x2n_src 0 pwl(0 0.9 {4*tclk+ts} 0.9 {4*tclk+ts+0.2n} 0.85 {5*tclk+ts} 0.85 {5*tclk+ts+0.2n} 0.9)
rinp inp_src inp 100
rinn inn_src inn 100
rx1p x1p_src x1p 100
rx1n x1n_src x1n 100
rx2p x2p_src x2p 100
rx2n x2n_src x2n 100
vup up 0 pwl(0 0 {5*tclk+ts} 0 {5*tclk+ts+0.2n} {vdd} {6*tclk+ts} {vdd} {6*tclk+ts+0.2n} 0)
vdn dn 0 pwl(0 0 {6*tclk+ts} 0 {6*tclk+ts+0.2n} {vdd} {7*tclk+ts} {vdd} {7*tclk+ts+0.2n} 0)

* DEVICE UNDER TEST AND COMPARATOR INPUTS
xdut inp inn x1p x1n x2p x2n up dn refp refn vcm p1 p1d p2 p2d yhp yhn ylp yln 0 vdd 0 adder
cyhp yhp 0 10f
cyhn yhn 0 10f
cylp ylp 0 10f
cyln yln 0 10f

.control
save v(yhp) v(yhn) v(ylp) v(yln)
tran 25p 225n
linearize

* DIFFERENTIAL INPUTS 2 NS INTO PHASE 2
let yh = v(yhp) - v(yhn)
let yl = v(ylp) - v(yln)
let h = vector(7)
let l = vector(7)
let hend = vector(7)
let k = 0
while k < 7
  let n = (k*31.25n + 18.2n)/25p
  let h[k] = yh[n]
  let l[k] = yl[n]
  let n = (k*31.25n + 30.4n)/25p
  let hend[k] = yh[n]
  let k = k + 1
end
let settle = abs(h[2] - hend[2] - h[1] + hend[1])/abs(hend[2] - hend[1])*100
echo high copy, cycles 0 to 6: $&h V
echo low copy, cycles 0 to 6: $&l V
echo u step settled to within $&settle % at phase 2 + 2 ns

* WEIGHTS AGAINST THE U STEP
* Each ratio carries its sign, so a swapped input reads as an error near
* 200 %. The u step itself must be positive in both copies.
let werr = 0
let su = 0
foreach copy h l
  let y = $copy
  let du = y[2] - y[1]
  if du <= 0
    let su = 200
  end
  let w1 = (y[3] - y[1])/du/3.608
  let w2 = (y[4] - y[1])/du/2.680
  let wu = -(y[5] - y[1])/du*0.1/0.5/1.268
  let wd = (y[6] - y[1])/du*0.1/0.5/1.268
  echo copy $copy weights relative to ideal: $&w1 $&w2 $&wu $&wd
  let e = vector(4)
  let e[0] = abs(w1 - 1)*100
  let e[1] = abs(w2 - 1)*100
  let e[2] = abs(wu - 1)*100
  let e[3] = abs(wd - 1)*100
  if vecmax(e) > werr
    let werr = vecmax(e)
  end
end
let weight_error_pct = werr + su

* THRESHOLD
* With every input at zero the high copy must read below zero and the low
* copy above; otherwise no threshold is printed.
if h[1] < 0 & l[1] > 0
  let threshold_mv = abs(h[1])*1000
  echo threshold_mv = $&threshold_mv
else
  echo adder: threshold of the wrong sign
end
echo weight_error_pct = $&weight_error_pct
.endc
.end
