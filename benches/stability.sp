Loop stability of both integrators in both phases, Tian probe at the OTA outputs

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vcms vcms 0 0.9
rcm vcms vcm 50
iref 0 ibias 20u

* CLOCKS
* The dc values give the phase that the operating point and AC runs see; they are altered in .control.
vp1 p1 0 dc 0 pulse(0 {vdd} 0.8n 0.2n 0.2n 14.425n 31.25n)
vp2 p2 0 dc 0 pulse(0 {vdd} 16.425n 0.2n 0.2n 14.425n 31.25n)
vrst rst 0 pwl(0 1 300n 1 301n 0)
.model swreset sw vt=0.5 vh=0.1 ron=100 roff=1e13

* BIAS
xbias ibias vbp vbpc vbn vbnc vcmi vddb 0 bias

* INTEGRATOR 1, PHASE 2
* Cs1 left plates are shorted between the sides and Cd1 sits on vcm (DAC code 0).
* Integrator 2 and the adders sample in phase 1, so phase 2 carries wiring alone.
xa sap san oap oan vcm vbp vbpc vbn vbnc p1 p2 vdda 0 ota
vtap nap oap dc 0 ac 0
itap 0 oap dc 0 ac 0
vtan nan oan dc 0 ac 0
itan 0 oan dc 0 ac 0
xciap san nap sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xcian sap nan sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xcsap la san sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcsan la sap sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
sral la vcm rst 0 swreset
xcdap vcm san sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcdan vcm sap sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcwap nap 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1
srap sap vcmi rst 0 swreset
sroap nap vcm rst 0 swreset
xcwan nan 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1
sran san vcmi rst 0 swreset
sroan nan vcm rst 0 swreset
* reset, CMFB precharge, Blackman injection and fold ties for the dead loop
srac xa.ctrl vbn rst 0 swreset
ica 0 xa.ctrl dc 0 ac 0
vfap fap 0 dc 0
rfap fap xa.foldp 1e12
vfan fan 0 dc 0
rfan fan xa.foldn 1e12

* INTEGRATOR 1, PHASE 1
* Cs1 and Cd1 are off the summing node. Cs2 goes to vcmi, the adder x1' capacitors to vcm.
xb sbp sbn obp obn vcm vbp vbpc vbn vbnc p1 p2 vdda 0 ota
vtbp nbp obp dc 0 ac 0
itbp 0 obp dc 0 ac 0
vtbn nbn obn dc 0 ac 0
itbn 0 obn dc 0 ac 0
xcibp sbn nbp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xcibn sbp nbn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1
xcwbp nbp 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1
xclbp0 nbp vcmi sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
xclbp1 nbp vcm sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xclbp2 nbp vcm sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
srbp sbp vcmi rst 0 swreset
srobp nbp vcm rst 0 swreset
xcwbn nbn 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1
xclbn0 nbn vcmi sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
xclbn1 nbn vcm sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xclbn2 nbn vcm sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
srbn sbn vcmi rst 0 swreset
srobn nbn vcm rst 0 swreset
* reset, CMFB precharge, Blackman injection and fold ties for the dead loop
srbc xb.ctrl vbn rst 0 swreset
icb 0 xb.ctrl dc 0 ac 0
vfbp fbp 0 dc 0
rfbp fbp xb.foldp 1e12
vfbn fbn 0 dc 0
rfbn fbn xb.foldn 1e12

* INTEGRATOR 2, PHASE 2
* Cs2 left plates are shorted between the sides.
xc scp scn ocp ocn vcm vbp vbpc vbn vbnc p1 p2 vdda 0 ota
vtcp ncp ocp dc 0 ac 0
itcp 0 ocp dc 0 ac 0
vtcn ncn ocn dc 0 ac 0
itcn 0 ocn dc 0 ac 0
xcicp scn ncp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcicn scp ncn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcscp lc scn sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
xcscn lc scp sky130_fd_pr__cap_mim_m3_1 W=9.8 L=9.8 MF=1
srcl lc vcm rst 0 swreset
xcwcp ncp 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1
srcp scp vcmi rst 0 swreset
srocp ncp vcm rst 0 swreset
xcwcn ncn 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1
srcn scn vcmi rst 0 swreset
srocn ncn vcm rst 0 swreset
* reset, CMFB precharge, Blackman injection and fold ties for the dead loop
srcc xc.ctrl vbn rst 0 swreset
icc 0 xc.ctrl dc 0 ac 0
vfcp fcp 0 dc 0
rfcp fcp xc.foldp 1e12
vfcn fcn 0 dc 0
rfcn fcn xc.foldn 1e12

