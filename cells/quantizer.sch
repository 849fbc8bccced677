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
T {TRIM (MOS varactors, cap off when a bit is high)} 1000 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M12 L=0.15 W=1.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l45 lab=trimh[0]}
C {lab_pin.sym} 980 300 0 0 {name=l46 lab=hi_dn}
C {lab_pin.sym} 1020 330 0 1 {name=l47 lab=trimh[0]}
C {lab_pin.sym} 1020 300 0 1 {name=l48 lab=vss}
T {1.45 um unit: on the extracted layout wider units add no range, while the step keeps growing} 1060 290 0 0 0.2 0.2 {}
T {bit k is the unit gate with mult = 2^k, so every unit has the same edge capacitance and the carry steps stay even} 1060 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M13 L=0.15 W=1.45 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 980 500 0 0 {name=l50 lab=hi_dp}
C {lab_pin.sym} 1020 530 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 500 0 1 {name=l52 lab=vss}
T {held at code 16} 1060 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M14 L=0.15 W=1.45 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l53 lab=trimh[1]}
C {lab_pin.sym} 1180 300 0 0 {name=l54 lab=hi_dn}
C {lab_pin.sym} 1220 330 0 1 {name=l55 lab=trimh[1]}
C {lab_pin.sym} 1220 300 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M18 L=0.15 W=1.45 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l69 lab=trimh[2]}
C {lab_pin.sym} 1580 300 0 0 {name=l70 lab=hi_dn}
C {lab_pin.sym} 1620 330 0 1 {name=l71 lab=trimh[2]}
C {lab_pin.sym} 1620 300 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M26 L=0.15 W=1.45 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l101 lab=trimh[3]}
C {lab_pin.sym} 2380 300 0 0 {name=l102 lab=hi_dn}
C {lab_pin.sym} 2420 330 0 1 {name=l103 lab=trimh[3]}
C {lab_pin.sym} 2420 300 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=M42 L=0.15 W=1.45 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 270 0 1 {name=l165 lab=trimh[4]}
C {lab_pin.sym} 3980 300 0 0 {name=l166 lab=hi_dn}
C {lab_pin.sym} 4020 330 0 1 {name=l167 lab=trimh[4]}
C {lab_pin.sym} 4020 300 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 500 0 0 {name=M43 L=0.15 W=1.45 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 470 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 3980 500 0 0 {name=l170 lab=hi_dp}
C {lab_pin.sym} 4020 530 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 4020 500 0 1 {name=l172 lab=vss}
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
T {TRIM (MOS varactors, cap off when a bit is high)} 1000 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=M101 L=0.15 W=1.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l401 lab=triml[0]}
C {lab_pin.sym} 980 1500 0 0 {name=l402 lab=lo_dn}
C {lab_pin.sym} 1020 1530 0 1 {name=l403 lab=triml[0]}
C {lab_pin.sym} 1020 1500 0 1 {name=l404 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=M102 L=0.15 W=1.45 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1670 0 1 {name=l405 lab=vss}
C {lab_pin.sym} 980 1700 0 0 {name=l406 lab=lo_dp}
C {lab_pin.sym} 1020 1730 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 1020 1700 0 1 {name=l408 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M103 L=0.15 W=1.45 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l409 lab=triml[1]}
C {lab_pin.sym} 1180 1500 0 0 {name=l410 lab=lo_dn}
C {lab_pin.sym} 1220 1530 0 1 {name=l411 lab=triml[1]}
C {lab_pin.sym} 1220 1500 0 1 {name=l412 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M107 L=0.15 W=1.45 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l425 lab=triml[2]}
C {lab_pin.sym} 1580 1500 0 0 {name=l426 lab=lo_dn}
C {lab_pin.sym} 1620 1530 0 1 {name=l427 lab=triml[2]}
C {lab_pin.sym} 1620 1500 0 1 {name=l428 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=M115 L=0.15 W=1.45 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l457 lab=triml[3]}
C {lab_pin.sym} 2380 1500 0 0 {name=l458 lab=lo_dn}
C {lab_pin.sym} 2420 1530 0 1 {name=l459 lab=triml[3]}
C {lab_pin.sym} 2420 1500 0 1 {name=l460 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1500 0 0 {name=M131 L=0.15 W=1.45 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1470 0 1 {name=l521 lab=triml[4]}
C {lab_pin.sym} 3980 1500 0 0 {name=l522 lab=lo_dn}
C {lab_pin.sym} 4020 1530 0 1 {name=l523 lab=triml[4]}
C {lab_pin.sym} 4020 1500 0 1 {name=l524 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1700 0 0 {name=M132 L=0.15 W=1.45 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1670 0 1 {name=l525 lab=vdd}
C {lab_pin.sym} 3980 1700 0 0 {name=l526 lab=lo_dp}
C {lab_pin.sym} 4020 1730 0 1 {name=l527 lab=vdd}
C {lab_pin.sym} 4020 1700 0 1 {name=l528 lab=vss}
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
