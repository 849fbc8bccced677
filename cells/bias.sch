v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=ibias}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vbp}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=vbpc}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=vbn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vbnc}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vcmi}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vss}
T {REFERENCE AND NMOS MIRROR} -200 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -220 -200 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -180 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -180 -200 0 1 {name=l4 lab=vss}
T {20 uA reference diode} -140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MN2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=vss}
T {20 uA into vbp} 160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN3 L=1 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=vbpc}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vss}
T {10 uA into vbpc} 460 -210 0 0 0.2 0.2 {}
T {PMOS CURRENT SOURCE GATE} -200 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MP1 L=1 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -470 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 80 -500 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 120 -530 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 120 -500 0 1 {name=l16 lab=vdd}
T {same density and L as the OTA tail and loads} 160 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MP2 L=1 W=144 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -470 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 680 -500 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 720 -530 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 720 -500 0 1 {name=l20 lab=vdd}
T {80 uA into vbn} 760 -510 0 0 0.2 0.2 {}
T {vbn drives the gates of the OTAs' 500/5 um sinks, and 80 uA brings it up within about 1 us of the supply.} 760 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MP3 L=1 W=18.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l21 lab=vbnc}
C {lab_pin.sym} 980 -500 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1020 -530 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 -500 0 1 {name=l24 lab=vdd}
T {10 uA into vbnc} 1060 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MP4 L=1 W=18.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l25 lab=srep}
C {lab_pin.sym} 1280 -500 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 1320 -530 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1320 -500 0 1 {name=l28 lab=vdd}
T {10 uA into the replica} 1360 -510 0 0 0.2 0.2 {}
T {PMOS CASCODE GATE} 400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=MP5 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l29 lab=psrc}
C {lab_pin.sym} 380 -500 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 420 -530 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 420 -500 0 1 {name=l32 lab=vdd}
T {triode, leaves about 0.22 V across the load sources} 460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -380 0 0 {name=MP6 L=1 W=31.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -350 0 1 {name=l33 lab=vbpc}
C {lab_pin.sym} 380 -380 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 420 -410 0 1 {name=l35 lab=psrc}
C {lab_pin.sym} 420 -380 0 1 {name=l36 lab=vdd}
T {cascode density at 10 uA} 460 -390 0 0 0.2 0.2 {}
T {NMOS SINK AND CASCODE GATES} 700 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MN4 L=5 W=145.6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 680 -200 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 720 -170 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l40 lab=vss}
T {sink density at 80 uA} 760 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=MN5 L=2.5 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 1 {name=l41 lab=nsrc}
C {lab_pin.sym} 980 -80 0 0 {name=l42 lab=vbnc}
C {lab_pin.sym} 1020 -50 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -80 0 1 {name=l44 lab=vss}
T {triode, sets the fold nodes near 0.31 V} 1060 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MN6 L=1 W=4.34 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l45 lab=vbnc}
C {lab_pin.sym} 980 -200 0 0 {name=l46 lab=vbnc}
C {lab_pin.sym} 1020 -170 0 1 {name=l47 lab=nsrc}
C {lab_pin.sym} 1020 -200 0 1 {name=l48 lab=vss}
T {cascode density at 10 uA} 1060 -210 0 0 0.2 0.2 {}
T {INPUT COMMON MODE} 1300 -400 0 0 0.3 0.3 {}
T {The pair keeps vcmi + |Vth| - Vfold above saturation, so vcmi is a replica fold node plus the margin on MN13, less the gate-source voltage of an lvt device at the density of the pair.} 1300 -360 0 0 0.2 0.2 {}
T {MN13 is an lvt diode near weak inversion, so the margin falls about 0.5 mV/K. The pair threshold moves 0.26 V from slow_cold to slow_hot, and a fixed margin that keeps} 1300 -340 0 0 0.2 0.2 {}
T {vcmi above 0.1 V at slow_cold puts it near 0.38 V at slow_hot, where the virtual-ground switches slow the settling.} 1300 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -200 0 0 {name=MN13 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 1 {name=l201 lab=srep}
C {lab_pin.sym} 1260 -200 0 0 {name=l202 lab=srep}
C {lab_pin.sym} 1300 -170 0 1 {name=l203 lab=frep}
C {lab_pin.sym} 1300 -200 0 1 {name=l204 lab=vss}
T {0.55 V at tt, 0.60 V at slow_cold, 0.54 V at slow_hot} 1120 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MN7 L=1 W=1.66 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l105 lab=vbnc}
C {lab_pin.sym} 1520 -170 0 1 {name=l106 lab=frep}
C {lab_pin.sym} 1520 -200 0 1 {name=l107 lab=vss}
T {OTA cascode density} 1540 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=MN8 L=5 W=18.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 1 {name=l108 lab=frep}
C {lab_pin.sym} 1480 -80 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 1520 -50 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1520 -80 0 1 {name=l111 lab=vss}
T {MN13 current plus the cascode current} 1540 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=MP7 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -170 0 1 {name=l112 lab=qref}
C {lab_pin.sym} 1780 -200 0 0 {name=l113 lab=qref}
C {lab_pin.sym} 1820 -230 0 1 {name=l114 lab=srep}
C {lab_pin.sym} 1820 -200 0 1 {name=l115 lab=srep}
T {input pair density, body at the source} 1840 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -80 0 0 {name=MN9 L=5 W=11.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 1 {name=l116 lab=qref}
C {lab_pin.sym} 1780 -80 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 1820 -50 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1820 -80 0 1 {name=l119 lab=vss}
T {MP7 and MN10 currents} 1840 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -500 0 0 {name=MP8 L=1 W=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=l120 lab=ybuf}
C {lab_pin.sym} 2080 -500 0 0 {name=l121 lab=vbp}
C {lab_pin.sym} 2120 -530 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 2120 -500 0 1 {name=l123 lab=vdd}
T {1.7 uA into the level shift} 2160 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=MN10 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l124 lab=ybuf}
C {lab_pin.sym} 2080 -200 0 0 {name=l125 lab=ybuf}
C {lab_pin.sym} 2120 -170 0 1 {name=l126 lab=qref}
C {lab_pin.sym} 2120 -200 0 1 {name=l127 lab=vss}
T {level shift for MN11} 2140 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MN11 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l129 lab=ybuf}
C {lab_pin.sym} 2420 -170 0 1 {name=l130 lab=vcmi}
C {lab_pin.sym} 2420 -200 0 1 {name=l131 lab=vss}
T {follower keeps vcmi low impedance} 2440 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -80 0 0 {name=MN12 L=5 W=61.92 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -110 0 1 {name=l132 lab=vcmi}
C {lab_pin.sym} 2380 -80 0 0 {name=l133 lab=vbn}
C {lab_pin.sym} 2420 -50 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2420 -80 0 1 {name=l135 lab=vss}
T {about 33 uA, 19 times MN10, which pulls vcmi down from its start-up peak at about 2 V/us. MN11 runs at 1.2 times the density of MN10, which puts vcmi 2 mV lower.} 2440 -40 0 0 0.2 0.2 {}
T {DECOUPLING} -200 0 0 0 0.3 0.3 {}
T {vcmi takes the charge of the sampling capacitors every 31.25 ns, so it gets the largest capacitor.} -200 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 120 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 90 0 1 {name=l52 lab=vbp}
C {lab_pin.sym} -200 150 0 1 {name=l53 lab=vdd}
T {about 1.8 pF} -140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 90 0 1 {name=l54 lab=vbpc}
C {lab_pin.sym} 0 150 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 120 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 90 0 1 {name=l56 lab=vbn}
C {lab_pin.sym} 200 150 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 120 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 90 0 1 {name=l58 lab=vbnc}
C {lab_pin.sym} 400 150 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 120 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 90 0 1 {name=l60 lab=vcmi}
C {lab_pin.sym} 600 150 0 1 {name=l61 lab=vss}
T {about 5 pF} 660 110 0 0 0.2 0.2 {}
T {Estimated wire loads} -200 260 0 0 0.3 0.3 {}
C {capa.sym} -200 340 0 0 {name=Cw1 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 310 0 1 {name=l62 lab=vbp}
C {lab_pin.sym} -200 370 0 1 {name=l63 lab=vss}
C {capa.sym} -80 340 0 0 {name=Cw2 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -80 310 0 1 {name=l64 lab=vbpc}
C {lab_pin.sym} -80 370 0 1 {name=l65 lab=vss}
C {capa.sym} 40 340 0 0 {name=Cw3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 40 310 0 1 {name=l66 lab=vbn}
C {lab_pin.sym} 40 370 0 1 {name=l67 lab=vss}
C {capa.sym} 160 340 0 0 {name=Cw4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 160 310 0 1 {name=l68 lab=vbnc}
C {lab_pin.sym} 160 370 0 1 {name=l69 lab=vss}
C {capa.sym} 280 340 0 0 {name=Cw5 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 310 0 1 {name=l70 lab=vcmi}
C {lab_pin.sym} 280 370 0 1 {name=l71 lab=vss}

C {capa.sym} 400 340 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 310 0 1 {name=l136 lab=srep}
C {lab_pin.sym} 400 370 0 1 {name=l137 lab=vss}
C {capa.sym} 520 340 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 310 0 1 {name=l138 lab=frep}
C {lab_pin.sym} 520 370 0 1 {name=l139 lab=vss}
C {capa.sym} 640 340 0 0 {name=Cw8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 310 0 1 {name=l140 lab=qref}
C {lab_pin.sym} 640 370 0 1 {name=l141 lab=vss}
C {capa.sym} 760 340 0 0 {name=Cw9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 760 310 0 1 {name=l142 lab=ybuf}
C {lab_pin.sym} 760 370 0 1 {name=l143 lab=vss}