* INTEGRATOR 2, PHASE 1
* The adder x2' capacitors go to vcm.
xd sdp sdn odp odn vcm vbp vbpc vbn vbnc p1 p2 vdda 0 ota
vtdp ndp odp dc 0 ac 0
itdp 0 odp dc 0 ac 0
vtdn ndn odn dc 0 ac 0
itdn 0 odn dc 0 ac 0
xcidp sdn ndp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcidn sdp ndn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcwdp ndp 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1
xcldp0 ndp vcm sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1
xcldp1 ndp vcm sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1
srdp sdp vcmi rst 0 swreset
srodp ndp vcm rst 0 swreset
xcwdn ndn 0 sky130_fd_pr__cap_mim_m3_1 W=4.8 L=4.8 MF=1
xcldn0 ndn vcm sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1
xcldn1 ndn vcm sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1
srdn sdn vcmi rst 0 swreset
srodn ndn vcm rst 0 swreset
* reset, CMFB precharge, Blackman injection and fold ties for the dead loop
srdc xd.ctrl vbn rst 0 swreset
icd 0 xd.ctrl dc 0 ac 0
vfdp fdp 0 dc 0
rfdp fdp xd.foldp 1e12
vfdn fdn 0 dc 0
rfdn fdn xd.foldn 1e12

* HOLDS
* Capacitor-only nodes keep their transient values in the operating point through 1 TOhm.
vh1 hn1 0 dc 0
rh1 hn1 la 1e12
vh2 hn2 0 dc 0
rh2 hn2 sap 1e12
vh3 hn3 0 dc 0
rh3 hn3 san 1e12
vh4 hn4 0 dc 0
rh4 hn4 xa.ctrl 1e12
vh5 hn5 0 dc 0
rh5 hn5 sbp 1e12
vh6 hn6 0 dc 0
rh6 hn6 sbn 1e12
vh7 hn7 0 dc 0
rh7 hn7 xb.ctrl 1e12
vh8 hn8 0 dc 0
rh8 hn8 lc 1e12
vh9 hn9 0 dc 0
rh9 hn9 scp 1e12
vh10 hn10 0 dc 0
rh10 hn10 scn 1e12
vh11 hn11 0 dc 0
rh11 hn11 xc.ctrl 1e12
vh12 hn12 0 dc 0
rh12 hn12 sdp 1e12
vh13 hn13 0 dc 0
rh13 hn13 sdn 1e12
vh14 hn14 0 dc 0
rh14 hn14 xd.ctrl 1e12

.options klu reltol=1e-5 vntol=1e-9 abstol=1e-13
.control
save v(la) v(sap) v(san) v(xa.ctrl) v(sbp) v(sbn) v(xb.ctrl) v(lc) v(scp) v(scn) v(xc.ctrl) v(sdp) v(sdn) v(xd.ctrl) v(oap) v(xa.foldp) i(vtap) v(oan) v(xa.foldn) i(vtan) v(obp) v(xb.foldp) i(vtbp) v(obn) v(xb.foldn) i(vtbn) v(ocp) v(xc.foldp) i(vtcp) v(ocn) v(xc.foldn) i(vtcn) v(odp) v(xd.foldp) i(vtdp) v(odn) v(xd.foldn) i(vtdn) v(vdda)
tran 0.1n 3150.0n
let vddv = v(vdda)[0]
let ocma = (v(oap) + v(oan))/2
let ocmb = (v(obp) + v(obn))/2
let ocmc = (v(ocp) + v(ocn))/2
let ocmd = (v(odp) + v(odn))/2

