ota1_loop: stage-1 amplify-phase loop gain, Middlebrook double injection
* Amplify-phase (P2) network of mdac1 with d = +1 around ota k=1, cmfb k=1;
* on the bias cell at {speed}; load: stage 2's sampling network and its two comparators.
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
XCREF3 VREFP VREFN cap_cmim w=92u l=92u
XCREF4 VREFP VREFN cap_cmim w=92u l=92u
* static amplify phase
Vp2 P2 0 {vdd}
Vp1 P1 0 0
* the amplifier and its common-mode loop
XA VDD 0 GN GP OUTP OUTN CMFB VBP VBN ota k=1
XCM VDD 0 OUTP OUTN VCMO VBN P1 P2 CMFB cmfb k=1
* DC for the floating control node, which the switched-capacitor CMFB sets in a transient
* and an AC analysis cannot: a slow loop through 1 Gohm (bench only, below 1 kHz)
Ecm cmr 0 vol='v(VBN)+10*((v(OUTP)+v(OUTN))/2-v(VCMO))'
Rcm cmr CMFB 1G
* capacitors as in mdac1
XCAP SP BPP cap_cmim w=16.3u l=16.3u
XCBP SP BBP cap_cmim w=16.3u l=16.3u
XCFP SP FP cap_cmim w=16.3u l=16.3u
XCAN SN BPN cap_cmim w=16.3u l=16.3u
XCBN SN BBN cap_cmim w=16.3u l=16.3u
XCFN SN FN cap_cmim w=16.3u l=16.3u
* switches as in mdac1 in the amplify phase (P1E, P1 low; P2 high)
XMSP SP 0 VCMI 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSN SN 0 VCMI 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMOS OUTP VDD OUTN VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMFP FP VDD VCMO VCMO sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMFN FN VDD VCMO VCMO sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMGP1 FP VDD OUTP 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMGP2 FP 0 OUTP FP sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMGN1 FN VDD OUTN 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMGN2 FN 0 OUTN FN sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMBP1 BBP P1 BPP 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBP2 BBP P2 BPP BBP sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMBN1 BBN P1 BPN 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBN2 BBN P2 BPN BBN sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
* d = +1: Csa to +Vref, Csb plates both at VREFN
XMAP BPP 0 VREFP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMA0 BPP 0 VREFN 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAN BPN VDD VREFN 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBNP BBP VDD VREFN 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBNN BBN VDD VREFP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMB0 BBN VDD VREFN 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* wire loads as in mdac1 and stage1
XWSP SP 0 cparasitic c=8f
XWSN SN 0 cparasitic c=8f
XWOP OUTP 0 cparasitic c=10f
XWON OUTN 0 cparasitic c=10f
XWFP FP 0 cparasitic c=20f
XWFN FN 0 cparasitic c=20f
XWBBP BBP 0 cparasitic c=20f
XWBBN BBN 0 cparasitic c=20f
XWBP BPP 0 cparasitic c=15f
XWBN BPN 0 cparasitic c=15f
* input switches, off in amplify, on a 50 ohm source at 0.6 V
Vin0 vin0 0 0.6
Rinp vin0 INP 50
Rinn vin0 INN 50
XSWP VDD 0 0 VDD INP BPP bootstrap
XSWN VDD 0 0 VDD INN BPN bootstrap
* next stage sampling in the amplify phase: transmission gates on, Cs = 2 x 0.2 pF per side
* to its summing node held at VCMI, two comparators tracking (their P1 and P1E high)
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
XWLP LP 0 cparasitic c=8f
XWLN LN 0 cparasitic c=8f
* loop break between summing nodes and OTA inputs: SP drives INN (GN), SN drives INP (GP)
* inputs' DC through 1 Gohm (bench only; corner near 1 kHz)
Rbp GN VCMI 1G
Rbn GP VCMI 1G
.param vi=1 ii=0
Vvp NP SP dc 0 ac {vi/2}
Vap NP GN 0
Iip 0 NP dc 0 ac {ii/2}
Vvn NN SN dc 0 ac {-vi/2}
Van NN GP 0
Iin 0 NN dc 0 ac {-ii/2}
.control
op
print v(OUTP) v(OUTN) v(CMFB) v(GN) v(VBN) v(VBP) v(VCMO) v(VCMI)
ac dec 20 1e5 1e10
let tv = -(v(SP)-v(SN))/(v(GN)-v(GP))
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
