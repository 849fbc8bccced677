v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=yhp}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=yhn}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=ylp}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=yln}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=pc}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=trimh[4:0]}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=triml[4:0]}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=qh}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=ql}
C {iopin.sym} -600 -180 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p13 lab=vss}
T {HIGH COMPARATOR} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l1 lab=hi_tail}
C {lab_pin.sym} 380 600 0 0 {name=l2 lab=pc}
C {lab_pin.sym} 420 630 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l4 lab=vss}
T {tail, about 1.7 ns to decide} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M2 L=1.0 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l5 lab=hi_dp}
C {lab_pin.sym} 180 400 0 0 {name=l6 lab=yhp}
C {lab_pin.sym} 220 430 0 1 {name=l7 lab=hi_tail}
C {lab_pin.sym} 220 400 0 1 {name=l8 lab=vss}
T {4 um2 a side, about 3.4 mV sigma} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M3 L=1.0 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l9 lab=hi_dn}
C {lab_pin.sym} 580 400 0 0 {name=l10 lab=yhn}
C {lab_pin.sym} 620 430 0 1 {name=l11 lab=hi_tail}
C {lab_pin.sym} 620 400 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l13 lab=hi_lp}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=hi_ln}
C {lab_pin.sym} 220 230 0 1 {name=l15 lab=hi_dp}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=vss}
T {L = 0.3, latch mismatch under the pair} 260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=hi_ln}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=hi_lp}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=hi_dn}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l21 lab=hi_lp}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=hi_ln}
C {lab_pin.sym} 220 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l25 lab=hi_ln}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=hi_lp}
C {lab_pin.sym} 620 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l29 lab=hi_lp}
C {lab_pin.sym} 980 0 0 0 {name=l30 lab=pc}
C {lab_pin.sym} 1020 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l32 lab=vdd}
T {reset} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l33 lab=hi_ln}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=pc}
C {lab_pin.sym} 1220 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l37 lab=hi_dp}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=pc}
C {lab_pin.sym} 1420 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l41 lab=hi_dn}
C {lab_pin.sym} 1580 0 0 0 {name=l42 lab=pc}
C {lab_pin.sym} 1620 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l44 lab=vdd}
T {SR LATCH} 7600 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7600 0 0 0 {name=M74 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 30 0 1 {name=l293 lab=hi_set}
C {lab_pin.sym} 7580 0 0 0 {name=l294 lab=hi_lp}
C {lab_pin.sym} 7620 -30 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 7620 0 0 1 {name=l296 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7600 100 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 70 0 1 {name=l297 lab=hi_set}
C {lab_pin.sym} 7580 100 0 0 {name=l298 lab=hi_lp}
C {lab_pin.sym} 7620 130 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 7620 100 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7800 0 0 0 {name=M76 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 30 0 1 {name=l301 lab=hi_clr}
C {lab_pin.sym} 7780 0 0 0 {name=l302 lab=hi_ln}
C {lab_pin.sym} 7820 -30 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 7820 0 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7800 100 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 70 0 1 {name=l305 lab=hi_clr}
C {lab_pin.sym} 7780 100 0 0 {name=l306 lab=hi_ln}
C {lab_pin.sym} 7820 130 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 7820 100 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7600 300 0 0 {name=M78 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 330 0 1 {name=l309 lab=hi_nor_q}
C {lab_pin.sym} 7580 300 0 0 {name=l310 lab=hi_clr}
C {lab_pin.sym} 7620 270 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 7620 300 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7760 300 0 0 {name=M79 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7780 330 0 1 {name=l313 lab=qh}
C {lab_pin.sym} 7740 300 0 0 {name=l314 lab=hi_qb}
C {lab_pin.sym} 7780 270 0 1 {name=l315 lab=hi_nor_q}
C {lab_pin.sym} 7780 300 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7600 400 0 0 {name=M80 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 370 0 1 {name=l317 lab=qh}
C {lab_pin.sym} 7580 400 0 0 {name=l318 lab=hi_clr}
C {lab_pin.sym} 7620 430 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 7620 400 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7760 400 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7780 370 0 1 {name=l321 lab=qh}
C {lab_pin.sym} 7740 400 0 0 {name=l322 lab=hi_qb}
C {lab_pin.sym} 7780 430 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 7780 400 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8000 300 0 0 {name=M82 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 330 0 1 {name=l325 lab=hi_nor_qb}
C {lab_pin.sym} 7980 300 0 0 {name=l326 lab=hi_set}
C {lab_pin.sym} 8020 270 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 8020 300 0 1 {name=l328 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 8160 300 0 0 {name=M83 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8180 330 0 1 {name=l329 lab=hi_qb}
C {lab_pin.sym} 8140 300 0 0 {name=l330 lab=qh}
C {lab_pin.sym} 8180 270 0 1 {name=l331 lab=hi_nor_qb}
C {lab_pin.sym} 8180 300 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8000 400 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 370 0 1 {name=l333 lab=hi_qb}
C {lab_pin.sym} 7980 400 0 0 {name=l334 lab=hi_set}
C {lab_pin.sym} 8020 430 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 8020 400 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8160 400 0 0 {name=M85 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8180 370 0 1 {name=l337 lab=hi_qb}
C {lab_pin.sym} 8140 400 0 0 {name=l338 lab=qh}
C {lab_pin.sym} 8180 430 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 8180 400 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M90 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l357 lab=lo_tail}
C {lab_pin.sym} 380 1800 0 0 {name=l358 lab=pc}
C {lab_pin.sym} 420 1830 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l360 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=M91 L=1.0 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l361 lab=lo_dp}
C {lab_pin.sym} 180 1600 0 0 {name=l362 lab=ylp}
C {lab_pin.sym} 220 1630 0 1 {name=l363 lab=lo_tail}
C {lab_pin.sym} 220 1600 0 1 {name=l364 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=M92 L=1.0 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l365 lab=lo_dn}
C {lab_pin.sym} 580 1600 0 0 {name=l366 lab=yln}
C {lab_pin.sym} 620 1630 0 1 {name=l367 lab=lo_tail}
C {lab_pin.sym} 620 1600 0 1 {name=l368 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=M93 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l369 lab=lo_lp}
C {lab_pin.sym} 180 1400 0 0 {name=l370 lab=lo_ln}
C {lab_pin.sym} 220 1430 0 1 {name=l371 lab=lo_dp}
C {lab_pin.sym} 220 1400 0 1 {name=l372 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=M94 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l373 lab=lo_ln}
C {lab_pin.sym} 580 1400 0 0 {name=l374 lab=lo_lp}
C {lab_pin.sym} 620 1430 0 1 {name=l375 lab=lo_dn}
C {lab_pin.sym} 620 1400 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=M95 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l377 lab=lo_lp}
C {lab_pin.sym} 180 1200 0 0 {name=l378 lab=lo_ln}
C {lab_pin.sym} 220 1170 0 1 {name=l379 lab=vdd}
C {lab_pin.sym} 220 1200 0 1 {name=l380 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M96 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l381 lab=lo_ln}
C {lab_pin.sym} 580 1200 0 0 {name=l382 lab=lo_lp}
C {lab_pin.sym} 620 1170 0 1 {name=l383 lab=vdd}
C {lab_pin.sym} 620 1200 0 1 {name=l384 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=M97 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l385 lab=lo_lp}
C {lab_pin.sym} 980 1200 0 0 {name=l386 lab=pc}
C {lab_pin.sym} 1020 1170 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 1020 1200 0 1 {name=l388 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M98 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l389 lab=lo_ln}
C {lab_pin.sym} 1180 1200 0 0 {name=l390 lab=pc}
C {lab_pin.sym} 1220 1170 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l392 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=M99 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 1 {name=l393 lab=lo_dp}
C {lab_pin.sym} 1380 1200 0 0 {name=l394 lab=pc}
C {lab_pin.sym} 1420 1170 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 1420 1200 0 1 {name=l396 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M100 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l397 lab=lo_dn}
C {lab_pin.sym} 1580 1200 0 0 {name=l398 lab=pc}
C {lab_pin.sym} 1620 1170 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l400 lab=vdd}
T {SR LATCH} 7600 1140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7600 1200 0 0 {name=M163 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 1230 0 1 {name=l649 lab=lo_set}
C {lab_pin.sym} 7580 1200 0 0 {name=l650 lab=lo_lp}
C {lab_pin.sym} 7620 1170 0 1 {name=l651 lab=vdd}
C {lab_pin.sym} 7620 1200 0 1 {name=l652 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7600 1300 0 0 {name=M164 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 1270 0 1 {name=l653 lab=lo_set}
C {lab_pin.sym} 7580 1300 0 0 {name=l654 lab=lo_lp}
C {lab_pin.sym} 7620 1330 0 1 {name=l655 lab=vss}
C {lab_pin.sym} 7620 1300 0 1 {name=l656 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7800 1200 0 0 {name=M165 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 1230 0 1 {name=l657 lab=lo_clr}
C {lab_pin.sym} 7780 1200 0 0 {name=l658 lab=lo_ln}
C {lab_pin.sym} 7820 1170 0 1 {name=l659 lab=vdd}
C {lab_pin.sym} 7820 1200 0 1 {name=l660 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7800 1300 0 0 {name=M166 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7820 1270 0 1 {name=l661 lab=lo_clr}
C {lab_pin.sym} 7780 1300 0 0 {name=l662 lab=lo_ln}
C {lab_pin.sym} 7820 1330 0 1 {name=l663 lab=vss}
C {lab_pin.sym} 7820 1300 0 1 {name=l664 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7600 1500 0 0 {name=M167 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 1530 0 1 {name=l665 lab=lo_nor_q}
C {lab_pin.sym} 7580 1500 0 0 {name=l666 lab=lo_clr}
C {lab_pin.sym} 7620 1470 0 1 {name=l667 lab=vdd}
C {lab_pin.sym} 7620 1500 0 1 {name=l668 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7760 1500 0 0 {name=M168 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7780 1530 0 1 {name=l669 lab=ql}
C {lab_pin.sym} 7740 1500 0 0 {name=l670 lab=lo_qb}
C {lab_pin.sym} 7780 1470 0 1 {name=l671 lab=lo_nor_q}
C {lab_pin.sym} 7780 1500 0 1 {name=l672 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7600 1600 0 0 {name=M169 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7620 1570 0 1 {name=l673 lab=ql}
C {lab_pin.sym} 7580 1600 0 0 {name=l674 lab=lo_clr}
C {lab_pin.sym} 7620 1630 0 1 {name=l675 lab=vss}
C {lab_pin.sym} 7620 1600 0 1 {name=l676 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7760 1600 0 0 {name=M170 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7780 1570 0 1 {name=l677 lab=ql}
C {lab_pin.sym} 7740 1600 0 0 {name=l678 lab=lo_qb}
C {lab_pin.sym} 7780 1630 0 1 {name=l679 lab=vss}
C {lab_pin.sym} 7780 1600 0 1 {name=l680 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8000 1500 0 0 {name=M171 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 1530 0 1 {name=l681 lab=lo_nor_qb}
C {lab_pin.sym} 7980 1500 0 0 {name=l682 lab=lo_set}
C {lab_pin.sym} 8020 1470 0 1 {name=l683 lab=vdd}
C {lab_pin.sym} 8020 1500 0 1 {name=l684 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 8160 1500 0 0 {name=M172 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8180 1530 0 1 {name=l685 lab=lo_qb}
C {lab_pin.sym} 8140 1500 0 0 {name=l686 lab=ql}
C {lab_pin.sym} 8180 1470 0 1 {name=l687 lab=lo_nor_qb}
C {lab_pin.sym} 8180 1500 0 1 {name=l688 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1600 0 0 {name=M173 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 1570 0 1 {name=l689 lab=lo_qb}
C {lab_pin.sym} 7980 1600 0 0 {name=l690 lab=lo_set}
C {lab_pin.sym} 8020 1630 0 1 {name=l691 lab=vss}
C {lab_pin.sym} 8020 1600 0 1 {name=l692 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8160 1600 0 0 {name=M174 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8180 1570 0 1 {name=l693 lab=lo_qb}
C {lab_pin.sym} 8140 1600 0 0 {name=l694 lab=ql}
C {lab_pin.sym} 8180 1630 0 1 {name=l695 lab=vss}
C {lab_pin.sym} 8180 1600 0 1 {name=l696 lab=vss}
T {TRIM (low-Vt MOS varactors, each bit moves its units between dn and dp)} 1000 140 0 0 0.3 0.3 {}
T {bit k is the unit with mult = 2^k on each node, so dp + dn stays constant and the trim balances at 15.5} 1000 180 0 0 0.2 0.2 {}
T {low-Vt units stay inverted while dp and dn fall, so their mismatch moves the steps far less than nfet_01v8 units of the same size} 1000 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=M201 L=0.15 W=0.46 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l1001 lab=trimh[0]}
C {lab_pin.sym} 980 300 0 0 {name=l1002 lab=hi_dn}
C {lab_pin.sym} 1020 330 0 1 {name=l1003 lab=trimh[0]}
C {lab_pin.sym} 1020 300 0 1 {name=l1004 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 500 0 0 {name=M202 L=0.15 W=0.46 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l1005 lab=hi_trimb0}
C {lab_pin.sym} 980 500 0 0 {name=l1006 lab=hi_dp}
C {lab_pin.sym} 1020 530 0 1 {name=l1007 lab=hi_trimb0}
C {lab_pin.sym} 1020 500 0 1 {name=l1008 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=M203 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 730 0 1 {name=l1009 lab=hi_trimb0}
C {lab_pin.sym} 980 700 0 0 {name=l1010 lab=trimh[0]}
C {lab_pin.sym} 1020 670 0 1 {name=l1011 lab=vdd}
C {lab_pin.sym} 1020 700 0 1 {name=l1012 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M204 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l1013 lab=hi_trimb0}
C {lab_pin.sym} 980 900 0 0 {name=l1014 lab=trimh[0]}
C {lab_pin.sym} 1020 930 0 1 {name=l1015 lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=l1016 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=M205 L=0.15 W=0.46 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l1017 lab=trimh[1]}
C {lab_pin.sym} 1380 300 0 0 {name=l1018 lab=hi_dn}
C {lab_pin.sym} 1420 330 0 1 {name=l1019 lab=trimh[1]}
C {lab_pin.sym} 1420 300 0 1 {name=l1020 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 500 0 0 {name=M206 L=0.15 W=0.46 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l1021 lab=hi_trimb1}
C {lab_pin.sym} 1380 500 0 0 {name=l1022 lab=hi_dp}
C {lab_pin.sym} 1420 530 0 1 {name=l1023 lab=hi_trimb1}
C {lab_pin.sym} 1420 500 0 1 {name=l1024 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=M207 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l1025 lab=hi_trimb1}
C {lab_pin.sym} 1380 700 0 0 {name=l1026 lab=trimh[1]}
C {lab_pin.sym} 1420 670 0 1 {name=l1027 lab=vdd}
C {lab_pin.sym} 1420 700 0 1 {name=l1028 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=M208 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l1029 lab=hi_trimb1}
C {lab_pin.sym} 1380 900 0 0 {name=l1030 lab=trimh[1]}
C {lab_pin.sym} 1420 930 0 1 {name=l1031 lab=vss}
C {lab_pin.sym} 1420 900 0 1 {name=l1032 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=M209 L=0.15 W=0.46 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l1033 lab=trimh[2]}
C {lab_pin.sym} 1780 300 0 0 {name=l1034 lab=hi_dn}
C {lab_pin.sym} 1820 330 0 1 {name=l1035 lab=trimh[2]}
C {lab_pin.sym} 1820 300 0 1 {name=l1036 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=M210 L=0.15 W=0.46 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l1037 lab=hi_trimb2}
C {lab_pin.sym} 1780 500 0 0 {name=l1038 lab=hi_dp}
C {lab_pin.sym} 1820 530 0 1 {name=l1039 lab=hi_trimb2}
C {lab_pin.sym} 1820 500 0 1 {name=l1040 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=M211 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 730 0 1 {name=l1041 lab=hi_trimb2}
C {lab_pin.sym} 1780 700 0 0 {name=l1042 lab=trimh[2]}
C {lab_pin.sym} 1820 670 0 1 {name=l1043 lab=vdd}
C {lab_pin.sym} 1820 700 0 1 {name=l1044 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M212 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l1045 lab=hi_trimb2}
C {lab_pin.sym} 1780 900 0 0 {name=l1046 lab=trimh[2]}
C {lab_pin.sym} 1820 930 0 1 {name=l1047 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l1048 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 300 0 0 {name=M213 L=0.15 W=0.46 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l1049 lab=trimh[3]}
C {lab_pin.sym} 2180 300 0 0 {name=l1050 lab=hi_dn}
C {lab_pin.sym} 2220 330 0 1 {name=l1051 lab=trimh[3]}
C {lab_pin.sym} 2220 300 0 1 {name=l1052 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 500 0 0 {name=M214 L=0.15 W=0.46 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l1053 lab=hi_trimb3}
C {lab_pin.sym} 2180 500 0 0 {name=l1054 lab=hi_dp}
C {lab_pin.sym} 2220 530 0 1 {name=l1055 lab=hi_trimb3}
C {lab_pin.sym} 2220 500 0 1 {name=l1056 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=M215 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 730 0 1 {name=l1057 lab=hi_trimb3}
C {lab_pin.sym} 2180 700 0 0 {name=l1058 lab=trimh[3]}
C {lab_pin.sym} 2220 670 0 1 {name=l1059 lab=vdd}
C {lab_pin.sym} 2220 700 0 1 {name=l1060 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=M216 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 870 0 1 {name=l1061 lab=hi_trimb3}
C {lab_pin.sym} 2180 900 0 0 {name=l1062 lab=trimh[3]}
C {lab_pin.sym} 2220 930 0 1 {name=l1063 lab=vss}
C {lab_pin.sym} 2220 900 0 1 {name=l1064 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 300 0 0 {name=M217 L=0.15 W=0.46 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l1065 lab=trimh[4]}
C {lab_pin.sym} 2580 300 0 0 {name=l1066 lab=hi_dn}
C {lab_pin.sym} 2620 330 0 1 {name=l1067 lab=trimh[4]}
C {lab_pin.sym} 2620 300 0 1 {name=l1068 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 500 0 0 {name=M218 L=0.15 W=0.46 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l1069 lab=hi_trimb4}
C {lab_pin.sym} 2580 500 0 0 {name=l1070 lab=hi_dp}
C {lab_pin.sym} 2620 530 0 1 {name=l1071 lab=hi_trimb4}
C {lab_pin.sym} 2620 500 0 1 {name=l1072 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 700 0 0 {name=M219 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 730 0 1 {name=l1073 lab=hi_trimb4}
C {lab_pin.sym} 2580 700 0 0 {name=l1074 lab=trimh[4]}
C {lab_pin.sym} 2620 670 0 1 {name=l1075 lab=vdd}
C {lab_pin.sym} 2620 700 0 1 {name=l1076 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 900 0 0 {name=M220 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l1077 lab=hi_trimb4}
C {lab_pin.sym} 2580 900 0 0 {name=l1078 lab=trimh[4]}
C {lab_pin.sym} 2620 930 0 1 {name=l1079 lab=vss}
C {lab_pin.sym} 2620 900 0 1 {name=l1080 lab=vss}
T {TRIM (low-Vt MOS varactors, each bit moves its units between dn and dp)} 1000 1340 0 0 0.3 0.3 {}
T {bit k is the unit with mult = 2^k on each node, so dp + dn stays constant and the trim balances at 15.5} 1000 1380 0 0 0.2 0.2 {}
T {low-Vt units stay inverted while dp and dn fall, so their mismatch moves the steps far less than nfet_01v8 units of the same size} 1000 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=M221 L=0.15 W=0.46 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l1081 lab=triml[0]}
C {lab_pin.sym} 980 1500 0 0 {name=l1082 lab=lo_dn}
C {lab_pin.sym} 1020 1530 0 1 {name=l1083 lab=triml[0]}
C {lab_pin.sym} 1020 1500 0 1 {name=l1084 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1700 0 0 {name=M222 L=0.15 W=0.46 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=l1085 lab=lo_trimb0}
C {lab_pin.sym} 980 1700 0 0 {name=l1086 lab=lo_dp}
C {lab_pin.sym} 1020 1730 0 1 {name=l1087 lab=lo_trimb0}
C {lab_pin.sym} 1020 1700 0 1 {name=l1088 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1900 0 0 {name=M223 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1930 0 1 {name=l1089 lab=lo_trimb0}
C {lab_pin.sym} 980 1900 0 0 {name=l1090 lab=triml[0]}
C {lab_pin.sym} 1020 1870 0 1 {name=l1091 lab=vdd}
C {lab_pin.sym} 1020 1900 0 1 {name=l1092 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=M224 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l1093 lab=lo_trimb0}
C {lab_pin.sym} 980 2100 0 0 {name=l1094 lab=triml[0]}
C {lab_pin.sym} 1020 2130 0 1 {name=l1095 lab=vss}
C {lab_pin.sym} 1020 2100 0 1 {name=l1096 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1500 0 0 {name=M225 L=0.15 W=0.46 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l1097 lab=triml[1]}
C {lab_pin.sym} 1380 1500 0 0 {name=l1098 lab=lo_dn}
C {lab_pin.sym} 1420 1530 0 1 {name=l1099 lab=triml[1]}
C {lab_pin.sym} 1420 1500 0 1 {name=l1100 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1700 0 0 {name=M226 L=0.15 W=0.46 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l1101 lab=lo_trimb1}
C {lab_pin.sym} 1380 1700 0 0 {name=l1102 lab=lo_dp}
C {lab_pin.sym} 1420 1730 0 1 {name=l1103 lab=lo_trimb1}
C {lab_pin.sym} 1420 1700 0 1 {name=l1104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1900 0 0 {name=M227 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1930 0 1 {name=l1105 lab=lo_trimb1}
C {lab_pin.sym} 1380 1900 0 0 {name=l1106 lab=triml[1]}
C {lab_pin.sym} 1420 1870 0 1 {name=l1107 lab=vdd}
C {lab_pin.sym} 1420 1900 0 1 {name=l1108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=M228 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l1109 lab=lo_trimb1}
C {lab_pin.sym} 1380 2100 0 0 {name=l1110 lab=triml[1]}
C {lab_pin.sym} 1420 2130 0 1 {name=l1111 lab=vss}
C {lab_pin.sym} 1420 2100 0 1 {name=l1112 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1500 0 0 {name=M229 L=0.15 W=0.46 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l1113 lab=triml[2]}
C {lab_pin.sym} 1780 1500 0 0 {name=l1114 lab=lo_dn}
C {lab_pin.sym} 1820 1530 0 1 {name=l1115 lab=triml[2]}
C {lab_pin.sym} 1820 1500 0 1 {name=l1116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1700 0 0 {name=M230 L=0.15 W=0.46 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l1117 lab=lo_trimb2}
C {lab_pin.sym} 1780 1700 0 0 {name=l1118 lab=lo_dp}
C {lab_pin.sym} 1820 1730 0 1 {name=l1119 lab=lo_trimb2}
C {lab_pin.sym} 1820 1700 0 1 {name=l1120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1900 0 0 {name=M231 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1930 0 1 {name=l1121 lab=lo_trimb2}
C {lab_pin.sym} 1780 1900 0 0 {name=l1122 lab=triml[2]}
C {lab_pin.sym} 1820 1870 0 1 {name=l1123 lab=vdd}
C {lab_pin.sym} 1820 1900 0 1 {name=l1124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=M232 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l1125 lab=lo_trimb2}
C {lab_pin.sym} 1780 2100 0 0 {name=l1126 lab=triml[2]}
C {lab_pin.sym} 1820 2130 0 1 {name=l1127 lab=vss}
C {lab_pin.sym} 1820 2100 0 1 {name=l1128 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1500 0 0 {name=M233 L=0.15 W=0.46 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=l1129 lab=triml[3]}
C {lab_pin.sym} 2180 1500 0 0 {name=l1130 lab=lo_dn}
C {lab_pin.sym} 2220 1530 0 1 {name=l1131 lab=triml[3]}
C {lab_pin.sym} 2220 1500 0 1 {name=l1132 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1700 0 0 {name=M234 L=0.15 W=0.46 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 1670 0 1 {name=l1133 lab=lo_trimb3}
C {lab_pin.sym} 2180 1700 0 0 {name=l1134 lab=lo_dp}
C {lab_pin.sym} 2220 1730 0 1 {name=l1135 lab=lo_trimb3}
C {lab_pin.sym} 2220 1700 0 1 {name=l1136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1900 0 0 {name=M235 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1930 0 1 {name=l1137 lab=lo_trimb3}
C {lab_pin.sym} 2180 1900 0 0 {name=l1138 lab=triml[3]}
C {lab_pin.sym} 2220 1870 0 1 {name=l1139 lab=vdd}
C {lab_pin.sym} 2220 1900 0 1 {name=l1140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2100 0 0 {name=M236 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2070 0 1 {name=l1141 lab=lo_trimb3}
C {lab_pin.sym} 2180 2100 0 0 {name=l1142 lab=triml[3]}
C {lab_pin.sym} 2220 2130 0 1 {name=l1143 lab=vss}
C {lab_pin.sym} 2220 2100 0 1 {name=l1144 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1500 0 0 {name=M237 L=0.15 W=0.46 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 1 {name=l1145 lab=triml[4]}
C {lab_pin.sym} 2580 1500 0 0 {name=l1146 lab=lo_dn}
C {lab_pin.sym} 2620 1530 0 1 {name=l1147 lab=triml[4]}
C {lab_pin.sym} 2620 1500 0 1 {name=l1148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 1700 0 0 {name=M238 L=0.15 W=0.46 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1670 0 1 {name=l1149 lab=lo_trimb4}
C {lab_pin.sym} 2580 1700 0 0 {name=l1150 lab=lo_dp}
C {lab_pin.sym} 2620 1730 0 1 {name=l1151 lab=lo_trimb4}
C {lab_pin.sym} 2620 1700 0 1 {name=l1152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1900 0 0 {name=M239 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1930 0 1 {name=l1153 lab=lo_trimb4}
C {lab_pin.sym} 2580 1900 0 0 {name=l1154 lab=triml[4]}
C {lab_pin.sym} 2620 1870 0 1 {name=l1155 lab=vdd}
C {lab_pin.sym} 2620 1900 0 1 {name=l1156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2100 0 0 {name=M240 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2070 0 1 {name=l1157 lab=lo_trimb4}
C {lab_pin.sym} 2580 2100 0 0 {name=l1158 lab=triml[4]}
C {lab_pin.sym} 2620 2130 0 1 {name=l1159 lab=vss}
C {lab_pin.sym} 2620 2100 0 1 {name=l1160 lab=vss}
