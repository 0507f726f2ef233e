ota1_loop: stage-1 amplify-phase loop gain, Middlebrook double injection
* The mdac1 cell itself (extracted where the configuration gives its layout) held in the
* amplify phase with d = +1, on the bias cell at {speed}; load: stage 2's sampling network
* and its two comparators. The loop is broken between the outputs and the feedback pins.
.param speed=1
.param spd={speed}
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
* static amplify phase
Vp2 P2 0 {vdd}
Vp1 P1 0 0
Vp1e P1E 0 0
* d = +1: Csa to +Vref (SAP), Csb plates both at VREFN (SB0); SAN, SBP unused
Vsap SAP 0 {vdd}
Vsa0 SA0 0 0
Vsbn SBN 0 0
Vsb0 SB0 0 {vdd}
Vsan SAN 0 0
Vsbp SBP 0 0
XMDAC VDD 0 BPP BPN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBN P1 P1E P2
+ SAP SAN SA0 SBP SBN SB0 FBP FBN mdac1
* DC for the floating control node, which the switched-capacitor CMFB sets in a transient
* and an AC analysis cannot: a slow loop through 1 Gohm (bench only, below 1 kHz). The
* top-level node xmdac.cmfb is the cell's inner CMFB net after expansion.
Ecm cmr 0 vol='v(VBN)+10*((v(OUTP)+v(OUTN))/2-v(VCMO))'
Rcm cmr xmdac.cmfb 1G
* DC for the summing nodes, which the charge of the sampling phase sets and an operating
* point cannot (the amplifier is open at DC through the capacitors): each is held at VCMI
* plus or minus half the feedback pins' difference through 1 Gohm (bench only, below 1 kHz;
* read beyond the break, so the injection sees this path too)
Esp csp 0 vol='v(VCMI)+(v(FBP)-v(FBN))/2'
Rsp csp xmdac.sp 1G
Esn csn 0 vol='v(VCMI)-(v(FBP)-v(FBN))/2'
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
XCMPH2 VDD 0 OUTP OUTN VREFP VREFN VDD 0 VDD 0 H2 H2N comparator ratio=0.25
XCMPL2 VDD 0 OUTN OUTP VREFP VREFN VDD 0 VDD 0 L2 L2N comparator ratio=0.25
* wire loads as in the converter
XWR1P OUTP 0 cparasitic c=20f
XWR1N OUTN 0 cparasitic c=20f
XWLP LP 0 cparasitic c=8f
XWLN LN 0 cparasitic c=8f
* loop break between the OTA outputs (OUTP, OUTN) and the feedback pins (FBP, FBN)
.param vi=1 ii=0
Vvp NP OUTP dc 0 ac {vi/2}
Vap NP FBP 0
Iip 0 NP dc 0 ac {ii/2}
Vvn NN OUTN dc 0 ac {-vi/2}
Van NN FBN 0
Iin 0 NN dc 0 ac {-ii/2}
.control
op
print v(OUTP) v(OUTN) v(FBP) v(xmdac.cmfb) v(xmdac.sp) v(xmdac.sn) v(VBN) v(VBP) v(VCMO) v(VCMI)
ac dec 20 1e5 1e10
let tv = -(v(OUTP)-v(OUTN))/(v(FBP)-v(FBN))
alterparam vi=0
alterparam ii=1
reset
ac dec 20 1e5 1e10
let ti = (ac2.vvp#branch - ac2.vvn#branch)/(ac2.vap#branch - ac2.van#branch)
let tvv = ac1.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_db find tdb at=1e5
meas ac ugf when tdb=0
meas ac ph0 find tph at=1e5
meas ac phu find tph when tdb=0
* the DC phase is a multiple of 180 deg; the phase at 100 kHz only picks which
let pm = 180 - (180*floor(ph0/180 + 0.5) - phu)
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&a0_db"
.endc
.end
