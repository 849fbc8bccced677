* First integrator: Cs1 = 1 pF, Ci1 = 2 pF per side (k1 = 0.5), DAC charge enters at the summing nodes
.subckt integrator1 vinp vinn sump sumn outp outn vcm vcmi vbp vbpc vbn vbnc p1 p1d p2 p2d rst vdd vss
xnetwork vinp vinn sump sumn outp outn vcm vcmi p1 p1d p2 p2d rst vdd vss integrator1_network
* P-side charge lands on inn, so outp follows vinp
xota sumn sump outp outn vcm vbp vbpc vbn vbnc p1 p2 vdd vss ota
.ends integrator1

* Switches and capacitors around OTA1, kept apart so that the stability bench can open the loop at the OTA output.
.subckt integrator1_network vinp vinn sump sumn outp outn vcm vcmi p1 p1d p2 p2d rst vdd vss

* INPUT SAMPLING
* bootstrapped, input is 0.9 V +- 0.25 V
xsample_p vinp leftp p1d vdd vss bootsw
xsample_n vinn leftn p1d vdd vss bootsw

* LEFT PLATES TO VCM
* Each plate returns to vcm in phase 2, so every cycle Cs1 pulls the summing-node common mode back to vcmi.
* Two gates a side keep each path near 170 Ohm at slow_hot (one gate is 344 Ohm), because it sits in the
* phase-2 settling loop. Both sides meet vcm at the one port.
xleft_p1 leftp vcm p2d vdd vss tgate
xleft_p2 leftp vcm p2d vdd vss tgate
xleft_n1 leftn vcm p2d vdd vss tgate
xleft_n2 leftn vcm p2d vdd vss tgate

* 1 pF each side, 22.2 um square
xcs_p leftp rightp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1
xcs_n leftn rightn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 mf=1 m=1

* right plates at vcmi, then onto the summing nodes
* 4 um, because at slow_hot vcmi reaches 0.33 V and a 2 um gate at vdd = 1.62 V left 0.77 % settling error
xrvcm_p rightp p1 vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrvcm_n rightn p1 vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrsum_p rightp p2 sump vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xrsum_n rightn p2 sumn vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* INTEGRATING CAPACITORS
* 2 pF each side, 31.45 um square
xci_p sump outp sky130_fd_pr__cap_mim_m3_1 w=31.45 l=31.45 mf=1 m=1
xci_n sumn outn sky130_fd_pr__cap_mim_m3_1 w=31.45 l=31.45 mf=1 m=1

* RESET
* Each plate of Ci returns to its own level, summing side to vcmi and output side to vcm.
xreset_sp sump rst vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xreset_sn sumn rst vcmi vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
* The summing nodes are also shorted to each other, so charge still arriving from the sampling
* capacitors during reset cannot drive the open-loop OTA into its rails.
xreset_sd sump rst sumn vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xreset_op outp vcm rst vdd vss tgate
xreset_on outn vcm rst vdd vss tgate

* estimated wire loads
cw_sump sump vss 10f
cw_sumn sumn vss 10f
cw_outp outp vss 15f
cw_outn outn vss 15f
.ends integrator1_network
