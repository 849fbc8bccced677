v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=vss}
T {ENABLE INVERTER} -60 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {slow fall keeps M4 on until M11 conducts} 70 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {BOOT CAPACITOR, CHARGED WHILE EN IS LOW} -60 270 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l9 lab=top}
C {lab_pin.sym} 0 430 0 1 {name=l10 lab=bot}
T {0.53 pF, boost 0.88 vdd at tt} 70 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 400 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 430 0 1 {name=l11 lab=top}
C {lab_pin.sym} 340 400 0 0 {name=l12 lab=gate}
C {lab_pin.sym} 380 370 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 380 400 0 1 {name=l14 lab=top}
T {well on the boot node, which never falls below vdd} 430 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M4 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l15 lab=bot}
C {lab_pin.sym} 700 400 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 740 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 740 400 0 1 {name=l18 lab=vss}
T {holds the bottom plate while the gate charges, else it dips below ground} 790 340 0 0 0.2 0.2 {}
T {GATE DISCHARGE} -60 670 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l19 lab=gate}
C {lab_pin.sym} -20 800 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l21 lab=mid}
C {lab_pin.sym} 20 800 0 1 {name=l22 lab=vss}
T {keeps the boosted gate off M6 drain} 70 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l23 lab=mid}
C {lab_pin.sym} 340 800 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 380 830 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 380 800 0 1 {name=l26 lab=vss}
T {BOOST WHILE EN IS HIGH} -60 1070 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=gate}
C {lab_pin.sym} -20 1200 0 0 {name=l28 lab=ctl}
C {lab_pin.sym} 20 1170 0 1 {name=l29 lab=top}
C {lab_pin.sym} 20 1200 0 1 {name=l30 lab=top}
T {slow enough that M4 can hold the bottom plate} 70 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1230 0 1 {name=l31 lab=ctl}
C {lab_pin.sym} 340 1200 0 0 {name=l32 lab=en}
C {lab_pin.sym} 380 1170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 380 1200 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l35 lab=ctl}
C {lab_pin.sym} 700 1200 0 0 {name=l36 lab=en}
C {lab_pin.sym} 740 1230 0 1 {name=l37 lab=bot}
C {lab_pin.sym} 740 1200 0 1 {name=l38 lab=vss}
T {starts M7 before the gate rises} 790 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l39 lab=ctl}
C {lab_pin.sym} 1060 1200 0 0 {name=l40 lab=gate}
C {lab_pin.sym} 1100 1230 0 1 {name=l41 lab=bot}
C {lab_pin.sym} 1100 1200 0 1 {name=l42 lab=vss}
T {holds M7 gate at the input level} 1150 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1480 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l43 lab=in}
C {lab_pin.sym} -20 1480 0 0 {name=l44 lab=gate}
C {lab_pin.sym} 20 1510 0 1 {name=l45 lab=bot}
C {lab_pin.sym} 20 1480 0 1 {name=l46 lab=vss}
T {SAMPLING SWITCH} -60 1750 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1880 0 0 {name=M12 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l47 lab=in}
C {lab_pin.sym} -20 1880 0 0 {name=l48 lab=gate}
C {lab_pin.sym} 20 1910 0 1 {name=l49 lab=out}
C {lab_pin.sym} 20 1880 0 1 {name=l50 lab=vss}
T {180 Ohm at slow_hot, 1.5 ns on 1 pF} 70 1820 0 0 0.2 0.2 {}
