* Second integrator: Cs2 = 0.2 pF, Ci2 = 0.5 pF per side, so x2' = 0.2 x2 with k1 = 0.5
.subckt integrator2 inp inn outp outn vcm vcmi vbp vbpc vbn vbnc p1 p1d p2 p2d rst vdd vss
xnetwork inp inn sump sumn outp outn vcm vcmi p1 p1d p2 p2d rst vdd vss integrator2_network
xota sumn sump outp outn vcm vbp vbpc vbn vbnc p1 p2 vdd vss ota
.ends integrator2

.subckt integrator2_network inp inn sump sumn outp outn vcm vcmi p1 p1d p2 p2d rst vdd vss

* INPUT SAMPLING
xsample_p inp leftp p1d vdd vss tgate
xsample_n inn leftn p1d vdd vss tgate

* LEFT PLATES TO VCM
xleft_p leftp vcm p2d vdd vss tgate
xleft_n leftn vcm p2d vdd vss tgate

* 0.2 pF each side
xcs_p leftp rightp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1 m=1
xcs_n leftn rightn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1 m=1

xrvcm_p rightp p1 vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrvcm_n rightn p1 vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrsum_p rightp p2 sump vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xrsum_n rightn p2 sumn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* INTEGRATING CAPACITORS
* 0.5 pF each side
xci_p sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1
xci_n sumn outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mf=1 m=1

* RESET
xreset_sp sump rst vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xreset_sn sumn rst vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* The summing nodes are also shorted to each other, so charge still arriving from the sampling
* capacitors during reset cannot drive the open-loop OTA into its rails.
xreset_sd sump rst sumn vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xreset_op outp vcm rst vdd vss tgate
xreset_on outn vcm rst vdd vss tgate

* COMPENSATION LOAD
* OTA2 is OTA1's cell driving only 0.5 pF of Ci, so its outputs carry 0.25 pF more a side to keep
* the phase margin above 65 degrees at fast_cold.
xcl_p outp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 m=1
xcl_n outn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mf=1 m=1

* estimated wire loads
cw_sump sump vss 5f
cw_sumn sumn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends integrator2_network
