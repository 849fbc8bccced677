v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=up}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=dn}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=p1}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=p1d}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=p2}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=p2d}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=refp}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=refn}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vcm}
C {iopin.sym} -400 -20 0 0 {name=p10 lab=vcmi}
C {iopin.sym} -400 0 0 0 {name=p11 lab=outp}
C {iopin.sym} -400 20 0 0 {name=p12 lab=outn}
C {iopin.sym} -400 40 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p14 lab=vss}
T {CODE LATCH, TRANSPARENT WHILE P1 IS HIGH} -60 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=p1b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=p1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MC1P L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=p1b}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=p1}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=ML1P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=ml1_a}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {holds v[n-1] through phase 2} 790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=ML1P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=upqb}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=p1b}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=ml1_a}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=ML1N2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=upqb}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=p1}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=ml1_b}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=ML1N1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=ml1_b}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=up}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=ML1IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=upq}
C {lab_pin.sym} -20 280 0 0 {name=l26 lab=upqb}
C {lab_pin.sym} 20 310 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 280 0 0 {name=ML1IP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 310 0 1 {name=l29 lab=upq}
C {lab_pin.sym} 340 280 0 0 {name=l30 lab=upqb}
C {lab_pin.sym} 380 250 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 380 280 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 280 0 0 {name=ML1P3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 310 0 1 {name=l33 lab=ml1_c}
C {lab_pin.sym} 700 280 0 0 {name=l34 lab=upq}
C {lab_pin.sym} 740 250 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 740 280 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 280 0 0 {name=ML1P4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 310 0 1 {name=l37 lab=upqb}
C {lab_pin.sym} 1060 280 0 0 {name=l38 lab=p1}
C {lab_pin.sym} 1100 250 0 1 {name=l39 lab=ml1_c}
C {lab_pin.sym} 1100 280 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 280 0 0 {name=ML1N4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 250 0 1 {name=l41 lab=upqb}
C {lab_pin.sym} 1420 280 0 0 {name=l42 lab=p1b}
C {lab_pin.sym} 1460 310 0 1 {name=l43 lab=ml1_d}
C {lab_pin.sym} 1460 280 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 280 0 0 {name=ML1N3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l45 lab=ml1_d}
C {lab_pin.sym} 1780 280 0 0 {name=l46 lab=upq}
C {lab_pin.sym} 1820 310 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1820 280 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=ML2P1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l49 lab=ml2_a}
C {lab_pin.sym} -20 560 0 0 {name=l50 lab=dn}
C {lab_pin.sym} 20 530 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 560 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 560 0 0 {name=ML2P2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 590 0 1 {name=l53 lab=dnqb}
C {lab_pin.sym} 340 560 0 0 {name=l54 lab=p1b}
C {lab_pin.sym} 380 530 0 1 {name=l55 lab=ml2_a}
C {lab_pin.sym} 380 560 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 560 0 0 {name=ML2N2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 530 0 1 {name=l57 lab=dnqb}
C {lab_pin.sym} 700 560 0 0 {name=l58 lab=p1}
C {lab_pin.sym} 740 590 0 1 {name=l59 lab=ml2_b}
C {lab_pin.sym} 740 560 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 560 0 0 {name=ML2N1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 530 0 1 {name=l61 lab=ml2_b}
C {lab_pin.sym} 1060 560 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 1100 590 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1100 560 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 560 0 0 {name=ML2IN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 530 0 1 {name=l65 lab=dnq}
C {lab_pin.sym} 1420 560 0 0 {name=l66 lab=dnqb}
C {lab_pin.sym} 1460 590 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1460 560 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 560 0 0 {name=ML2IP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 590 0 1 {name=l69 lab=dnq}
C {lab_pin.sym} 1780 560 0 0 {name=l70 lab=dnqb}
C {lab_pin.sym} 1820 530 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 560 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=ML2P3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=ml2_c}
C {lab_pin.sym} -20 840 0 0 {name=l74 lab=dnq}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 840 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 840 0 0 {name=ML2P4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 870 0 1 {name=l77 lab=dnqb}
C {lab_pin.sym} 340 840 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 380 810 0 1 {name=l79 lab=ml2_c}
C {lab_pin.sym} 380 840 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 840 0 0 {name=ML2N4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 810 0 1 {name=l81 lab=dnqb}
C {lab_pin.sym} 700 840 0 0 {name=l82 lab=p1b}
C {lab_pin.sym} 740 870 0 1 {name=l83 lab=ml2_d}
C {lab_pin.sym} 740 840 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 840 0 0 {name=ML2N3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 810 0 1 {name=l85 lab=ml2_d}
C {lab_pin.sym} 1060 840 0 0 {name=l86 lab=dnq}
C {lab_pin.sym} 1100 870 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1100 840 0 1 {name=l88 lab=vss}
T {LEVEL SELECT, GATED BY P1D} -60 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1240 0 0 {name=MUPA L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l89 lab=selupb}
C {lab_pin.sym} -20 1240 0 0 {name=l90 lab=p1d}
C {lab_pin.sym} 20 1210 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1240 0 1 {name=l92 lab=vdd}
T {pull-up opens the reference gates at the p1d fall} 70 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1240 0 0 {name=MUPB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1270 0 1 {name=l93 lab=selupb}
C {lab_pin.sym} 340 1240 0 0 {name=l94 lab=upq}
C {lab_pin.sym} 380 1210 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 380 1240 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1240 0 0 {name=MUNA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1210 0 1 {name=l97 lab=selupb}
C {lab_pin.sym} 700 1240 0 0 {name=l98 lab=p1d}
C {lab_pin.sym} 740 1270 0 1 {name=l99 lab=mu_s}
C {lab_pin.sym} 740 1240 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1240 0 0 {name=MUNB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1210 0 1 {name=l101 lab=mu_s}
C {lab_pin.sym} 1060 1240 0 0 {name=l102 lab=upq}
C {lab_pin.sym} 1100 1270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1100 1240 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1240 0 0 {name=MUIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1210 0 1 {name=l105 lab=selup}
C {lab_pin.sym} 1420 1240 0 0 {name=l106 lab=selupb}
C {lab_pin.sym} 1460 1270 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1460 1240 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1240 0 0 {name=MUIP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l109 lab=selup}
C {lab_pin.sym} 1780 1240 0 0 {name=l110 lab=selupb}
C {lab_pin.sym} 1820 1210 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1820 1240 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1520 0 0 {name=MDPA L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=l113 lab=seldnb}
C {lab_pin.sym} -20 1520 0 0 {name=l114 lab=p1d}
C {lab_pin.sym} 20 1490 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1520 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 1520 0 0 {name=MDPB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1550 0 1 {name=l117 lab=seldnb}
C {lab_pin.sym} 340 1520 0 0 {name=l118 lab=dnq}
C {lab_pin.sym} 380 1490 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 380 1520 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 1520 0 0 {name=MDNA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1490 0 1 {name=l121 lab=seldnb}
C {lab_pin.sym} 700 1520 0 0 {name=l122 lab=p1d}
C {lab_pin.sym} 740 1550 0 1 {name=l123 lab=md_s}
C {lab_pin.sym} 740 1520 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1520 0 0 {name=MDNB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1490 0 1 {name=l125 lab=md_s}
C {lab_pin.sym} 1060 1520 0 0 {name=l126 lab=dnq}
C {lab_pin.sym} 1100 1550 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1100 1520 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1520 0 0 {name=MDIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1490 0 1 {name=l129 lab=seldn}
C {lab_pin.sym} 1420 1520 0 0 {name=l130 lab=seldnb}
C {lab_pin.sym} 1460 1550 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1460 1520 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1520 0 0 {name=MDIP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1550 0 1 {name=l133 lab=seldn}
C {lab_pin.sym} 1780 1520 0 0 {name=l134 lab=seldnb}
C {lab_pin.sym} 1820 1490 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1820 1520 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MZPA L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l137 lab=selzb}
C {lab_pin.sym} -20 1800 0 0 {name=l138 lab=p1d}
C {lab_pin.sym} 20 1770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l140 lab=vdd}
T {drives two 40 um PMOS gates} 70 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1800 0 0 {name=MZPB L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1830 0 1 {name=l141 lab=selzb}
C {lab_pin.sym} 340 1800 0 0 {name=l142 lab=upqb}
C {lab_pin.sym} 380 1770 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 380 1800 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1800 0 0 {name=MZPC L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1830 0 1 {name=l145 lab=selzb}
C {lab_pin.sym} 700 1800 0 0 {name=l146 lab=dnqb}
C {lab_pin.sym} 740 1770 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 740 1800 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1800 0 0 {name=MZNA L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 1 {name=l149 lab=selzb}
C {lab_pin.sym} 1060 1800 0 0 {name=l150 lab=p1d}
C {lab_pin.sym} 1100 1830 0 1 {name=l151 lab=mz_s1}
C {lab_pin.sym} 1100 1800 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1800 0 0 {name=MZNB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 1 {name=l153 lab=mz_s1}
C {lab_pin.sym} 1420 1800 0 0 {name=l154 lab=upqb}
C {lab_pin.sym} 1460 1830 0 1 {name=l155 lab=mz_s2}
C {lab_pin.sym} 1460 1800 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MZNC L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l157 lab=mz_s2}
C {lab_pin.sym} 1780 1800 0 0 {name=l158 lab=dnqb}
C {lab_pin.sym} 1820 1830 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MZIN L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l161 lab=selz}
C {lab_pin.sym} -20 2080 0 0 {name=l162 lab=selzb}
C {lab_pin.sym} 20 2110 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 2080 0 0 {name=MZIP L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2110 0 1 {name=l165 lab=selz}
C {lab_pin.sym} 340 2080 0 0 {name=l166 lab=selzb}
C {lab_pin.sym} 380 2050 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 380 2080 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 2080 0 0 {name=MC2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2050 0 1 {name=l169 lab=p2db}
C {lab_pin.sym} 700 2080 0 0 {name=l170 lab=p2d}
C {lab_pin.sym} 740 2110 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 740 2080 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2080 0 0 {name=MC2P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2110 0 1 {name=l173 lab=p2db}
C {lab_pin.sym} 1060 2080 0 0 {name=l174 lab=p2d}
C {lab_pin.sym} 1100 2050 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1100 2080 0 1 {name=l176 lab=vdd}
T {LEFT PLATES, P SIDE} -60 2350 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2480 0 0 {name=MPUN L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l177 lab=lp}
C {lab_pin.sym} -20 2480 0 0 {name=l178 lab=selup}
C {lab_pin.sym} 20 2510 0 1 {name=l179 lab=refn}
C {lab_pin.sym} 20 2480 0 1 {name=l180 lab=vss}
T {NMOS carries 0.65 V} 70 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2480 0 0 {name=MPUP L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2510 0 1 {name=l181 lab=lp}
C {lab_pin.sym} 340 2480 0 0 {name=l182 lab=selupb}
C {lab_pin.sym} 380 2450 0 1 {name=l183 lab=refn}
C {lab_pin.sym} 380 2480 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2480 0 0 {name=MPDN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2450 0 1 {name=l185 lab=lp}
C {lab_pin.sym} 700 2480 0 0 {name=l186 lab=seldn}
C {lab_pin.sym} 740 2510 0 1 {name=l187 lab=refp}
C {lab_pin.sym} 740 2480 0 1 {name=l188 lab=vss}
T {PMOS carries 1.15 V} 790 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2480 0 0 {name=MPDP L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2510 0 1 {name=l189 lab=lp}
C {lab_pin.sym} 1060 2480 0 0 {name=l190 lab=seldnb}
C {lab_pin.sym} 1100 2450 0 1 {name=l191 lab=refp}
C {lab_pin.sym} 1100 2480 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2480 0 0 {name=MPZN L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2450 0 1 {name=l193 lab=lp}
C {lab_pin.sym} 1420 2480 0 0 {name=l194 lab=selz}
C {lab_pin.sym} 1460 2510 0 1 {name=l195 lab=vcm}
C {lab_pin.sym} 1460 2480 0 1 {name=l196 lab=vss}
T {as tgate, 630 Ohm worst near 0.85 V} 1510 2420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2480 0 0 {name=MPZP L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2510 0 1 {name=l197 lab=lp}
C {lab_pin.sym} 1780 2480 0 0 {name=l198 lab=selzb}
C {lab_pin.sym} 1820 2450 0 1 {name=l199 lab=vcm}
C {lab_pin.sym} 1820 2480 0 1 {name=l200 lab=vdd}
T {LEFT PLATES, N SIDE} -60 2750 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2880 0 0 {name=MNUN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l201 lab=ln}
C {lab_pin.sym} -20 2880 0 0 {name=l202 lab=selup}
C {lab_pin.sym} 20 2910 0 1 {name=l203 lab=refp}
C {lab_pin.sym} 20 2880 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 2880 0 0 {name=MNUP L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2910 0 1 {name=l205 lab=ln}
C {lab_pin.sym} 340 2880 0 0 {name=l206 lab=selupb}
C {lab_pin.sym} 380 2850 0 1 {name=l207 lab=refp}
C {lab_pin.sym} 380 2880 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 2880 0 0 {name=MNDN L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 2850 0 1 {name=l209 lab=ln}
C {lab_pin.sym} 700 2880 0 0 {name=l210 lab=seldn}
C {lab_pin.sym} 740 2910 0 1 {name=l211 lab=refn}
C {lab_pin.sym} 740 2880 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 2880 0 0 {name=MNDP L=0.35 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 2910 0 1 {name=l213 lab=ln}
C {lab_pin.sym} 1060 2880 0 0 {name=l214 lab=seldnb}
C {lab_pin.sym} 1100 2850 0 1 {name=l215 lab=refn}
C {lab_pin.sym} 1100 2880 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 2880 0 0 {name=MNZN L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 2850 0 1 {name=l217 lab=ln}
C {lab_pin.sym} 1420 2880 0 0 {name=l218 lab=selz}
C {lab_pin.sym} 1460 2910 0 1 {name=l219 lab=vcm}
C {lab_pin.sym} 1460 2880 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2880 0 0 {name=MNZP L=0.35 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 2910 0 1 {name=l221 lab=ln}
C {lab_pin.sym} 1780 2880 0 0 {name=l222 lab=selzb}
C {lab_pin.sym} 1820 2850 0 1 {name=l223 lab=vcm}
C {lab_pin.sym} 1820 2880 0 1 {name=l224 lab=vdd}
T {LEFT PLATES TO VCM IN PHASE 2} -60 3150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3280 0 0 {name=MSN L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3250 0 1 {name=l225 lab=lp}
C {lab_pin.sym} -20 3280 0 0 {name=l226 lab=p2d}
C {lab_pin.sym} 20 3310 0 1 {name=l227 lab=vcm}
C {lab_pin.sym} 20 3280 0 1 {name=l228 lab=vss}
T {about 170 Ohm a side at slow_hot, inside the phase-2 settling loop} 70 3220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 3280 0 0 {name=MSP L=0.35 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 3310 0 1 {name=l229 lab=lp}
C {lab_pin.sym} 340 3280 0 0 {name=l230 lab=p2db}
C {lab_pin.sym} 380 3250 0 1 {name=l231 lab=vcm}
C {lab_pin.sym} 380 3280 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 3280 0 0 {name=MSN2 L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 3250 0 1 {name=l275 lab=ln}
C {lab_pin.sym} 700 3280 0 0 {name=l276 lab=p2d}
C {lab_pin.sym} 740 3310 0 1 {name=l277 lab=vcm}
C {lab_pin.sym} 740 3280 0 1 {name=l278 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 3280 0 0 {name=MSP2 L=0.35 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 3310 0 1 {name=l279 lab=ln}
C {lab_pin.sym} 1060 3280 0 0 {name=l280 lab=p2db}
C {lab_pin.sym} 1100 3250 0 1 {name=l281 lab=vcm}
C {lab_pin.sym} 1100 3280 0 1 {name=l282 lab=vdd}
T {CAPACITORS AND RIGHT PLATES} -60 3550 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3680 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3650 0 1 {name=l233 lab=rp}
C {lab_pin.sym} 0 3710 0 1 {name=l234 lab=lp}
T {Cd1 = 1 pF like Cs1, c0 on the summing node} 70 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 3680 0 0 {name=C2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 3650 0 1 {name=l235 lab=rn}
C {lab_pin.sym} 360 3710 0 1 {name=l236 lab=ln}
C {sky130_fd_pr/nfet_01v8.sym} 720 3680 0 0 {name=MR1 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 3650 0 1 {name=l237 lab=rp}
C {lab_pin.sym} 700 3680 0 0 {name=l238 lab=p1}
C {lab_pin.sym} 740 3710 0 1 {name=l239 lab=vcmi}
C {lab_pin.sym} 740 3680 0 1 {name=l240 lab=vss}
T {at vcmi, 0.25 V, so regular Vt} 790 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 3680 0 0 {name=MR2 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 3650 0 1 {name=l241 lab=rn}
C {lab_pin.sym} 1060 3680 0 0 {name=l242 lab=p1}
C {lab_pin.sym} 1100 3710 0 1 {name=l243 lab=vcmi}
C {lab_pin.sym} 1100 3680 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 3680 0 0 {name=MR3 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 3650 0 1 {name=l245 lab=rp}
C {lab_pin.sym} 1420 3680 0 0 {name=l246 lab=p2}
C {lab_pin.sym} 1460 3710 0 1 {name=l247 lab=outp}
C {lab_pin.sym} 1460 3680 0 1 {name=l248 lab=vss}
T {inside the integrator loop, kept under 200 Ohm} 1510 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3680 0 0 {name=MR4 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3650 0 1 {name=l249 lab=rn}
C {lab_pin.sym} 1780 3680 0 0 {name=l250 lab=p2}
C {lab_pin.sym} 1820 3710 0 1 {name=l251 lab=outn}
C {lab_pin.sym} 1820 3680 0 1 {name=l252 lab=vss}
T {ESTIMATED WIRE LOADS} -60 3950 0 0 0.4 0.4 {}
C {capa.sym} 0 4080 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 4050 0 1 {name=l253 lab=p1}
C {lab_pin.sym} 0 4110 0 1 {name=l254 lab=vss}
C {capa.sym} 360 4080 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 4050 0 1 {name=l255 lab=p1d}
C {lab_pin.sym} 360 4110 0 1 {name=l256 lab=vss}
C {capa.sym} 720 4080 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 4050 0 1 {name=l257 lab=p2}
C {lab_pin.sym} 720 4110 0 1 {name=l258 lab=vss}
C {capa.sym} 1080 4080 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 4050 0 1 {name=l259 lab=p2d}
C {lab_pin.sym} 1080 4110 0 1 {name=l260 lab=vss}
C {capa.sym} 1440 4080 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 4050 0 1 {name=l261 lab=refp}
C {lab_pin.sym} 1440 4110 0 1 {name=l262 lab=vss}
C {capa.sym} 1800 4080 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 4050 0 1 {name=l263 lab=refn}
C {lab_pin.sym} 1800 4110 0 1 {name=l264 lab=vss}
C {capa.sym} 0 4360 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 4330 0 1 {name=l265 lab=vcm}
C {lab_pin.sym} 0 4390 0 1 {name=l266 lab=vss}
C {capa.sym} 360 4360 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 360 4330 0 1 {name=l267 lab=lp}
C {lab_pin.sym} 360 4390 0 1 {name=l268 lab=vss}
C {capa.sym} 720 4360 0 0 {name=Cw9 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 4330 0 1 {name=l269 lab=ln}
C {lab_pin.sym} 720 4390 0 1 {name=l270 lab=vss}
C {capa.sym} 1080 4360 0 0 {name=Cw10 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1080 4330 0 1 {name=l271 lab=outp}
C {lab_pin.sym} 1080 4390 0 1 {name=l272 lab=vss}
C {capa.sym} 1440 4360 0 0 {name=Cw11 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1440 4330 0 1 {name=l273 lab=outn}
C {lab_pin.sym} 1440 4390 0 1 {name=l274 lab=vss}
T {Cw are estimated wire loads} 1780 4320 0 0 0.25 0.25 {}
