ota_back_loop: stage-2 (k=1/2) and stage 3-6 (k=1/4) amplify-phase loops and gain error
* Loop gain by Middlebrook double injection at the OTA inputs (AC, static amplify phase);
* gain error from two conversions of the mdac cell, 20 ns into amplify at 20 MS/s
* (80 ns at 5 MS/s), against the ideal gain of 2.
.param speed=1
.param spd={speed}
.param tu={4 - 3*spd}
Vdd VDD 0 {vdd}
Vspeed SPEED 0 {spd*vdd}
XBIAS VDD 0 SPEED VBP VBN VCMI VCMO bias
* references through 50 ohm, on-chip decoupling as in the converter
Vrp0 vrp0 0 0.8
Rrp vrp0 VREFP 50
Vrn0 vrn0 0 0.4
Rrn vrn0 VREFN 50
XCREF1 VREFP VREFN cap_cmim w=92u l=92u
XCREF2 VREFP VREFN cap_cmim w=92u l=92u

* ---- amplify-phase loop of one stage (bench only), d = +1 ------------------------------
* cu: this stage's unit; cn: next stage's unit; two 80 fF comparators per side load it.
.subckt bloop VDD VBP VBN VCMI VCMO VREFP VREFN SP SN GP GN cu=0.2p k=0.5 cn=0.1p
.param sw={max(cu/0.4p, 0.25)} cs={sqrt(cu/1.5e-3)} csn={sqrt(cn/1.5e-3)}
XA VDD 0 GP GN OUTP OUTN CMFB VBP VBN ota k={k}
XCM VDD 0 OUTP OUTN VCMO VBN 0 VDD CMFB cmfb k={k}
* DC for the floating control node, which the switched-capacitor CMFB sets in a transient
* and an AC analysis cannot: a slow loop through 1 Gohm (bench only, below 1 kHz)
Ecm cmr 0 vol='v(VBN)+10*((v(OUTP)+v(OUTN))/2-v(VCMO))'
Rcm cmr CMFB 1G
* capacitors as in mdac
XCAP SP BPP cap_cmim w={cs} l={cs}
XCBP SP BBP cap_cmim w={cs} l={cs}
XCFP SP FP cap_cmim w={cs} l={cs}
XCAN SN BPN cap_cmim w={cs} l={cs}
XCBN SN BBN cap_cmim w={cs} l={cs}
XCFN SN FN cap_cmim w={cs} l={cs}
* switches as in mdac in the amplify phase (P1, P1E low; P2, SAP, SB0 high): d = +1
XMSP SP 0 VCMI 0 sg13_lv_nmos w={4u*sw} l=0.13u as={4u*sw*0.34u} ad={4u*sw*0.34u} ps={2*4u*sw+0.68u} pd={2*4u*sw+0.68u}
XMSN SN 0 VCMI 0 sg13_lv_nmos w={4u*sw} l=0.13u as={4u*sw*0.34u} ad={4u*sw*0.34u} ps={2*4u*sw+0.68u} pd={2*4u*sw+0.68u}
XMFP FP VDD VCMO VCMO sg13_lv_pmos w={8u*sw} l=0.13u as={8u*sw*0.34u} ad={8u*sw*0.34u} ps={2*8u*sw+0.68u} pd={2*8u*sw+0.68u}
XMFN FN VDD VCMO VCMO sg13_lv_pmos w={8u*sw} l=0.13u as={8u*sw*0.34u} ad={8u*sw*0.34u} ps={2*8u*sw+0.68u} pd={2*8u*sw+0.68u}
XMGP1 FP VDD OUTP 0 sg13_lv_nmos w={6u*sw} l=0.13u as={6u*sw*0.34u} ad={6u*sw*0.34u} ps={2*6u*sw+0.68u} pd={2*6u*sw+0.68u}
XMGP2 FP 0 OUTP FP sg13_lv_pmos w={12u*sw} l=0.13u as={12u*sw*0.34u} ad={12u*sw*0.34u} ps={2*12u*sw+0.68u} pd={2*12u*sw+0.68u}
XMGN1 FN VDD OUTN 0 sg13_lv_nmos w={6u*sw} l=0.13u as={6u*sw*0.34u} ad={6u*sw*0.34u} ps={2*6u*sw+0.68u} pd={2*6u*sw+0.68u}
XMGN2 FN 0 OUTN FN sg13_lv_pmos w={12u*sw} l=0.13u as={12u*sw*0.34u} ad={12u*sw*0.34u} ps={2*12u*sw+0.68u} pd={2*12u*sw+0.68u}
XMOS OUTP VDD OUTN VDD sg13_lv_pmos w={4u*sw} l=0.13u as={4u*sw*0.34u} ad={4u*sw*0.34u} ps={2*4u*sw+0.68u} pd={2*4u*sw+0.68u}
XMBP1 BBP 0 BPP 0 sg13_lv_nmos w={6u*sw} l=0.13u as={6u*sw*0.34u} ad={6u*sw*0.34u} ps={2*6u*sw+0.68u} pd={2*6u*sw+0.68u}
XMBP2 BBP VDD BPP BBP sg13_lv_pmos w={12u*sw} l=0.13u as={12u*sw*0.34u} ad={12u*sw*0.34u} ps={2*12u*sw+0.68u} pd={2*12u*sw+0.68u}
XMBN1 BBN 0 BPN 0 sg13_lv_nmos w={6u*sw} l=0.13u as={6u*sw*0.34u} ad={6u*sw*0.34u} ps={2*6u*sw+0.68u} pd={2*6u*sw+0.68u}
XMBN2 BBN VDD BPN BBN sg13_lv_pmos w={12u*sw} l=0.13u as={12u*sw*0.34u} ad={12u*sw*0.34u} ps={2*12u*sw+0.68u} pd={2*12u*sw+0.68u}
XMAP BPP 0 VREFP VDD sg13_lv_pmos w={8u*sw} l=0.13u as={8u*sw*0.34u} ad={8u*sw*0.34u} ps={2*8u*sw+0.68u} pd={2*8u*sw+0.68u}
XMA0 BPP 0 VREFN 0 sg13_lv_nmos w={4u*sw} l=0.13u as={4u*sw*0.34u} ad={4u*sw*0.34u} ps={2*4u*sw+0.68u} pd={2*4u*sw+0.68u}
XMAN BPN VDD VREFN 0 sg13_lv_nmos w={4u*sw} l=0.13u as={4u*sw*0.34u} ad={4u*sw*0.34u} ps={2*4u*sw+0.68u} pd={2*4u*sw+0.68u}
XMBNP BBP VDD VREFN 0 sg13_lv_nmos w={4u*sw} l=0.13u as={4u*sw*0.34u} ad={4u*sw*0.34u} ps={2*4u*sw+0.68u} pd={2*4u*sw+0.68u}
XMBNN BBN VDD VREFP VDD sg13_lv_pmos w={8u*sw} l=0.13u as={8u*sw*0.34u} ad={8u*sw*0.34u} ps={2*8u*sw+0.68u} pd={2*8u*sw+0.68u}
XMB0 BBN VDD VREFN 0 sg13_lv_nmos w={4u*sw} l=0.13u as={4u*sw*0.34u} ad={4u*sw*0.34u} ps={2*4u*sw+0.68u} pd={2*4u*sw+0.68u}
* wire loads as in mdac and stage
XWSP SP 0 cparasitic c={3f+5f*sw}
XWSN SN 0 cparasitic c={3f+5f*sw}
XWOP OUTP 0 cparasitic c=10f
XWON OUTN 0 cparasitic c=10f
XWFP FP 0 cparasitic c={5f+15f*sw}
XWFN FN 0 cparasitic c={5f+15f*sw}
XWBBP BBP 0 cparasitic c={5f+15f*sw}
XWBBN BBN 0 cparasitic c={5f+15f*sw}
XWBP BPP 0 cparasitic c=8f
XWBN BPN 0 cparasitic c=8f
* input switch off in amplify, on a 50 ohm source at 0.6 V
Vin0 vin0 0 0.6
Rinp vin0 INP 50
Rinn vin0 INN 50
XSWP VDD 0 0 VDD INP BPP tgswitch
XSWN VDD 0 0 VDD INN BPN tgswitch
* next stage sampling: transmission gates on, 2 cn per side to its summing node at VCMI,
* two comparators tracking (their P1 and P1E high)
XT2P VDD 0 VDD 0 OUTP LP tgswitch
XT2N VDD 0 VDD 0 OUTN LN tgswitch
XLCP LSP LP cap_cmim w={csn*1.414} l={csn*1.414}
XLCN LSN LN cap_cmim w={csn*1.414} l={csn*1.414}
XLTP LSP VDD VCMI 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLTN LSN VDD VCMI 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCMPH VDD 0 OUTP OUTN VREFP VREFN VDD 0 VDD 0 CH CHN comparator ratio=0.25
XCMPL VDD 0 OUTN OUTP VREFP VREFN VDD 0 VDD 0 CL CLN comparator ratio=0.25
* OTA inputs held at VCMI through 1 Gohm (corner ~kHz)
Rbp GN VCMI 1G
Rbn GP VCMI 1G
.ends bloop