* TRANSIENT VALUES
meas tran q1_1 find v(la) at=3133.1n
meas tran q2_1 find v(sap) at=3133.1n
meas tran q3_1 find v(san) at=3133.1n
meas tran q4_1 find v(xa.ctrl) at=3133.1n
meas tran q5_1 find v(sbp) at=3133.1n
meas tran q6_1 find v(sbn) at=3133.1n
meas tran q7_1 find v(xb.ctrl) at=3133.1n
meas tran q8_1 find v(lc) at=3133.1n
meas tran q9_1 find v(scp) at=3133.1n
meas tran q10_1 find v(scn) at=3133.1n
meas tran q11_1 find v(xc.ctrl) at=3133.1n
meas tran q12_1 find v(sdp) at=3133.1n
meas tran q13_1 find v(sdn) at=3133.1n
meas tran q14_1 find v(xd.ctrl) at=3133.1n
meas tran cma_1 find ocma at=3133.1n
meas tran cmb_1 find ocmb at=3133.1n
meas tran cmc_1 find ocmc at=3133.1n
meas tran cmd_1 find ocmd at=3133.1n
meas tran q1_2 find v(la) at=3148.7n
meas tran q2_2 find v(sap) at=3148.7n
meas tran q3_2 find v(san) at=3148.7n
meas tran q4_2 find v(xa.ctrl) at=3148.7n
meas tran q5_2 find v(sbp) at=3148.7n
meas tran q6_2 find v(sbn) at=3148.7n
meas tran q7_2 find v(xb.ctrl) at=3148.7n
meas tran q8_2 find v(lc) at=3148.7n
meas tran q9_2 find v(scp) at=3148.7n
meas tran q10_2 find v(scn) at=3148.7n
meas tran q11_2 find v(xc.ctrl) at=3148.7n
meas tran q12_2 find v(sdp) at=3148.7n
meas tran q13_2 find v(sdn) at=3148.7n
meas tran q14_2 find v(xd.ctrl) at=3148.7n
meas tran cma_2 find ocma at=3148.7n
meas tran cmb_2 find ocmb at=3148.7n
meas tran cmc_2 find ocmc at=3148.7n
meas tran cmd_2 find ocmd at=3148.7n
* Vectors belong to the plot of their analysis, so values that later runs need are kept as variables.
set vddv = "$&vddv"
set q1_1 = "$&q1_1"
set q2_1 = "$&q2_1"
set q3_1 = "$&q3_1"
set q4_1 = "$&q4_1"
set q5_1 = "$&q5_1"
set q6_1 = "$&q6_1"
set q7_1 = "$&q7_1"
set q8_1 = "$&q8_1"
set q9_1 = "$&q9_1"
set q10_1 = "$&q10_1"
set q11_1 = "$&q11_1"
set q12_1 = "$&q12_1"
set q13_1 = "$&q13_1"
set q14_1 = "$&q14_1"
set cma_1 = "$&cma_1"
set cmb_1 = "$&cmb_1"
set cmc_1 = "$&cmc_1"
set cmd_1 = "$&cmd_1"
set q1_2 = "$&q1_2"
set q2_2 = "$&q2_2"
set q3_2 = "$&q3_2"
set q4_2 = "$&q4_2"
set q5_2 = "$&q5_2"
set q6_2 = "$&q6_2"
set q7_2 = "$&q7_2"
set q8_2 = "$&q8_2"
set q9_2 = "$&q9_2"
set q10_2 = "$&q10_2"
set q11_2 = "$&q11_2"
set q12_2 = "$&q12_2"
set q13_2 = "$&q13_2"
set q14_2 = "$&q14_2"
set cma_2 = "$&cma_2"
set cmb_2 = "$&cmb_2"
set cmc_2 = "$&cmc_2"
set cmd_2 = "$&cmd_2"

* PHASE 2
alter vp2 dc = $vddv
alter vp1 dc = 0
alter vh1 dc = $q1_2
alter vh2 dc = $q2_2
alter vh3 dc = $q3_2
alter vh4 dc = $q4_2
alter vh5 dc = $q5_2
alter vh6 dc = $q6_2
alter vh7 dc = $q7_2
alter vh8 dc = $q8_2
alter vh9 dc = $q9_2
alter vh10 dc = $q10_2
alter vh11 dc = $q11_2
alter vh12 dc = $q12_2
alter vh13 dc = $q13_2
alter vh14 dc = $q14_2
op
let ea = abs((v(oap) + v(oan))/2 - $cma_2)
set ea = "$&ea"
let foldap = v(xa.foldp)
set foldap = "$&foldap"
let foldan = v(xa.foldn)
set foldan = "$&foldan"
let ec = abs((v(ocp) + v(ocn))/2 - $cmc_2)
set ec = "$&ec"
let foldcp = v(xc.foldp)
set foldcp = "$&foldcp"
let foldcn = v(xc.foldn)
set foldcn = "$&foldcn"

