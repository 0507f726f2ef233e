* Capacitor-ratio comparator, dynamic latch and static hold
.subckt comparator VDD VSS INP INN VREFP VREFN P1 P1B P1E LATCH OUTH OUTL RH RL ratio=0.25
* square cap_cmim side in um for a value in fF (1.5 fF/um^2 plus 40 aF/um edge)
.param cin=80 crn=50
* the latch's kick reaches the top plates through the reference difference
* and pulls every trip point towards zero; the reference caps carry it.
* 1.14 left every trip 4-6% outside its threshold at all four corners once
* the input gates and the short were fast (comp_step); 1.09 centres them
.param cref={max(1.09*ratio*cin, 1)}
.param cd={cref}
.param crp={crn+cref}
.param sci={(sqrt(0.0256+6*cin)-0.16)/3}
.param srn={(sqrt(0.0256+6*crn)-0.16)/3}
.param srp={(sqrt(0.0256+6*crp)-0.16)/3}
.param sd={(sqrt(0.0256+6*cd)-0.16)/3}

* input caps, bottom plates sampled in P1
XCIP XP BP cap_cmim w={sci*1u} l={sci*1u}
XCIN XN BN cap_cmim w={sci*1u} l={sci*1u}
* reference caps share BR, which steps VREFN -> VREFP when P1 falls;
* XP gets ratio*cin more than XN, and the common step lifts the latch
* input common mode from VREFN to about 0.55 V
XCRP XP BR cap_cmim w={srp*1u} l={srp*1u}
XCRN XN BR cap_cmim w={srn*1u} l={srn*1u}
* static trim keeps both top plates at equal total capacitance
XCD XN VREFN cap_cmim w={sd*1u} l={sd*1u}

* bottom-plate switches: transmission gates over the whole input range (0.4-0.8 V), pMOS
* well on the plate; at most 4.6 kohm at 0.55 V, ss, 1.14 V, -40 C, tau 0.4 ns into 85 fF
* (an nMOS alone was 212 kohm at 0.65 V there)
XMSP1 BP P1 INP VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSP2 BP P1B INP BP sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=8.72u pd=3.02u
XMSN1 BN P1 INN VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSN2 BN P1B INN BN sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=8.72u pd=3.02u
* bottom plates shorted after P1: this short moves the input onto the top plates within
* the 0.3-0.8 ns gap before LATCH. A pMOS with its well at VDD was 20-100 kohm at
* 0.55-0.6 V, ss, -40 C (trips up to 2.5 mV inside); this gate is about 2 kohm, tau 0.1 ns
XMSH1 BP P1B BN VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=8.72u pd=3.02u
XMSH2 BP P1 BN BN sg13_lv_pmos w=12u l=0.13u ng=4 as=2.72p ad=2.04p ps=9.36u pd=4.08u

* reference step; BR must be stiff when the latch kicks the top plates
XMRN BR P1 VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRP BR P1 VREFP VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* top-plate reset, released at P1E (the sampling instant)
XMZP XP P1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMZN XN P1E VREFN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* strongarm latch, evaluates while LATCH is high
XMT TS LATCH VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* input pair and cross pairs sized for offset: the top-plate network
* attenuates the input by Cin/Ct, about 0.5
XM1 DP XP TS VSS sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM2 DN XN TS VSS sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM3 AP AN DP VSS sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 AN AP DN VSS sg13_lv_nmos w=2u l=0.26u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 AP AN VDD VDD sg13_lv_pmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM6 AN AP VDD VDD sg13_lv_pmos w=1.5u l=0.26u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM7 AP LATCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 AN LATCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* equaliser: DP and DN otherwise keep the last decision and shift the trip
XM9 DP LATCH DN VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold latch: set devices driven by the latch outputs overpower a weak
* cross-coupled pair, which keeps the decision while the latch resets
XMQL OUTL AP VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMQH OUTH AN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHP OUTH OUTL VDD VDD sg13_lv_pmos w=0.15u l=0.26u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMHN OUTH OUTL VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMLP OUTL OUTH VDD VDD sg13_lv_pmos w=0.15u l=0.26u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMLN OUTL OUTH VSS VSS sg13_lv_nmos w=0.15u l=0.26u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* decision ready: RH once the latch has decided high, RL once low, both low in reset.
* Each pull-up is sourced from the opposite latch node, so it conducts only once AP and AN have
* parted by a threshold. Both nodes first droop together to about 0.52 V, where a plain inverter
* (trip 0.52-0.57 V even when skewed 3:1) would show two decisions.
XMRHN RH AN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMRHP RH AN AP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMRLN RL AP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u
XMRLP RL AP AN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire loads
XCP1 XP VSS cparasitic c=2f
XCP2 XN VSS cparasitic c=2f
* bottom plates: wire plus the n-wells of the plate-side pMOS
XCP3 BP VSS cparasitic c=6f
XCP4 BN VSS cparasitic c=9f
XCP5 BR VSS cparasitic c=3f
XCP6 AP VSS cparasitic c=1f
XCP7 AN VSS cparasitic c=1f
.ends comparator
