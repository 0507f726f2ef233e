ota_back_loop: stage-2 (k=1/2) and stage 3-6 (k=1/4) amplify-phase loops
* Each mdac cell held in amplify with d = +1 on the bias cell at {speed}, its loop broken between
* the outputs and the feedback pins (Middlebrook double injection), with the summing nodes at
* VCMI and 30 mV either side; load: the next stage's sampling network and two comparators.
.param speed=1
.param spd={speed}
Vdd VDD 0 {vdd}
Vspeed SPEED 0 {spd*vdd}
XBIAS VDD 0 SPEED VREFP VREFN VBP VBN VCMI VCMO bias

* references through 50 ohm, on-chip decoupling as in the converter
Vrp0 vrp0 0 0.8
Rrp vrp0 VREFP 50
Vrn0 vrn0 0 0.4
Rrn vrn0 VREFN 50
XCREF1 VREFP VREFN cap_cmim w=92u l=92u
XCREF2 VREFP VREFN cap_cmim w=92u l=92u

* next stage as it samples (switches on, 2 cn per side to its summing node at VCMI) and its
* two comparators tracking: the amplify-phase load of one stage
.subckt sampled VDD VREFP VREFN VCMI OUTP OUTN cn=0.1p
.param csn={sqrt(cn/1.5e-3)}
XT2P VDD 0 VDD 0 OUTP LP tgswitch s={cn/0.2p}
XT2N VDD 0 VDD 0 OUTN LN tgswitch s={cn/0.2p}
XLCAP LSP LP cap_cmim w={csn} l={csn}
XLCBP LSP LP cap_cmim w={csn} l={csn}
XLCAN LSN LN cap_cmim w={csn} l={csn}
XLCBN LSN LN cap_cmim w={csn} l={csn}
XLTP LSP VDD VCMI 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLTN LSN VDD VCMI 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCMPH VDD 0 OUTP OUTN VREFP VREFN VDD 0 VDD 0 CH CHN CHR CHRN comparator ratio=0.25
XCMPL VDD 0 OUTN OUTP VREFP VREFN VDD 0 VDD 0 CL CLN CLR CLRN comparator ratio=0.25
XWOP OUTP 0 cparasitic c=10f
XWON OUTN 0 cparasitic c=10f
XWLP LP 0 cparasitic c=8f
XWLN LN 0 cparasitic c=8f
.ends sampled

* ---- amplify-phase loops ----------------------------------------------------------------
* static amplify phase, d = +1: Csa to the references (SAP), Csb shorted (SB0)
Vp2 AP2 0 {vdd}
Vlo ALO 0 0
* input switches off, on a 50 ohm source at 0.6 V
Vin0 vin0 0 0.6
Rinp vin0 AINP 50
Rinn vin0 AINN 50
XSW2P VDD 0 ALO AP2 AINP B2P tgswitch s=1
XSW2N VDD 0 ALO AP2 AINN B2N tgswitch s=1
XSW3P VDD 0 ALO AP2 AINP B3P tgswitch s=0.5
XSW3N VDD 0 ALO AP2 AINN B3N tgswitch s=0.5
XL2 VDD 0 B2P B2N O2P O2N VREFP VREFN VCMI VCMO VBP VBN ALO ALO AP2
+ AP2 ALO ALO ALO ALO AP2 F2P F2N ALO CM2 CM2 LG2 LG2 mdac cu=0.2p k=0.5
XL3 VDD 0 B3P B3N O3P O3N VREFP VREFN VCMI VCMO VBP VBN ALO ALO AP2
+ AP2 ALO ALO ALO ALO AP2 F3P F3N ALO CM3 CM3 LG3 LG3 mdac cu=0.1p k=0.25
XLD2 VDD VREFP VREFN VCMI O2P O2N sampled cn=0.1p
XLD3 VDD VREFP VREFN VCMI O3P O3N sampled cn=0.1p
XWB2P B2P 0 cparasitic c=8f
XWB2N B2N 0 cparasitic c=8f
XWB3P B3P 0 cparasitic c=8f
XWB3N B3N 0 cparasitic c=8f

