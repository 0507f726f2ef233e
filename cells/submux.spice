* Two-mode sub-DAC multiplexer
.subckt submux VDD VSS UH UL LH LL FEN FVAL LATCH SAP SAN SA0 SBP SBN SB0

* force enable, inverted
XMFP FENN FEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFN FENN FEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* PN = not (FEN and FVAL or not FEN and UH): decision +1 when low
XMA1 PN FEN A1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA2 A1 FVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA3 PN FENN A2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA4 A2 UH VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA5 A3 FEN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA6 A3 FVAL VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA7 PN FENN A3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA8 PN UH A3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMPP P PN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN P PN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NN = not (LH and PN and FENN): decision -1 when low
XMB1 NN LH B1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB2 B1 PN B2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB3 B2 FENN VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB4 NN LH VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB5 NN PN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB6 NN FENN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMNP N NN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN N NN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ready: both comparators decided. Three gates from the ready inputs to EN, against two to
* P and N, so the drivers are enabled only after the decision has settled; EN also follows
* LATCH directly, so the drivers release as soon as the latch phase ends.
XMR1 RN UH R1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 RN UL R1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 R1 LH VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 R1 LL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR5 RN UH R2 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR6 R2 UL VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR7 RN LH R3 VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR8 R3 LL VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMRP R RN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRN R RN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* EN = not (R and LATCH), low while the drivers are enabled
XMLP EN LATCH VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEP EN R VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEN EN R E1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLN E1 LATCH VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output drivers for 300 fF; one header serves all four, since exactly
* two outputs rise at a time
XMH VL EN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=2.04p ad=2.04p ps=18.72u pd=18.72u

* A pair: to the references unless d = -1, shorted for d = -1
XMO1 SAP N VL VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=9.36u pd=9.36u
XMO2 SAP N VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMO3 SAP EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMO4 SA0 NN VL VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=9.36u pd=9.36u
XMO5 SA0 NN VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMO6 SA0 EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* B pair: to the references unless d = +1, shorted for d = +1
XMO7 SBN P VL VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=9.36u pd=9.36u
XMO8 SBN P VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMO9 SBN EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMO10 SB0 PN VL VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=9.36u pd=9.36u
XMO11 SB0 PN VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMO12 SB0 EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unused positions held low
XMT1 SAN VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMT2 SBP VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire loads
XCP1 PN VSS cparasitic c=3f
XCP2 NN VSS cparasitic c=3f
XCP3 VL VSS cparasitic c=5f
XCP4 EN VSS cparasitic c=3f
XCP5 RN VSS cparasitic c=2f
.ends submux
