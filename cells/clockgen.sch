v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=p1}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=p1d}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=p2}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=p2d}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=pc}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=vss}
T {INPUT BUFFER} 400 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -370 0 1 {name=l1 lab=clk_b}
C {lab_pin.sym} 380 -400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 420 -430 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 -400 0 1 {name=l4 lab=vdd}
T {min size, one gate load} 460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l9 lab=clk_buf}
C {lab_pin.sym} 780 -400 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 820 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l13 lab=clk_buf}
C {lab_pin.sym} 780 -300 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 820 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l16 lab=vss}
T {PHASE 1} 400 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=ph1_nor}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=clk_b}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
T {1.2/0.42 sets the non-overlap} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M6 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l21 lab=ph1_raw}
C {lab_pin.sym} 540 0 0 0 {name=l22 lab=p2d}
C {lab_pin.sym} 580 -30 0 1 {name=l23 lab=ph1_nor}
C {lab_pin.sym} 580 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l25 lab=ph1_raw}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=clk_b}
C {lab_pin.sym} 420 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 70 0 1 {name=l29 lab=ph1_raw}
C {lab_pin.sym} 540 100 0 0 {name=l30 lab=p2d}
C {lab_pin.sym} 580 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 580 100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l33 lab=ph1_lag1}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=ph1_raw}
C {lab_pin.sym} 420 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l36 lab=vdd}
T {sets the p1d lag} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l37 lab=ph1_lag1}
C {lab_pin.sym} 380 700 0 0 {name=l38 lab=ph1_raw}
C {lab_pin.sym} 420 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l41 lab=ph1_lag2}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=ph1_lag1}
C {lab_pin.sym} 820 570 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 820 600 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l45 lab=ph1_lag2}
C {lab_pin.sym} 780 700 0 0 {name=l46 lab=ph1_lag1}
C {lab_pin.sym} 820 730 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l49 lab=ph1_lag3}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=ph1_lag2}
C {lab_pin.sym} 1220 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l53 lab=ph1_lag3}
C {lab_pin.sym} 1180 700 0 0 {name=l54 lab=ph1_lag2}
C {lab_pin.sym} 1220 730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l57 lab=ph1_late}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=ph1_lag3}
C {lab_pin.sym} 1620 570 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l61 lab=ph1_late}
C {lab_pin.sym} 1580 700 0 0 {name=l62 lab=ph1_lag3}
C {lab_pin.sym} 1620 730 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1620 700 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l65 lab=p1_dm}
C {lab_pin.sym} 380 900 0 0 {name=l66 lab=ph1_raw}
C {lab_pin.sym} 420 870 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l68 lab=vdd}
T {dummy input matches p1d} 460 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 900 0 0 {name=M18 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 930 0 1 {name=l69 lab=p1_s0}
C {lab_pin.sym} 540 900 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 580 870 0 1 {name=l71 lab=p1_dm}
C {lab_pin.sym} 580 900 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l73 lab=p1_s0}
C {lab_pin.sym} 380 1000 0 0 {name=l74 lab=ph1_raw}
C {lab_pin.sym} 420 1030 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 1000 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l77 lab=p1_s0}
C {lab_pin.sym} 540 1000 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 580 1030 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 580 1000 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l81 lab=p1_s1}
C {lab_pin.sym} 1180 900 0 0 {name=l82 lab=p1_s0}
C {lab_pin.sym} 1220 870 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1220 900 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M22 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l85 lab=p1_s1}
C {lab_pin.sym} 1180 1000 0 0 {name=l86 lab=p1_s0}
C {lab_pin.sym} 1220 1030 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M23 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l89 lab=p1_s2}
C {lab_pin.sym} 1580 900 0 0 {name=l90 lab=p1_s1}
C {lab_pin.sym} 1620 870 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 900 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=M24 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l93 lab=p1_s2}
C {lab_pin.sym} 1580 1000 0 0 {name=l94 lab=p1_s1}
C {lab_pin.sym} 1620 1030 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M25 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l97 lab=p1}
C {lab_pin.sym} 1980 900 0 0 {name=l98 lab=p1_s2}
C {lab_pin.sym} 2020 870 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2020 900 0 1 {name=l100 lab=vdd}
T {drives 0.3 pF} 2060 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=M26 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l101 lab=p1}
C {lab_pin.sym} 1980 1000 0 0 {name=l102 lab=p1_s2}
C {lab_pin.sym} 2020 1030 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l105 lab=p1d_nor}
C {lab_pin.sym} 380 1200 0 0 {name=l106 lab=ph1_raw}
C {lab_pin.sym} 420 1170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l108 lab=vdd}
T {rises early, falls late} 460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1200 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1230 0 1 {name=l109 lab=p1d_s0}
C {lab_pin.sym} 540 1200 0 0 {name=l110 lab=ph1_late}
C {lab_pin.sym} 580 1170 0 1 {name=l111 lab=p1d_nor}
C {lab_pin.sym} 580 1200 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l113 lab=p1d_s0}
C {lab_pin.sym} 380 1300 0 0 {name=l114 lab=ph1_raw}
C {lab_pin.sym} 420 1330 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 420 1300 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 1300 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1270 0 1 {name=l117 lab=p1d_s0}
C {lab_pin.sym} 540 1300 0 0 {name=l118 lab=ph1_late}
C {lab_pin.sym} 580 1330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 580 1300 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M31 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l121 lab=p1d_s1}
C {lab_pin.sym} 1180 1200 0 0 {name=l122 lab=p1d_s0}
C {lab_pin.sym} 1220 1170 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M32 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l125 lab=p1d_s1}
C {lab_pin.sym} 1180 1300 0 0 {name=l126 lab=p1d_s0}
C {lab_pin.sym} 1220 1330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l129 lab=p1d_s2}
C {lab_pin.sym} 1580 1200 0 0 {name=l130 lab=p1d_s1}
C {lab_pin.sym} 1620 1170 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=M34 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l133 lab=p1d_s2}
C {lab_pin.sym} 1580 1300 0 0 {name=l134 lab=p1d_s1}
C {lab_pin.sym} 1620 1330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1620 1300 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M35 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l137 lab=p1d}
C {lab_pin.sym} 1980 1200 0 0 {name=l138 lab=p1d_s2}
C {lab_pin.sym} 2020 1170 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2020 1200 0 1 {name=l140 lab=vdd}
T {drives 0.4 pF} 2060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=M36 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l141 lab=p1d}
C {lab_pin.sym} 1980 1300 0 0 {name=l142 lab=p1d_s2}
C {lab_pin.sym} 2020 1330 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2020 1300 0 1 {name=l144 lab=vss}
T {PHASE 2} 400 1440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=M37 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1630 0 1 {name=l145 lab=ph2_nor}
C {lab_pin.sym} 380 1600 0 0 {name=l146 lab=clk_buf}
C {lab_pin.sym} 420 1570 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 420 1600 0 1 {name=l148 lab=vdd}
T {1.2/0.42 sets the non-overlap} 460 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1600 0 0 {name=M38 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1630 0 1 {name=l149 lab=ph2_raw}
C {lab_pin.sym} 540 1600 0 0 {name=l150 lab=p1d}
C {lab_pin.sym} 580 1570 0 1 {name=l151 lab=ph2_nor}
C {lab_pin.sym} 580 1600 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l153 lab=ph2_raw}
C {lab_pin.sym} 380 1700 0 0 {name=l154 lab=clk_buf}
C {lab_pin.sym} 420 1730 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 420 1700 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 1700 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1670 0 1 {name=l157 lab=ph2_raw}
C {lab_pin.sym} 540 1700 0 0 {name=l158 lab=p1d}
C {lab_pin.sym} 580 1730 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 580 1700 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2230 0 1 {name=l161 lab=ph2_lag1}
C {lab_pin.sym} 380 2200 0 0 {name=l162 lab=ph2_raw}
C {lab_pin.sym} 420 2170 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 420 2200 0 1 {name=l164 lab=vdd}
T {sets the p2d lag} 460 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2300 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2270 0 1 {name=l165 lab=ph2_lag1}
C {lab_pin.sym} 380 2300 0 0 {name=l166 lab=ph2_raw}
C {lab_pin.sym} 420 2330 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 420 2300 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2200 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2230 0 1 {name=l169 lab=ph2_lag2}
C {lab_pin.sym} 780 2200 0 0 {name=l170 lab=ph2_lag1}
C {lab_pin.sym} 820 2170 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 820 2200 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2300 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2270 0 1 {name=l173 lab=ph2_lag2}
C {lab_pin.sym} 780 2300 0 0 {name=l174 lab=ph2_lag1}
C {lab_pin.sym} 820 2330 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 820 2300 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 1 {name=l177 lab=ph2_lag3}
C {lab_pin.sym} 1180 2200 0 0 {name=l178 lab=ph2_lag2}
C {lab_pin.sym} 1220 2170 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1220 2200 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2300 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2270 0 1 {name=l181 lab=ph2_lag3}
C {lab_pin.sym} 1180 2300 0 0 {name=l182 lab=ph2_lag2}
C {lab_pin.sym} 1220 2330 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1220 2300 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2200 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2230 0 1 {name=l185 lab=ph2_late}
C {lab_pin.sym} 1580 2200 0 0 {name=l186 lab=ph2_lag3}
C {lab_pin.sym} 1620 2170 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1620 2200 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2300 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2270 0 1 {name=l189 lab=ph2_late}
C {lab_pin.sym} 1580 2300 0 0 {name=l190 lab=ph2_lag3}
C {lab_pin.sym} 1620 2330 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1620 2300 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2500 0 0 {name=M49 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2530 0 1 {name=l193 lab=p2_dm}
C {lab_pin.sym} 380 2500 0 0 {name=l194 lab=ph2_raw}
C {lab_pin.sym} 420 2470 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 420 2500 0 1 {name=l196 lab=vdd}
T {dummy input matches p2d} 460 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2500 0 0 {name=M50 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2530 0 1 {name=l197 lab=p2_s0}
C {lab_pin.sym} 540 2500 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 580 2470 0 1 {name=l199 lab=p2_dm}
C {lab_pin.sym} 580 2500 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2600 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l201 lab=p2_s0}
C {lab_pin.sym} 380 2600 0 0 {name=l202 lab=ph2_raw}
C {lab_pin.sym} 420 2630 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 420 2600 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 2600 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2570 0 1 {name=l205 lab=p2_s0}
C {lab_pin.sym} 540 2600 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 580 2630 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 580 2600 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2500 0 0 {name=M53 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2530 0 1 {name=l209 lab=p2_s1}
C {lab_pin.sym} 1180 2500 0 0 {name=l210 lab=p2_s0}
C {lab_pin.sym} 1220 2470 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1220 2500 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=M54 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l213 lab=p2_s1}
C {lab_pin.sym} 1180 2600 0 0 {name=l214 lab=p2_s0}
C {lab_pin.sym} 1220 2630 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1220 2600 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2500 0 0 {name=M55 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2530 0 1 {name=l217 lab=p2_s2}
C {lab_pin.sym} 1580 2500 0 0 {name=l218 lab=p2_s1}
C {lab_pin.sym} 1620 2470 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1620 2500 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2600 0 0 {name=M56 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l221 lab=p2_s2}
C {lab_pin.sym} 1580 2600 0 0 {name=l222 lab=p2_s1}
C {lab_pin.sym} 1620 2630 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1620 2600 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2500 0 0 {name=M57 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2530 0 1 {name=l225 lab=p2}
C {lab_pin.sym} 1980 2500 0 0 {name=l226 lab=p2_s2}
C {lab_pin.sym} 2020 2470 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2020 2500 0 1 {name=l228 lab=vdd}
T {drives 0.3 pF} 2060 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2600 0 0 {name=M58 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2570 0 1 {name=l229 lab=p2}
C {lab_pin.sym} 1980 2600 0 0 {name=l230 lab=p2_s2}
C {lab_pin.sym} 2020 2630 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 2020 2600 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2800 0 0 {name=M59 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=l233 lab=p2d_nor}
C {lab_pin.sym} 380 2800 0 0 {name=l234 lab=ph2_raw}
C {lab_pin.sym} 420 2770 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 420 2800 0 1 {name=l236 lab=vdd}
T {rises early, falls late} 460 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 2800 0 0 {name=M60 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2830 0 1 {name=l237 lab=p2d_s0}
C {lab_pin.sym} 540 2800 0 0 {name=l238 lab=ph2_late}
C {lab_pin.sym} 580 2770 0 1 {name=l239 lab=p2d_nor}
C {lab_pin.sym} 580 2800 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2900 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2870 0 1 {name=l241 lab=p2d_s0}
C {lab_pin.sym} 380 2900 0 0 {name=l242 lab=ph2_raw}
C {lab_pin.sym} 420 2930 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 420 2900 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 2900 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 2870 0 1 {name=l245 lab=p2d_s0}
C {lab_pin.sym} 540 2900 0 0 {name=l246 lab=ph2_late}
C {lab_pin.sym} 580 2930 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 580 2900 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2800 0 0 {name=M63 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 1 {name=l249 lab=p2d_s1}
C {lab_pin.sym} 1180 2800 0 0 {name=l250 lab=p2d_s0}
C {lab_pin.sym} 1220 2770 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1220 2800 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2900 0 0 {name=M64 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2870 0 1 {name=l253 lab=p2d_s1}
C {lab_pin.sym} 1180 2900 0 0 {name=l254 lab=p2d_s0}
C {lab_pin.sym} 1220 2930 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1220 2900 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2800 0 0 {name=M65 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2830 0 1 {name=l257 lab=p2d_s2}
C {lab_pin.sym} 1580 2800 0 0 {name=l258 lab=p2d_s1}
C {lab_pin.sym} 1620 2770 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1620 2800 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2900 0 0 {name=M66 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2870 0 1 {name=l261 lab=p2d_s2}
C {lab_pin.sym} 1580 2900 0 0 {name=l262 lab=p2d_s1}
C {lab_pin.sym} 1620 2930 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1620 2900 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2800 0 0 {name=M67 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2830 0 1 {name=l265 lab=p2d}
C {lab_pin.sym} 1980 2800 0 0 {name=l266 lab=p2d_s2}
C {lab_pin.sym} 2020 2770 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 2020 2800 0 1 {name=l268 lab=vdd}
T {drives 0.4 pF} 2060 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2900 0 0 {name=M68 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2870 0 1 {name=l269 lab=p2d}
C {lab_pin.sym} 1980 2900 0 0 {name=l270 lab=p2d_s2}
C {lab_pin.sym} 2020 2930 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2020 2900 0 1 {name=l272 lab=vss}
T {PHASE 1 DUMMY LOAD} 400 1640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1740 0 0 {name=M69 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l273 lab=ph1_dummy1}
C {lab_pin.sym} 380 1740 0 0 {name=l274 lab=ph1_raw}
C {lab_pin.sym} 420 1710 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 420 1740 0 1 {name=l276 lab=vdd}
T {matches pc delay input} 460 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1840 0 0 {name=M70 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1810 0 1 {name=l277 lab=ph1_dummy1}
C {lab_pin.sym} 380 1840 0 0 {name=l278 lab=ph1_raw}
C {lab_pin.sym} 420 1870 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 420 1840 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1740 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l281 lab=ph1_dummy2}
C {lab_pin.sym} 780 1740 0 0 {name=l282 lab=ph1_raw}
C {lab_pin.sym} 820 1710 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 820 1740 0 1 {name=l284 lab=vdd}
T {matches pc gate input} 860 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1840 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1810 0 1 {name=l285 lab=ph1_dummy2}
C {lab_pin.sym} 780 1840 0 0 {name=l286 lab=ph1_raw}
C {lab_pin.sym} 820 1870 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 820 1840 0 1 {name=l288 lab=vss}
T {COMPARATOR CLOCK} 400 3040 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3200 0 0 {name=M73 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3230 0 1 {name=l289 lab=pc_dly1}
C {lab_pin.sym} 380 3200 0 0 {name=l290 lab=ph2_raw}
C {lab_pin.sym} 420 3170 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 420 3200 0 1 {name=l292 lab=vdd}
T {long L, 2.5 ns after p2} 460 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3300 0 0 {name=M74 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3270 0 1 {name=l293 lab=pc_dly1}
C {lab_pin.sym} 380 3300 0 0 {name=l294 lab=ph2_raw}
C {lab_pin.sym} 420 3330 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 420 3300 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 3200 0 0 {name=M75 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3230 0 1 {name=l297 lab=pc_dly2}
C {lab_pin.sym} 780 3200 0 0 {name=l298 lab=pc_dly1}
C {lab_pin.sym} 820 3170 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 820 3200 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 3300 0 0 {name=M76 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 3270 0 1 {name=l301 lab=pc_dly2}
C {lab_pin.sym} 780 3300 0 0 {name=l302 lab=pc_dly1}
C {lab_pin.sym} 820 3330 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 820 3300 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3200 0 0 {name=M77 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3230 0 1 {name=l305 lab=pc_dly3}
C {lab_pin.sym} 1180 3200 0 0 {name=l306 lab=pc_dly2}
C {lab_pin.sym} 1220 3170 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1220 3200 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3300 0 0 {name=M78 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 1 {name=l309 lab=pc_dly3}
C {lab_pin.sym} 1180 3300 0 0 {name=l310 lab=pc_dly2}
C {lab_pin.sym} 1220 3330 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1220 3300 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3200 0 0 {name=M79 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3230 0 1 {name=l313 lab=pc_late}
C {lab_pin.sym} 1580 3200 0 0 {name=l314 lab=pc_dly3}
C {lab_pin.sym} 1620 3170 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 1620 3200 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3300 0 0 {name=M80 L=1.32 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 1 {name=l317 lab=pc_late}
C {lab_pin.sym} 1580 3300 0 0 {name=l318 lab=pc_dly3}
C {lab_pin.sym} 1620 3330 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1620 3300 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3500 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3530 0 1 {name=l321 lab=pc_b}
C {lab_pin.sym} 380 3500 0 0 {name=l322 lab=ph2_raw}
C {lab_pin.sym} 420 3470 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 420 3500 0 1 {name=l324 lab=vdd}
T {falls with p2} 460 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 3500 0 0 {name=M82 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 3530 0 1 {name=l325 lab=pc_b}
C {lab_pin.sym} 540 3500 0 0 {name=l326 lab=pc_late}
C {lab_pin.sym} 580 3470 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 580 3500 0 1 {name=l328 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3600 0 0 {name=M83 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 3570 0 1 {name=l329 lab=pc_b}
C {lab_pin.sym} 380 3600 0 0 {name=l330 lab=ph2_raw}
C {lab_pin.sym} 420 3630 0 1 {name=l331 lab=pc_nand}
C {lab_pin.sym} 420 3600 0 1 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 3600 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 3570 0 1 {name=l333 lab=pc_nand}
C {lab_pin.sym} 540 3600 0 0 {name=l334 lab=pc_late}
C {lab_pin.sym} 580 3630 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 580 3600 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3500 0 0 {name=M85 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3530 0 1 {name=l337 lab=pc}
C {lab_pin.sym} 1180 3500 0 0 {name=l338 lab=pc_b}
C {lab_pin.sym} 1220 3470 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 1220 3500 0 1 {name=l340 lab=vdd}
T {two comparators and the line} 1260 3490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=M86 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 1 {name=l341 lab=pc}
C {lab_pin.sym} 1180 3600 0 0 {name=l342 lab=pc_b}
C {lab_pin.sym} 1220 3630 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1220 3600 0 1 {name=l344 lab=vss}
T {ESTIMATED WIRE LOADS} 3000 -560 0 0 0.4 0.4 {}
C {capa.sym} 3000 -400 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 -430 0 1 {name=l345 lab=p1}
C {lab_pin.sym} 3000 -370 0 1 {name=l346 lab=vss}
C {capa.sym} 3120 -400 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3120 -430 0 1 {name=l347 lab=p1d}
C {lab_pin.sym} 3120 -370 0 1 {name=l348 lab=vss}
C {capa.sym} 3240 -400 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3240 -430 0 1 {name=l349 lab=p2}
C {lab_pin.sym} 3240 -370 0 1 {name=l350 lab=vss}
C {capa.sym} 3360 -400 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3360 -430 0 1 {name=l351 lab=p2d}
C {lab_pin.sym} 3360 -370 0 1 {name=l352 lab=vss}
C {capa.sym} 3480 -400 0 0 {name=Cw5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3480 -430 0 1 {name=l353 lab=pc}
C {lab_pin.sym} 3480 -370 0 1 {name=l354 lab=vss}