* DC for the floating control nodes, which the switched-capacitor CMFB sets in a transient and
* an AC analysis cannot: a slow loop through 1 Gohm each (bench only, below 1 kHz)
Ecm2 cmr2 0 vol='v(VBN)+10*((v(O2P)+v(O2N))/2-v(VCMO))'
Rcm2 cmr2 CM2 1G
Ecm3 cmr3 0 vol='v(VBN)+10*((v(O3P)+v(O3N))/2-v(VCMO))'
Rcm3 cmr3 CM3 1G
* DC for the summing nodes, which the sampling phase's charge sets and an operating point
* cannot: VCMI + dvs plus or minus half the feedback pins' difference through 1 Gohm (bench
* only, below 1 kHz); dvs spans the window every code's summing-node common mode must stay in
.param dvs=0
Es2p c2p 0 vol='v(VCMI)+dvs+(v(F2P)-v(F2N))/2'
Rs2p c2p xl2.sp 1G
Es2n c2n 0 vol='v(VCMI)+dvs-(v(F2P)-v(F2N))/2'
Rs2n c2n xl2.sn 1G
Es3p c3p 0 vol='v(VCMI)+dvs+(v(F3P)-v(F3N))/2'
Rs3p c3p xl3.sp 1G
Es3n c3n 0 vol='v(VCMI)+dvs-(v(F3P)-v(F3N))/2'
Rs3n c3n xl3.sn 1G

* loop breaks between the outputs and the feedback pins
.param vi=1 ii=0
Vvp2 N2P O2P dc 0 ac {vi/2}
Vap2 N2P F2P 0
Iip2 0 N2P dc 0 ac {ii/2}
Vvn2 N2N O2N dc 0 ac {-vi/2}
Van2 N2N F2N 0
Iin2 0 N2N dc 0 ac {-ii/2}
Vvp3 N3P O3P dc 0 ac {vi/2}
Vap3 N3P F3P 0
Iip3 0 N3P dc 0 ac {ii/2}
Vvn3 N3N O3N dc 0 ac {-vi/2}
Van3 N3N F3N 0
Iin3 0 N3N dc 0 ac {-ii/2}

.nodeset v(xld2.ch)=0 v(xld2.chn)={vdd} v(xld2.cl)=0 v(xld2.cln)={vdd} v(xld3.ch)=0 v(xld3.chn)={vdd} v(xld3.cl)=0 v(xld3.cln)={vdd}
* floating comparator plates and switched-capacitor nodes: 1 Tohm from every node gives the
* operating point a path (below 1 Hz with the smallest capacitance here)
.options rshunt=1e12
.save v(VBN) v(VCMI) v(VCMO) v(CM2) v(CM3) v(xl2.sp) v(xl3.sp)
.save v(O2P) v(O2N) v(F2P) v(F2N) v(O3P) v(O3N) v(F3P) v(F3N)
.save vvp2#branch vvn2#branch vap2#branch van2#branch vvp3#branch vvn3#branch vap3#branch van3#branch

