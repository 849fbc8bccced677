v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -520 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vbp}
C {iopin.sym} -400 -480 0 0 {name=p7 lab=vbpc}
C {iopin.sym} -400 -460 0 0 {name=p8 lab=vbn}
C {iopin.sym} -400 -440 0 0 {name=p9 lab=vbnc}
C {iopin.sym} -400 -420 0 0 {name=p10 lab=p1}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=p2}
C {iopin.sym} -400 -380 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p13 lab=vss}
T {INPUT PAIR AND TAIL} -200 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MT L=1 W=750 nf=75 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -530 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {tail about 410 uA, same density as MP7, regular Vt for high ro} 60 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -380 0 0 {name=M1 L=0.5 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -350 0 1 {name=l5 lab=foldn}
C {lab_pin.sym} -220 -380 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -180 -410 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -180 -380 0 1 {name=l8 lab=tail}
T {lvt for the 0.25 V input level, gm 2.5 mS at 210 uA, L 0.5 for ro at the fold} -140 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -380 0 0 {name=M2 L=0.5 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -350 0 1 {name=l9 lab=foldp}
C {lab_pin.sym} 180 -380 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 220 -410 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 220 -380 0 1 {name=l12 lab=tail}
T {FOLDING SINKS AND NMOS CASCODES} -200 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 40 0 0 {name=MN3 L=5 W=500 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=l13 lab=foldn}
C {lab_pin.sym} -220 40 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} -180 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -180 40 0 1 {name=l16 lab=vss}
T {about 270 uA, L 5 so the pair sets the flicker noise, low vdsat keeps Cgd small at the fold} -140 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MN4 L=5 W=500 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l17 lab=foldp}
C {lab_pin.sym} 180 40 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 220 70 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 40 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 180 0 0 {name=MN7 L=3 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 150 0 1 {name=l21 lab=foldn}
C {lab_pin.sym} -220 180 0 0 {name=l22 lab=ctrl}
C {lab_pin.sym} -180 210 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -180 180 0 1 {name=l24 lab=vss}
T {CMFB tenth, L 3 keeps its flicker and its load on ctrl small} -140 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=MN8 L=3 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l25 lab=foldp}
C {lab_pin.sym} 180 180 0 0 {name=l26 lab=ctrl}
C {lab_pin.sym} 220 210 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 180 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MN5 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -130 0 1 {name=l29 lab=outn}
C {lab_pin.sym} -220 -100 0 0 {name=l30 lab=vbnc}
C {lab_pin.sym} -180 -70 0 1 {name=l31 lab=foldn}
C {lab_pin.sym} -180 -100 0 1 {name=l32 lab=vss}
T {short and wide, so the fold pole clears the long sinks and the 0.65 V end keeps vdsat} -140 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MN6 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 180 -100 0 0 {name=l34 lab=vbnc}
C {lab_pin.sym} 220 -70 0 1 {name=l35 lab=foldp}
C {lab_pin.sym} 220 -100 0 1 {name=l36 lab=vss}
T {PMOS LOADS} 600 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MP7 L=1 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -470 0 1 {name=l37 lab=srcn}
C {lab_pin.sym} 580 -500 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 620 -530 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 -500 0 1 {name=l40 lab=vdd}
T {93 uA, vdsat 0.15 V at slow_hot, regular Vt for ro} 660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MP8 L=1 W=180 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l41 lab=srcp}
C {lab_pin.sym} 980 -500 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1020 -530 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 -500 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -380 0 0 {name=MP9 L=1 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -350 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 580 -380 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 620 -410 0 1 {name=l47 lab=srcn}
C {lab_pin.sym} 620 -380 0 1 {name=l48 lab=vdd}
T {wide for 0.14 V vdsat, output reaches 1.15 V at 1.62 V} 660 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -380 0 0 {name=MP10 L=1 W=300 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 980 -380 0 0 {name=l50 lab=vbpc}
C {lab_pin.sym} 1020 -410 0 1 {name=l51 lab=srcp}
C {lab_pin.sym} 1020 -380 0 1 {name=l52 lab=vdd}
T {SWITCHED-CAPACITOR CMFB} 600 -200 0 0 0.3 0.3 {}
T {Cs is refreshed to vcm - vbn in phase 2 and meets the outputs in phase 1, the hold phase} 600 -170 0 0 0.2 0.2 {}
T {of both integrators, to keep its load off the OTA while it integrates.} 600 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -60 0 0 {name=CC1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -90 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 600 -30 0 1 {name=l54 lab=ctrl}
T {Cc about 0.1 pF} 660 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -60 0 0 {name=CC2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -90 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 800 -30 0 1 {name=l56 lab=ctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CS1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l57 lab=topp}
C {lab_pin.sym} 600 130 0 1 {name=l58 lab=botp}
T {Cs about 20 fF, its switched load on each output stays near 1.5 MOhm} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=CS2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 70 0 1 {name=l59 lab=topn}
C {lab_pin.sym} 800 130 0 1 {name=l60 lab=botn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -60 0 0 {name=MTN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -90 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 1080 -60 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 1120 -30 0 1 {name=l63 lab=topp}
C {lab_pin.sym} 1120 -60 0 1 {name=l64 lab=vss}
T {lvt gates near 0.9 V} 1160 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -60 0 0 {name=MTP1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 1200 -60 0 0 {name=l66 lab=p1b}
C {lab_pin.sym} 1240 -90 0 1 {name=l67 lab=topp}
C {lab_pin.sym} 1240 -60 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 80 0 0 {name=MTN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l69 lab=vcm}
C {lab_pin.sym} 1080 80 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 1120 110 0 1 {name=l71 lab=topp}
C {lab_pin.sym} 1120 80 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 80 0 0 {name=MTP2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 110 0 1 {name=l73 lab=vcm}
C {lab_pin.sym} 1200 80 0 0 {name=l74 lab=p2b}
C {lab_pin.sym} 1240 50 0 1 {name=l75 lab=topp}
C {lab_pin.sym} 1240 80 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 220 0 0 {name=MTN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l77 lab=ctrl}
C {lab_pin.sym} 1080 220 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 1120 250 0 1 {name=l79 lab=botp}
C {lab_pin.sym} 1120 220 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 220 0 0 {name=MTP3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 250 0 1 {name=l81 lab=ctrl}
C {lab_pin.sym} 1200 220 0 0 {name=l82 lab=p1b}
C {lab_pin.sym} 1240 190 0 1 {name=l83 lab=botp}
C {lab_pin.sym} 1240 220 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 360 0 0 {name=MTN4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=l85 lab=vbn}
C {lab_pin.sym} 1080 360 0 0 {name=l86 lab=p2}
C {lab_pin.sym} 1120 390 0 1 {name=l87 lab=botp}
C {lab_pin.sym} 1120 360 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 360 0 0 {name=MTP4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 390 0 1 {name=l89 lab=vbn}
C {lab_pin.sym} 1200 360 0 0 {name=l90 lab=p2b}
C {lab_pin.sym} 1240 330 0 1 {name=l91 lab=botp}
C {lab_pin.sym} 1240 360 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -60 0 0 {name=MTN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 1380 -60 0 0 {name=l94 lab=p1}
C {lab_pin.sym} 1420 -30 0 1 {name=l95 lab=topn}
C {lab_pin.sym} 1420 -60 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -60 0 0 {name=MTP5 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 1500 -60 0 0 {name=l98 lab=p1b}
C {lab_pin.sym} 1540 -90 0 1 {name=l99 lab=topn}
C {lab_pin.sym} 1540 -60 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 80 0 0 {name=MTN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l101 lab=vcm}
C {lab_pin.sym} 1380 80 0 0 {name=l102 lab=p2}
C {lab_pin.sym} 1420 110 0 1 {name=l103 lab=topn}
C {lab_pin.sym} 1420 80 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 80 0 0 {name=MTP6 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 110 0 1 {name=l105 lab=vcm}
C {lab_pin.sym} 1500 80 0 0 {name=l106 lab=p2b}
C {lab_pin.sym} 1540 50 0 1 {name=l107 lab=topn}
C {lab_pin.sym} 1540 80 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 220 0 0 {name=MTN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l109 lab=ctrl}
C {lab_pin.sym} 1380 220 0 0 {name=l110 lab=p1}
C {lab_pin.sym} 1420 250 0 1 {name=l111 lab=botn}
C {lab_pin.sym} 1420 220 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 220 0 0 {name=MTP7 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 250 0 1 {name=l113 lab=ctrl}
C {lab_pin.sym} 1500 220 0 0 {name=l114 lab=p1b}
C {lab_pin.sym} 1540 190 0 1 {name=l115 lab=botn}
C {lab_pin.sym} 1540 220 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 360 0 0 {name=MTN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l117 lab=vbn}
C {lab_pin.sym} 1380 360 0 0 {name=l118 lab=p2}
C {lab_pin.sym} 1420 390 0 1 {name=l119 lab=botn}
C {lab_pin.sym} 1420 360 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 360 0 0 {name=MTP8 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1540 390 0 1 {name=l121 lab=vbn}
C {lab_pin.sym} 1500 360 0 0 {name=l122 lab=p2b}
C {lab_pin.sym} 1540 330 0 1 {name=l123 lab=botn}
C {lab_pin.sym} 1540 360 0 1 {name=l124 lab=vdd}
T {PHASE INVERTERS} 1100 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=MIP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 630 0 1 {name=l125 lab=p1b}
C {lab_pin.sym} 1080 600 0 0 {name=l126 lab=p1}
C {lab_pin.sym} 1120 570 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1120 600 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MIN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l129 lab=p1b}
C {lab_pin.sym} 1080 700 0 0 {name=l130 lab=p1}
C {lab_pin.sym} 1120 730 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1120 700 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1350 600 0 0 {name=MIP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 630 0 1 {name=l133 lab=p2b}
C {lab_pin.sym} 1330 600 0 0 {name=l134 lab=p2}
C {lab_pin.sym} 1370 570 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1370 600 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 700 0 0 {name=MIN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 670 0 1 {name=l137 lab=p2b}
C {lab_pin.sym} 1330 700 0 0 {name=l138 lab=p2}
C {lab_pin.sym} 1370 730 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1370 700 0 1 {name=l140 lab=vss}