* loop break per side: SP (feedback side) | NP (injection) | GN (amplifier input, INN)
.param vi=1 ii=0
Vtu tuv 0 {tu}
Rtu tuv 0 1k
XL2 VDD VBP VBN VCMI VCMO VREFP VREFN SP2 SN2 GP2 GN2 bloop cu=0.2p k=0.5 cn=0.1p
Vvp2 NP2 SP2 dc 0 ac {vi/2}
Vap2 NP2 GN2 0
Iip2 0 NP2 dc 0 ac {ii/2}
Vvn2 NN2 SN2 dc 0 ac {-vi/2}
Van2 NN2 GP2 0
Iin2 0 NN2 dc 0 ac {-ii/2}
XL3 VDD VBP VBN VCMI VCMO VREFP VREFN SP3 SN3 GP3 GN3 bloop cu=0.1p k=0.25 cn=0.1p
Vvp3 NP3 SP3 dc 0 ac {vi/2}
Vap3 NP3 GN3 0
Iip3 0 NP3 dc 0 ac {ii/2}
Vvn3 NN3 SN3 dc 0 ac {-vi/2}
Van3 NN3 GP3 0
Iin3 0 NN3 dc 0 ac {-ii/2}

* ---- gain error: mdac of stage 2 and of stage 3, two conversions each -----------------
* P1 0..24.5, P2 25..49.5 (x tu); P1E 0.3 ns before P1; SAP/SB0 1 ns into P2; 100 ohm.
Vc1 c1 0 PULSE({vdd} 0 {24.5n*tu-0.2n} 0.2n 0.2n {25.5n*tu-0.2n} {50n*tu})
Vc1e c1e 0 PULSE({vdd} 0 {24.5n*tu-0.5n} 0.2n 0.2n {25.5n*tu+0.1n} {50n*tu})
Vc2 c2 0 PULSE(0 {vdd} {25n*tu} 0.2n 0.2n {24.5n*tu-0.4n} {50n*tu})
Vcs cs 0 PULSE(0 {vdd} {25n*tu+1n} 0.2n 0.2n {24.5n*tu-1.4n} {50n*tu})
Vc2e c2e 0 PULSE(0 {vdd} {25n*tu} 0.2n 0.2n {24.5n*tu-0.7n} {50n*tu})
Vc1b c1b 0 PULSE(0 {vdd} {24.5n*tu-0.2n} 0.2n 0.2n {25.5n*tu-0.2n} {50n*tu})
Vc2b c2b 0 PULSE({vdd} 0 {25n*tu} 0.2n 0.2n {24.5n*tu-0.4n} {50n*tu})
Rp1 c1 P1 100
* the next stages' latch phase skips the first P1, so their latches start in reset and the
* operating point has no undecided latch
Vc1l c1l 0 PULSE(0 {vdd} {50n*tu-0.2n} 0.2n 0.2n {24.5n*tu-0.2n} {50n*tu})
Rp1l c1l P1L 100
Rp1e c1e P1E 100
Rp2 c2 P2 100
Rp2e c2e P2E 100
Rsap cs SAP 100
Rsb0 cs SB0 100
Rp1b c1b P1B 100
Rp2b c2b P2B 100
XWP1 P1 0 cparasitic c=20f
XWP2 P2 0 cparasitic c=20f
XWP2E P2E 0 cparasitic c=10f
Vlo LO 0 0
* input A = +0.18 V for three conversions, then B = +0.14 V differential (d = +1)
Vip vip 0 PWL(0 0.69 {150n*tu-0.3n} 0.69 {150n*tu-0.1n} 0.67)
Vin vin 0 PWL(0 0.51 {150n*tu-0.3n} 0.51 {150n*tu-0.1n} 0.53)
Rip vip INP 50
Rin vin INN 50
.subckt gstage VDD VBP VBN VCMI VCMO VREFP VREFN P1 P1E P2 P2E P1B P2B P1L SAP SB0 LO INP INN OUTP OUTN
+ cu=0.2p k=0.5 cn=0.1p
.param csn={sqrt(cn/1.5e-3)}
* input switches as the parent stage wires them
XSWP VDD 0 P1 P1B INP BPP tgswitch
XSWN VDD 0 P1 P1B INN BPN tgswitch
XD VDD 0 BPP BPN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBN P1 P1E P2 SAP LO LO LO LO SB0 mdac cu={cu} k={k}
* next stage: samples in P2 on 2 cn, applies +1 in P1; two comparators as its parent wires them
XT2P VDD 0 P2 P2B OUTP LP tgswitch
XT2N VDD 0 P2 P2B OUTN LN tgswitch
XLDP LP P1B VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLDN LN P1 VREFN 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLCP LP LSP cap_cmim w={csn*1.414} l={csn*1.414}
XLCN LN LSN cap_cmim w={csn*1.414} l={csn*1.414}
XLTP LSP P2E VCMI 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLTN LSN P2E VCMI 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
RLTP LSP VCMI 100Meg
RLTN LSN VCMI 100Meg
XCMPH VDD 0 OUTP OUTN VREFP VREFN P2 P2B P2E P1L CH CHN comparator ratio=0.25
XCMPL VDD 0 OUTN OUTP VREFP VREFN P2 P2B P2E P1L CL CLN comparator ratio=0.25
.ends gstage
XG2 VDD VBP VBN VCMI VCMO VREFP VREFN P1 P1E P2 P2E P1B P2B P1L SAP SB0 LO INP INN O2P O2N gstage cu=0.2p k=0.5 cn=0.1p
XG3 VDD VBP VBN VCMI VCMO VREFP VREFN P1 P1E P2 P2E P1B P2B P1L SAP SB0 LO INP INN O3P O3N gstage cu=0.1p k=0.25 cn=0.1p
* The control nodes start at VBN, where the refresh aims them (read from the operating
* point below): a fixed 0.4 V is 85 mV off at 5 MS/s, and the switched-capacitor loop
* needs many cycles to remove that.
.param cmfb2=0.4 cmfb3=0.4
.ic v(xg2.xd.CMFB)={cmfb2} v(xg3.xd.CMFB)={cmfb3}
.nodeset v(xg2.CH)=0 v(xg2.CHN)={vdd} v(xg2.CL)=0 v(xg2.CLN)={vdd} v(xg3.CH)=0 v(xg3.CHN)={vdd} v(xg3.CL)=0 v(xg3.CLN)={vdd}
* The gain stages' comparator plates float until their first sample; 1 Tohm from every node
* gives the operating point a path (below 1 Hz with the smallest capacitance here).
.options rshunt=1e12
.nodeset v(xl2.CH)=0 v(xl2.CHN)={vdd} v(xl2.CL)=0 v(xl2.CLN)={vdd} v(xl3.CH)=0 v(xl3.CHN)={vdd} v(xl3.CL)=0 v(xl3.CLN)={vdd}
.save v(VBN) v(O2P) v(O2N) v(O3P) v(O3N) v(SP2) v(SN2) v(GP2) v(GN2) v(SP3) v(SN3) v(GP3) v(GN3) v(tuv)
.save vvp2#branch vvn2#branch vap2#branch van2#branch vvp3#branch vvn3#branch vap3#branch van3#branch