.control
* loop gains T = (Tv Ti - 1)/(Tv + Ti + 2) at three summing-node levels; the DC phase is a
* multiple of 180 deg, the phase at 100 kHz picks which
op
print v(O2P) v(O2N) v(O3P) v(O3N) v(CM2) v(CM3) v(xl2.sp) v(xl3.sp) v(VCMI) v(VCMO)
* summing nodes at VCMI - 30 mV
alterparam dvs = -0.03
alterparam vi = 1
alterparam ii = 0
reset
ac dec 20 1e5 1e10
let tv2 = -(v(O2P)-v(O2N))/(v(F2P)-v(F2N))
let tv3 = -(v(O3P)-v(O3N))/(v(F3P)-v(F3N))
alterparam vi = 0
alterparam ii = 1
reset
ac dec 20 1e5 1e10
let ti2 = (vvp2#branch - vvn2#branch)/(vap2#branch - van2#branch)
let ti3 = (vvp3#branch - vvn3#branch)/(vap3#branch - van3#branch)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let t3 = (ac1.tv3*ti3 - 1)/(ac1.tv3 + ti3 + 2)
let t2db = db(t2)
let t3db = db(t3)
let t2ph = 180/pi*cph(t2)
let t3ph = 180/pi*cph(t3)
meas ac dc2 find t2db at=1e5
meas ac dc3 find t3db at=1e5
meas ac ugf2 when t2db=0
meas ac ugf3 when t3db=0
meas ac ph02 find t2ph at=1e5
meas ac ph03 find t3ph at=1e5
meas ac phu2 find t2ph when t2db=0
meas ac phu3 find t3ph when t3db=0
let pm2 = 180 - (180*floor(ph02/180 + 0.5) - phu2)
let pm3 = 180 - (180*floor(ph03/180 + 0.5) - phu3)
* summing nodes at VCMI
alterparam dvs = 0
alterparam vi = 1
alterparam ii = 0
reset
ac dec 20 1e5 1e10
let tv2 = -(v(O2P)-v(O2N))/(v(F2P)-v(F2N))
let tv3 = -(v(O3P)-v(O3N))/(v(F3P)-v(F3N))
alterparam vi = 0
alterparam ii = 1
reset
ac dec 20 1e5 1e10
let ti2 = (vvp2#branch - vvn2#branch)/(vap2#branch - van2#branch)
let ti3 = (vvp3#branch - vvn3#branch)/(vap3#branch - van3#branch)
let t2 = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let t3 = (ac3.tv3*ti3 - 1)/(ac3.tv3 + ti3 + 2)
let t2db = db(t2)
let t3db = db(t3)
let t2ph = 180/pi*cph(t2)
let t3ph = 180/pi*cph(t3)
meas ac dc2 find t2db at=1e5
meas ac dc3 find t3db at=1e5
meas ac ugf2 when t2db=0
meas ac ugf3 when t3db=0
meas ac ph02 find t2ph at=1e5
meas ac ph03 find t3ph at=1e5
meas ac phu2 find t2ph when t2db=0
meas ac phu3 find t3ph when t3db=0
let pm2 = 180 - (180*floor(ph02/180 + 0.5) - phu2)
let pm3 = 180 - (180*floor(ph03/180 + 0.5) - phu3)
* summing nodes at VCMI + 30 mV
alterparam dvs = 0.03
alterparam vi = 1
alterparam ii = 0
reset
ac dec 20 1e5 1e10
let tv2 = -(v(O2P)-v(O2N))/(v(F2P)-v(F2N))
let tv3 = -(v(O3P)-v(O3N))/(v(F3P)-v(F3N))
alterparam vi = 0
alterparam ii = 1
reset
ac dec 20 1e5 1e10
let ti2 = (vvp2#branch - vvn2#branch)/(vap2#branch - van2#branch)
let ti3 = (vvp3#branch - vvn3#branch)/(vap3#branch - van3#branch)
let t2 = (ac5.tv2*ti2 - 1)/(ac5.tv2 + ti2 + 2)
let t3 = (ac5.tv3*ti3 - 1)/(ac5.tv3 + ti3 + 2)
let t2db = db(t2)
let t3db = db(t3)
let t2ph = 180/pi*cph(t2)
let t3ph = 180/pi*cph(t3)
meas ac dc2 find t2db at=1e5
meas ac dc3 find t3db at=1e5
meas ac ugf2 when t2db=0
meas ac ugf3 when t3db=0
meas ac ph02 find t2ph at=1e5
meas ac ph03 find t3ph at=1e5
meas ac phu2 find t2ph when t2db=0
meas ac phu3 find t3ph when t3db=0
let pm2 = 180 - (180*floor(ph02/180 + 0.5) - phu2)
let pm3 = 180 - (180*floor(ph03/180 + 0.5) - phu3)
let pm2_deg = min(ac2.pm2, min(ac4.pm2, ac6.pm2))
let pm3_deg = min(ac2.pm3, min(ac4.pm3, ac6.pm3))
let ugf2_mhz = ac4.ugf2/1e6
let ugf3_mhz = ac4.ugf3/1e6
let loop2_dc_db = min(ac2.dc2, min(ac4.dc2, ac6.dc2))
let loop3_dc_db = min(ac2.dc3, min(ac4.dc3, ac6.dc3))
let loop2_dc_spread_db = max(ac2.dc2, max(ac4.dc2, ac6.dc2)) - loop2_dc_db
let loop3_dc_spread_db = max(ac2.dc3, max(ac4.dc3, ac6.dc3)) - loop3_dc_db
echo "pm2_deg = $&pm2_deg"
echo "pm3_deg = $&pm3_deg"
echo "ugf2_mhz = $&ugf2_mhz"
echo "ugf3_mhz = $&ugf3_mhz"
echo "loop2_dc_db = $&loop2_dc_db"
echo "loop3_dc_db = $&loop3_dc_db"
echo "loop2_dc_spread_db = $&loop2_dc_spread_db"
echo "loop3_dc_spread_db = $&loop3_dc_spread_db"

.endc
.end