* differential loop, Tian probe
alter vtap acmag = 1
alter vtan acmag = 1
alter vtan acphase = 180
alter vtcp acmag = 1
alter vtcn acmag = 1
alter vtcn acphase = 180
ac dec 40 10k 10g
let v1a = (v(oap) - v(oan))/2
let i1a = (i(vtap) - i(vtan))/2
alter vtap acmag = 0
alter vtan acmag = 0
alter itap acmag = 1
alter itan acmag = 1
alter itan acphase = 180
let v1c = (v(ocp) - v(ocn))/2
let i1c = (i(vtcp) - i(vtcn))/2
alter vtcp acmag = 0
alter vtcn acmag = 0
alter itcp acmag = 1
alter itcn acmag = 1
alter itcn acphase = 180
ac dec 40 10k 10g
let v2 = (v(oap) - v(oan))/2
let i2 = (i(vtap) - i(vtan))/2
let d = ac1.i1a*v2 - ac1.v1a*i2
let ta = -1/(1 - 1/(2*d - ac1.v1a - i2))
let tm = mag(ta)
let tp = 180 + cph(ta)*180/pi
meas ac fc_dma when tm=1 fall=1
meas ac pm_dma find tp at=$&fc_dma
set pm_dma = "$&pm_dma"
alter itap acmag = 0
alter itan acmag = 0
let v2 = (v(ocp) - v(ocn))/2
let i2 = (i(vtcp) - i(vtcn))/2
let d = ac1.i1c*v2 - ac1.v1c*i2
let tc = -1/(1 - 1/(2*d - ac1.v1c - i2))
let tm = mag(tc)
let tp = 180 + cph(tc)*180/pi
meas ac fc_dmc when tm=1 fall=1
meas ac pm_dmc find tp at=$&fc_dmc
set pm_dmc = "$&pm_dmc"
alter itcp acmag = 0
alter itcn acmag = 0

* common-mode loop, Blackman impedance at the CMFB control node
* The dead loop grounds both fold nodes at their operating-point voltages.
alter ica acmag = 1
ac dec 40 10k 10g
let zca = v(xa.ctrl)
alter vfap dc = $foldap
alter rfap = 1e-3
alter vfan dc = $foldan
alter rfan = 1e-3
ac dec 40 10k 10g
let tcma = v(xa.ctrl)/ac3.zca - 1
let tm = mag(tcma)
let tp = 180 + cph(tcma)*180/pi
meas ac fc_cma when tm=1 fall=1
meas ac pm_cma find tp at=$&fc_cma
set pm_cma = "$&pm_cma"
alter rfap = 1e12
alter rfan = 1e12
alter ica acmag = 0
alter icc acmag = 1
ac dec 40 10k 10g
let zcc = v(xc.ctrl)
alter vfcp dc = $foldcp
alter rfcp = 1e-3
alter vfcn dc = $foldcn
alter rfcn = 1e-3
ac dec 40 10k 10g
let tcmc = v(xc.ctrl)/ac5.zcc - 1
let tm = mag(tcmc)
let tp = 180 + cph(tcmc)*180/pi
meas ac fc_cmc when tm=1 fall=1
meas ac pm_cmc find tp at=$&fc_cmc
set pm_cmc = "$&pm_cmc"
alter rfcp = 1e12
alter rfcn = 1e12
alter icc acmag = 0

* PHASE 1
alter vp1 dc = $vddv
alter vp2 dc = 0
alter vh1 dc = $q1_1
alter vh2 dc = $q2_1
alter vh3 dc = $q3_1
alter vh4 dc = $q4_1
alter vh5 dc = $q5_1
alter vh6 dc = $q6_1
alter vh7 dc = $q7_1
alter vh8 dc = $q8_1
alter vh9 dc = $q9_1
alter vh10 dc = $q10_1
alter vh11 dc = $q11_1
alter vh12 dc = $q12_1
alter vh13 dc = $q13_1
alter vh14 dc = $q14_1
op
let eb = abs((v(obp) + v(obn))/2 - $cmb_1)
set eb = "$&eb"
let foldbp = v(xb.foldp)
set foldbp = "$&foldbp"
let foldbn = v(xb.foldn)
set foldbn = "$&foldbn"
let ed = abs((v(odp) + v(odn))/2 - $cmd_1)
set ed = "$&ed"
let folddp = v(xd.foldp)
set folddp = "$&folddp"
let folddn = v(xd.foldn)
set folddn = "$&folddn"

