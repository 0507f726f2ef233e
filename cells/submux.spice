* Two-mode sub-DAC multiplexer
.subckt submux VDD VSS H L FEN FVAL LATCH SAP SAN SA0 SBP SBN SB0

* latch phase, inverted
XMLP LN LATCH VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLN LN LATCH VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* force enable, inverted
XMFP FENN FEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFN FENN FEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* PN = not (FEN and FVAL or not FEN and H): decision +1 when low
XMA1 PN FEN A1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA2 A1 FVAL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA3 PN FENN A2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA4 A2 H VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA5 A3 FEN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA6 A3 FVAL VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA7 PN FENN A3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA8 PN H A3 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMPP P PN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN P PN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NN = not (L and PN and FENN): decision -1 when low
XMB1 NN L B1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB2 B1 PN B2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB3 B2 FENN VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB4 NN L VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB5 NN PN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB6 NN FENN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XMNP N NN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNN N NN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output drivers for 300 fF; one header serves all four, since exactly
* two outputs rise at a time
XMH VL LN VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=2.04p ad=2.04p ps=18.72u pd=18.72u

XMO1 SAP PN VL VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=9.36u pd=9.36u
XMO2 SAP PN VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMO3 SAP LN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMO4 SA0 P VL VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=9.36u pd=9.36u
XMO5 SA0 P VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMO6 SA0 LN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMO7 SBN NN VL VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=9.36u pd=9.36u
XMO8 SBN NN VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMO9 SBN LN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMO10 SB0 N VL VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=9.36u pd=9.36u
XMO11 SB0 N VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMO12 SB0 LN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* unused positions held low
XMT1 SAN VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMT2 SBP VDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* wire loads
XCP1 PN VSS cparasitic c=3f
XCP2 NN VSS cparasitic c=3f
XCP3 VL VSS cparasitic c=5f
XCP4 LN VSS cparasitic c=3f
.ends submux
