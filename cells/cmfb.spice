* Switched-capacitor common-mode feedback: Cr refreshed in P1, sensing in P2
.subckt cmfb VDD VSS OUTP OUTN VCMO VBN P1 P2 CMFB k=1
* sense caps, always across the outputs: 60 fF at k=1 against ~40 fF of M5C/M6C gate
XCSP OUTP CMFB cap_cmim w={6.3u*pow(k,0.25)} l={6.3u*pow(k,0.25)}
XCSN OUTN CMFB cap_cmim w={6.3u*pow(k,0.25)} l={6.3u*pow(k,0.25)}
* refresh caps 45 fF at k=1: about 0.4 of the CM error corrected per cycle
XCRP tp rb cap_cmim w={5.5u*pow(k,0.25)} l={5.5u*pow(k,0.25)}
XCRN tn rb cap_cmim w={5.5u*pow(k,0.25)} l={5.5u*pow(k,0.25)}
* P2: Cr tops to the outputs (transmission gates, pMOS on while P1 is low). The pMOS
* wells sit on tp/tn: at 0.57 V, ss, -40 C a pMOS with its well at VDD is near 500 kohm
XMTP1 OUTP P2 tp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMTP2 OUTP P1 tp tp sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTN1 OUTN P2 tn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMTN2 OUTN P1 tn tn sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* P2: shared Cr bottom to the control node (about 0.35-0.4 V, nMOS passes it)
XMB CMFB P2 rb VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* refresh Cr to VCMO - VBN: tops by pMOS while P2 is low, wells on VCMO against body
* effect (an nMOS at 0.6 V is ~50 kohm.um at 1.14 V, ss, 85 C); the shared bottom by nMOS
* in P1 (opens first, fixes the charge)
XMRP tp P2 VCMO VCMO sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRN tn P2 VCMO VCMO sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRB rb P1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends cmfb
