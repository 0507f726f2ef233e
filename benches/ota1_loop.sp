ota1_loop: stage-1 amplify-phase loops, Middlebrook double injection, and a common-mode step
* The mdac1 cell itself (extracted where the configuration gives its layout) held in the
* amplify phase with d = +1, on the bias cell at {speed}; load: stage 2's sampling network
* and its two comparators. The differential loop is broken between the outputs and the
* feedback pins, the common-mode loops at their own pin pairs.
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
* static amplify phase
Vp2 P2 0 {vdd}
Vp1 P1 0 0
Vp1e P1E 0 0
* d = +1: Csa to the references (SAP), Csb plates shorted (SB0); SAN, SBP unused
Vsap SAP 0 {vdd}
Vsa0 SA0 0 0
Vsbn SBN 0 0
Vsb0 SB0 0 {vdd}
Vsan SAN 0 0
Vsbp SBP 0 0
XMDAC VDD 0 BPP BPN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBN P1 P1E P2
+ SAP SAN SA0 SBP SBN SB0 FBP FBN 0 CMD CMG LGD LGG mdac1
* DC for the floating control node, which the switched-capacitor CMFB sets in a transient
* and an AC analysis cannot: a slow loop through 1 Gohm (bench only, below 1 kHz)
Ecm cmr 0 vol='v(VBN)+10*((v(OUTP)+v(OUTN))/2-v(VCMO))'
Rcm cmr CMG 1G
* the shorted Csb pair (d = +1) and the floating comparator plates have no DC path: 1 Tohm
* from every node gives the operating point one (below 1 Hz with the smallest capacitance)
.options rshunt=1e12
* DC for the summing nodes, which the charge of the sampling phase sets and an operating
* point cannot (the amplifier is open at DC through the capacitors): each is held at VCMI
* plus or minus half the feedback pins' difference through 1 Gohm (bench only, below 1 kHz;
* read beyond the break, so the injection sees this path too)
* dvs moves that level: the loop is measured with the summing nodes at VCMI and 30 mV either
* side, the window that every code's summing-node common mode must stay in
.param dvs=0
Esp csp 0 vol='v(VCMI)+dvs+(v(FBP)-v(FBN))/2'
Rsp csp xmdac.sp 1G
Esn csn 0 vol='v(VCMI)+dvs-(v(FBP)-v(FBN))/2'
Rsn csn xmdac.sn 1G
* input switches, off in amplify, on a 50 ohm source at 0.6 V
Vin0 vin0 0 0.6
Rinp vin0 INP 50
Rinn vin0 INN 50
XSWP VDD 0 0 VDD INP BPP bootstrap
XSWN VDD 0 0 VDD INN BPN bootstrap
XWBP BPP 0 cparasitic c=15f
XWBN BPN 0 cparasitic c=15f
* next stage sampling in the amplify phase: transmission gates on, Cs = 2 x 0.2 pF per side
* to its summing node held at VCMI, two comparators tracking (P1, P1E high; P1B, latch low)
XT2P VDD 0 VDD 0 OUTP LP tgswitch
XT2N VDD 0 VDD 0 OUTN LN tgswitch
XLCAP LSP LP cap_cmim w=11.5u l=11.5u
XLCBP LSP LP cap_cmim w=11.5u l=11.5u
XLCAN LSN LN cap_cmim w=11.5u l=11.5u
XLCBN LSN LN cap_cmim w=11.5u l=11.5u
XLTP LSP VDD VCMI 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLTN LSN VDD VCMI 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCMPH2 VDD 0 OUTP OUTN VREFP VREFN VDD 0 VDD 0 H2 H2N H2RH H2RL comparator ratio=0.25
XCMPL2 VDD 0 OUTN OUTP VREFP VREFN VDD 0 VDD 0 L2 L2N L2RH L2RL comparator ratio=0.25
* wire loads as in the converter
XWR1P OUTP 0 cparasitic c=20f
XWR1N OUTN 0 cparasitic c=20f
XWLP LP 0 cparasitic c=8f
XWLN LN 0 cparasitic c=8f
* loop breaks: the differential loop between the OTA outputs (OUTP, OUTN) and the feedback
* pins (FBP, FBN); the output CMFB loop between the CMFB's control output (CMD) and the
* amplifier's control input (CMG); the first stage's common-mode loop between its sense (LGD)
* and the load gates (LGG). Each break sees the other loops closed.
.param vi=1 ii=0 vc=0 ic=0 vl=0 il=0
* common-mode step: a 1 ns pulse of istep into each summing node moves their common mode, as
* a code's sub-DAC step would, and leaves the difference alone
.param istep=0
Istp 0 xmdac.sp PULSE(0 {istep} 20n 0.1n 0.1n 0.9n 1)
Istn 0 xmdac.sn PULSE(0 {istep} 20n 0.1n 0.1n 0.9n 1)
Vvc NC CMD dc 0 ac {vc}
Vac NC CMG 0
Iic 0 NC dc 0 ac {ic}
Vvl NL LGD dc 0 ac {vl}
Val NL LGG 0
Iil 0 NL dc 0 ac {il}
Vvp NP OUTP dc 0 ac {vi/2}
Vap NP FBP 0
Iip 0 NP dc 0 ac {ii/2}
Vvn NN OUTN dc 0 ac {-vi/2}
Van NN FBN 0
Iin 0 NN dc 0 ac {-ii/2}
.control
* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage and a current injection, at each
* summing-node level; the DC phase is a multiple of 180 deg, the phase at 100 kHz picks which
op
print v(OUTP) v(OUTN) v(FBP) v(CMG) v(LGG) v(xmdac.sp) v(xmdac.sn) v(VBN) v(VBP) v(VCMO) v(VCMI)
* summing nodes at VCMI - 30 mV
alterparam dvs = -0.03
alterparam vi = 1
alterparam ii = 0
reset
ac dec 20 1e5 1e10
let tv = -(v(OUTP)-v(OUTN))/(v(FBP)-v(FBN))
alterparam vi = 0
alterparam ii = 1
reset
ac dec 20 1e5 1e10
let ti = (vvp#branch - vvn#branch)/(vap#branch - van#branch)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_db find tdb at=1e5
meas ac ugf when tdb=0
meas ac ph0 find tph at=1e5
meas ac phu find tph when tdb=0
let pm = 180 - (180*floor(ph0/180 + 0.5) - phu)
* summing nodes at VCMI
alterparam dvs = 0
alterparam vi = 1
alterparam ii = 0
reset
ac dec 20 1e5 1e10
let tv = -(v(OUTP)-v(OUTN))/(v(FBP)-v(FBN))
alterparam vi = 0
alterparam ii = 1
reset
ac dec 20 1e5 1e10
let ti = (vvp#branch - vvn#branch)/(vap#branch - van#branch)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_db find tdb at=1e5
meas ac ugf when tdb=0
meas ac ph0 find tph at=1e5
meas ac phu find tph when tdb=0
let pm = 180 - (180*floor(ph0/180 + 0.5) - phu)
* summing nodes at VCMI + 30 mV
alterparam dvs = 0.03
alterparam vi = 1
alterparam ii = 0
reset
ac dec 20 1e5 1e10
let tv = -(v(OUTP)-v(OUTN))/(v(FBP)-v(FBN))
alterparam vi = 0
alterparam ii = 1
reset
ac dec 20 1e5 1e10
let ti = (vvp#branch - vvn#branch)/(vap#branch - van#branch)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_db find tdb at=1e5
meas ac ugf when tdb=0
meas ac ph0 find tph at=1e5
meas ac phu find tph when tdb=0
let pm = 180 - (180*floor(ph0/180 + 0.5) - phu)
* common-mode loops, summing nodes at VCMI
alterparam dvs = 0
alterparam vi = 0
alterparam ii = 0
alterparam vc = 1
reset
ac dec 20 1e3 1e10
let tvc = -v(CMD)/v(CMG)
alterparam vc = 0
alterparam ic = 1
reset
ac dec 20 1e3 1e10
let tic = vvc#branch/vac#branch
let t = (ac7.tvc*tic - 1)/(ac7.tvc + tic + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
* the slow DC aid lifts the gain below about 100 kHz, so the crossing is the first falling one
* and the reference phase is read at 1 MHz, in the loop's flat band
meas ac cmfb_dc_db find tdb at=1e6
meas ac ugfc when tdb=0 fall=1
meas ac ph0c find tph at=1e6
meas ac phuc find tph when tdb=0 fall=1
let pmc = 180 - (180*floor(ph0c/180 + 0.5) - phuc)
* a margin is read within one turn: -180 to 180 deg
let pmc = pmc - 360*floor((pmc + 180)/360)
alterparam ic = 0
alterparam vl = 1
reset
ac dec 20 1e3 1e10
let tvl = -v(LGD)/v(LGG)
alterparam vl = 0
alterparam il = 1
reset
ac dec 20 1e3 1e10
let til = vvl#branch/val#branch
let t = (ac9.tvl*til - 1)/(ac9.tvl + til + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac cm1_dc_db find tdb at=1e3
meas ac ugfl when tdb=0 fall=1
meas ac ph0l find tph at=1e3
meas ac phul find tph when tdb=0 fall=1
let pml = 180 - (180*floor(ph0l/180 + 0.5) - phul)
let pml = pml - 360*floor((pml + 180)/360)
let pm_deg = min(ac2.pm, min(ac4.pm, ac6.pm))
let ugf_mhz = ac4.ugf/1e6
let loop_dc_db = min(ac2.a0_db, min(ac4.a0_db, ac6.a0_db))
let loop_dc_spread_db = max(ac2.a0_db, max(ac4.a0_db, ac6.a0_db)) - loop_dc_db
let loop_dc_low_db = ac2.a0_db
let loop_dc_mid_db = ac4.a0_db
let loop_dc_high_db = ac6.a0_db
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&loop_dc_db"
echo "loop_dc_spread_db = $&loop_dc_spread_db"
echo "loop_dc_low_db = $&loop_dc_low_db"
echo "loop_dc_mid_db = $&loop_dc_mid_db"
echo "loop_dc_high_db = $&loop_dc_high_db"
let cmfb_pm_deg = ac8.pmc
let cmfb_ugf_mhz = ac8.ugfc/1e6
let cm1_pm_deg = ac10.pml
let cm1_ugf_mhz = ac10.ugfl/1e6
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "cmfb_ugf_mhz = $&cmfb_ugf_mhz"
echo "cm1_pm_deg = $&cm1_pm_deg"
echo "cm1_ugf_mhz = $&cm1_ugf_mhz"

* the step: about 53 fC a side, 65 mV on the summing nodes; the output common mode
* 20 ns after it against its value 100 ns later
alterparam il = 0
alterparam istep = 53u
reset
tran 20p 140n
let vs = (v(xmdac.sp)+v(xmdac.sn))/2
let ocm = (v(OUTP)+v(OUTN))/2
meas tran vs0 find vs at=19n
meas tran vs1 find vs at=25n
meas tran ocm20 find ocm at=41n
meas tran ocmf find ocm at=139n
meas tran ocmpk max ocm from=20n to=41n
let sum_step_mv = 1000*(vs1 - vs0)
let cm_step_err_mv = 1000*abs(ocm20 - ocmf)
let cm_step_peak_mv = 1000*(ocmpk - ocmf)
echo "sum_step_mv = $&sum_step_mv"
echo "cm_step_err_mv = $&cm_step_err_mv"
echo "cm_step_peak_mv = $&cm_step_peak_mv"
.endc
.end