* differential loop, Tian probe
alter vtbp acmag = 1
alter vtbn acmag = 1
alter vtbn acphase = 180
alter vtdp acmag = 1
alter vtdn acmag = 1
alter vtdn acphase = 180
ac dec 40 10k 10g
let v1b = (v(obp) - v(obn))/2
let i1b = (i(vtbp) - i(vtbn))/2
alter vtbp acmag = 0
alter vtbn acmag = 0
alter itbp acmag = 1
alter itbn acmag = 1
alter itbn acphase = 180
let v1d = (v(odp) - v(odn))/2
let i1d = (i(vtdp) - i(vtdn))/2
alter vtdp acmag = 0
alter vtdn acmag = 0
alter itdp acmag = 1
alter itdn acmag = 1
alter itdn acphase = 180
ac dec 40 10k 10g
let v2 = (v(obp) - v(obn))/2
let i2 = (i(vtbp) - i(vtbn))/2
let d = ac7.i1b*v2 - ac7.v1b*i2
let tb = -1/(1 - 1/(2*d - ac7.v1b - i2))
let tm = mag(tb)
let tp = 180 + cph(tb)*180/pi
meas ac fc_dmb when tm=1 fall=1
meas ac pm_dmb find tp at=$&fc_dmb
set pm_dmb = "$&pm_dmb"
alter itbp acmag = 0
alter itbn acmag = 0
let v2 = (v(odp) - v(odn))/2
let i2 = (i(vtdp) - i(vtdn))/2
let d = ac7.i1d*v2 - ac7.v1d*i2
let td = -1/(1 - 1/(2*d - ac7.v1d - i2))
let tm = mag(td)
let tp = 180 + cph(td)*180/pi
meas ac fc_dmd when tm=1 fall=1
meas ac pm_dmd find tp at=$&fc_dmd
set pm_dmd = "$&pm_dmd"
alter itdp acmag = 0
alter itdn acmag = 0

* common-mode loop, Blackman impedance at the CMFB control node
* The dead loop grounds both fold nodes at their operating-point voltages.
alter icb acmag = 1
ac dec 40 10k 10g
let zcb = v(xb.ctrl)
alter vfbp dc = $foldbp
alter rfbp = 1e-3
alter vfbn dc = $foldbn
alter rfbn = 1e-3
ac dec 40 10k 10g
let tcmb = v(xb.ctrl)/ac9.zcb - 1
let tm = mag(tcmb)
let tp = 180 + cph(tcmb)*180/pi
meas ac fc_cmb when tm=1 fall=1
meas ac pm_cmb find tp at=$&fc_cmb
set pm_cmb = "$&pm_cmb"
alter rfbp = 1e12
alter rfbn = 1e12
alter icb acmag = 0
alter icd acmag = 1
ac dec 40 10k 10g
let zcd = v(xd.ctrl)
alter vfdp dc = $folddp
alter rfdp = 1e-3
alter vfdn dc = $folddn
alter rfdn = 1e-3
ac dec 40 10k 10g
let tcmd = v(xd.ctrl)/ac11.zcd - 1
let tm = mag(tcmd)
let tp = 180 + cph(tcmd)*180/pi
meas ac fc_cmd when tm=1 fall=1
meas ac pm_cmd find tp at=$&fc_cmd
set pm_cmd = "$&pm_cmd"
alter rfdp = 1e12
alter rfdn = 1e12
alter icd acmag = 0

* FIGURES
compose pm_all values $pm_dma $pm_dmb $pm_dmc $pm_dmd
compose cm_all values $pm_cma $pm_cmb $pm_cmc $pm_cmd
compose err_all values $ea $eb $ec $ed
echo "differential margins a b c d: $pm_dma $pm_dmb $pm_dmc $pm_dmd"
echo "common-mode margins a b c d: $pm_cma $pm_cmb $pm_cmc $pm_cmd"
let pm_deg = vecmin(pm_all)
let cm_pm_deg = vecmin(cm_all)
let cm_op_error_mv = vecmax(err_all)*1e3
print pm_deg cm_pm_deg cm_op_error_mv
.endc
.end