.control
* loop gains: voltage injection, then current injection; T = (Tv Ti - 1)/(Tv + Ti + 2)
ac dec 20 1e5 1e10
alterparam vi=0
alterparam ii=1
reset
ac dec 20 1e5 1e10
let tv2 = -(ac1.v(SP2)-ac1.v(SN2))/(ac1.v(GN2)-ac1.v(GP2))
let tv3 = -(ac1.v(SP3)-ac1.v(SN3))/(ac1.v(GN3)-ac1.v(GP3))
let ti2 = (vvp2#branch - vvn2#branch)/(vap2#branch - van2#branch)
let ti3 = (vvp3#branch - vvn3#branch)/(vap3#branch - van3#branch)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let t2db = db(t2)
let t3db = db(t3)
let t2ph = 180/pi*cph(t2)
let t3ph = 180/pi*cph(t3)
meas ac ph02 find t2ph at=1e5
meas ac ugf2 when t2db=0
meas ac phu2 find t2ph when t2db=0
meas ac ph03 find t3ph at=1e5
meas ac ugf3 when t3db=0
meas ac phu3 find t3ph when t3db=0
* the DC phase is a multiple of 180 deg; the phase at 100 kHz only picks which
let pm2 = 180 - (180*floor(ph02/180 + 0.5) - phu2)
let pm3 = 180 - (180*floor(ph03/180 + 0.5) - phu3)
let ugf2_mhz = ugf2/1e6
let ugf3_mhz = ugf3/1e6
echo "pm2_deg = $&pm2"
echo "pm3_deg = $&pm3"
echo "ugf2_mhz = $&ugf2_mhz"
echo "ugf3_mhz = $&ugf3_mhz"
* gain error: conversion 3 (input A) and 6 (input B), 20 ns (x tu) into amplify
alterparam ii=0
reset
op
let tuv = v(tuv)
let tstep = 20e-12*tuv
let tstop = 300e-9*tuv
let ta = 145e-9*tuv
let tb = 295e-9*tuv
set tav = "$&ta"
set tbv = "$&tb"
set tstepv = "$&tstep"
set tstopv = "$&tstop"
let vbn0 = v(VBN)
alterparam cmfb2 = $&vbn0
alterparam cmfb3 = $&vbn0
reset
tran $tstepv $tstopv 0 $tstepv
meas tran a2 find v(O2P) at=$tav
meas tran a2n find v(O2N) at=$tav
meas tran b2 find v(O2P) at=$tbv
meas tran b2n find v(O2N) at=$tbv
meas tran a3 find v(O3P) at=$tav
meas tran a3n find v(O3N) at=$tav
meas tran b3 find v(O3P) at=$tbv
meas tran b3n find v(O3N) at=$tbv
let g2 = ((a2-a2n)-(b2-b2n))/0.04
let g3 = ((a3-a3n)-(b3-b3n))/0.04
let gain_err2_pct = 100*abs(g2/2-1)
let gain_err3_pct = 100*abs(g3/2-1)
echo "gain_err2_pct = $&gain_err2_pct"
echo "gain_err3_pct = $&gain_err3_pct"
let out_cm2_v = (a2+a2n)/2
let out_cm3_v = (a3+a3n)/2
echo "out_cm2_v = $&out_cm2_v"
echo "out_cm3_v = $&out_cm3_v"
.endc
.end
