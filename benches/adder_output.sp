* Bench copy of one adder copy's output side: the whole 0.36 pF a side, with switches 2.5 times those of the
* adder's x1' branch (144 fF), so the copy keeps the adder's RC in every branch.
* Left plates sample their sources in phase 1 and are shorted to each other in phase 2, so in phase 2 the
* comparator inputs float on the capacitors with no common-mode path, as in the adder. Right plates are
* reset to vcm in phase 1.
.subckt adder_output rightp rightn sourcep sourcen p1 p1d p2d vcm vdd vss
xp1b p1b p1 vdd vss adder_output_inverter
xp1db p1db p1d vdd vss adder_output_inverter
xp2db p2db p2d vdd vss adder_output_inverter

* RIGHT-PLATE RESET
xrpn rightp p1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrpp rightp p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xrnn rightn p1 vcm vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xrnp rightn p1b vcm vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1

* CAPACITORS
xcp leftp rightp sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 mf=1 m=1
xcn leftn rightn sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 mf=1 m=1

* LEFT-PLATE SAMPLING AND SHORT
xspn leftp p1d sourcep vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.064 nrs=0.064 sa=0 sb=0 sd=0 mult=1 m=1
xspp leftp p1db sourcep vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=13.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58 nrd=0.021 nrs=0.021 sa=0 sb=0 sd=0 mult=1 m=1
xsnn leftn p1d sourcen vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.064 nrs=0.064 sa=0 sb=0 sd=0 mult=1 m=1
xsnp leftn p1db sourcen vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=13.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58 nrd=0.021 nrs=0.021 sa=0 sb=0 sd=0 mult=1 m=1
xshn leftp p2d leftn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.064 nrs=0.064 sa=0 sb=0 sd=0 mult=1 m=1
xshp leftp p2db leftn vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=13.5 nf=1 ad=3.915 as=3.915 pd=27.58 ps=27.58 nrd=0.021 nrs=0.021 sa=0 sb=0 sd=0 mult=1 m=1
.ends adder_output

.subckt adder_output_inverter out in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends adder_output_inverter
