* Stages 2-6 MDAC: 1.5-bit, non-flip-around, Cs = 2 cu, Cf = cu per side
.subckt mdac VDD VSS BPP BPN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBN P1 P1E P2
+ SAP SAN SA0 SBP SBN SB0 FBP FBN RST CMD CMG LGD LGG cu=0.1p k=0.25
* switch widths follow cu (sw = 1 at 0.4 pF); unit cap side from 1.5 fF/um^2
.param sw={max(cu/0.4p, 0.25)} cs={sqrt(cu/1.5e-3)}
.param wi={max(1.5u*sw, 0.5u)}
* amplifier and common-mode loop (p summing node drives INN: OUTP rises with BPP)
XA VDD VSS SN SP OUTP OUTN CMG VBP VBN RST LGD LGG ota k={k}
XCM VDD VSS OUTP OUTN VCMO VBN P1 P2 CMD cmfb k={k}
* capacitors: unit cu each; top plate on the summing node
XCAP SP BPP cap_cmim w={cs} l={cs}
XCBP SP BBP cap_cmim w={cs} l={cs}
XCFP SP FP cap_cmim w={cs} l={cs}
XCAN SN BPN cap_cmim w={cs} l={cs}
XCBN SN BBN cap_cmim w={cs} l={cs}
XCFN SN FN cap_cmim w={cs} l={cs}
* P1E: summing nodes to VCMI (0.3 V, Vgs 0.9 V: ~250 ohm at sw=1)
XMSP SP P1E VCMI VSS sg13_lv_nmos w={4u*sw} l=0.13u as={4u*sw*0.34u} ad={4u*sw*0.34u} ps={2*4u*sw+0.68u} pd={2*4u*sw+0.68u}
XMSN SN P1E VCMI VSS sg13_lv_nmos w={4u*sw} l=0.13u as={4u*sw*0.34u} ad={4u*sw*0.34u} ps={2*4u*sw+0.68u} pd={2*4u*sw+0.68u}
* Cf output plates to VCMO while P2 is low (they set the charge, so they are kept off
* the OTA); pMOS in its own well tied to VCMO: no body effect at 0.6 V
XMFP FP P2 VCMO VCMO sg13_lv_pmos w={8u*sw} l=0.13u as={8u*sw*0.34u} ad={8u*sw*0.34u} ps={2*8u*sw+0.68u} pd={2*8u*sw+0.68u}
XMFN FN P2 VCMO VCMO sg13_lv_pmos w={8u*sw} l=0.13u as={8u*sw*0.34u} ad={8u*sw*0.34u} ps={2*8u*sw+0.68u} pd={2*8u*sw+0.68u}
* P2: Cf into feedback (transmission gates inside the loop; pMOS well tied to FP/FN:
* no body effect at mid-rail)
XMGP1 FP P2 FBP VSS sg13_lv_nmos w={6u*sw} l=0.13u as={6u*sw*0.34u} ad={6u*sw*0.34u} ps={2*6u*sw+0.68u} pd={2*6u*sw+0.68u}
XMGP2 FP P1 FBP FP sg13_lv_pmos w={12u*sw} l=0.13u as={12u*sw*0.34u} ad={12u*sw*0.34u} ps={2*12u*sw+0.68u} pd={2*12u*sw+0.68u}
XMGN1 FN P2 FBN VSS sg13_lv_nmos w={6u*sw} l=0.13u as={6u*sw*0.34u} ad={6u*sw*0.34u} ps={2*6u*sw+0.68u} pd={2*6u*sw+0.68u}
XMGN2 FN P1 FBN FN sg13_lv_pmos w={12u*sw} l=0.13u as={12u*sw*0.34u} ad={12u*sw*0.34u} ps={2*12u*sw+0.68u} pd={2*12u*sw+0.68u}
* OTA outputs shorted while P2 is low; their CM stays at VCMO through the CMFB sense caps,
* so amplify starts from zero and VCMO carries no OTA current (pMOS: outputs near 0.65 V)
XMOS OUTP P2 OUTN VDD sg13_lv_pmos w={4u*sw} l=0.13u as={4u*sw*0.34u} ad={4u*sw*0.34u} ps={2*4u*sw+0.68u} pd={2*4u*sw+0.68u}
* P1: Csb bottom plates follow BPP/BPN (0.4-0.8 V: transmission gate; pMOS on while
* P2 is low, so also in the gaps; its well tied to BBP/BBN against body effect)
XMBP1 BBP P1 BPP VSS sg13_lv_nmos w={6u*sw} l=0.13u as={6u*sw*0.34u} ad={6u*sw*0.34u} ps={2*6u*sw+0.68u} pd={2*6u*sw+0.68u}
XMBP2 BBP P2 BPP BBP sg13_lv_pmos w={12u*sw} l=0.13u as={12u*sw*0.34u} ad={12u*sw*0.34u} ps={2*12u*sw+0.68u} pd={2*12u*sw+0.68u}
XMBN1 BBN P1 BPN VSS sg13_lv_nmos w={6u*sw} l=0.13u as={6u*sw*0.34u} ad={6u*sw*0.34u} ps={2*6u*sw+0.68u} pd={2*6u*sw+0.68u}
XMBN2 BBN P2 BPN BBN sg13_lv_pmos w={12u*sw} l=0.13u as={12u*sw*0.34u} ad={12u*sw*0.34u} ps={2*12u*sw+0.68u} pd={2*12u*sw+0.68u}
* sub-DAC: each pair is either at the references or shorted p to n, so the four plates keep
* the sampled common mode for every code. A short sits near 0.6 V, where an nMOS alone does not
* conduct at 1.14 V, ss, -40 C: transmission gates with the pMOS well on a plate, 0.54-1.15 kohm
* at sw=1 over 0.55-0.65 V there into two plates in series; the reference switches are 0.43 kohm.
* SAN and SBP are unused (ports kept).
* Csa: p to VREFP, n to VREFN (SAP), or shorted (SA0)
XMAP BPP SAPB VREFP VDD sg13_lv_pmos w={16u*sw} l=0.13u as={16u*sw*0.34u} ad={16u*sw*0.34u} ps={2*16u*sw+0.68u} pd={2*16u*sw+0.68u}
XMAN BPN SAP VREFN VSS sg13_lv_nmos w={8u*sw} l=0.13u as={8u*sw*0.34u} ad={8u*sw*0.34u} ps={2*8u*sw+0.68u} pd={2*8u*sw+0.68u}
XMA0 BPP SA0 BPN VSS sg13_lv_nmos w={12u*sw} l=0.13u as={12u*sw*0.34u} ad={12u*sw*0.34u} ps={2*12u*sw+0.68u} pd={2*12u*sw+0.68u}
XMA0P BPP SA0B BPN BPN sg13_lv_pmos w={24u*sw} l=0.13u as={24u*sw*0.34u} ad={24u*sw*0.34u} ps={2*24u*sw+0.68u} pd={2*24u*sw+0.68u}
* Csb: p to VREFN, n to VREFP (SBN), or shorted (SB0)
XMBNP BBP SBN VREFN VSS sg13_lv_nmos w={8u*sw} l=0.13u as={8u*sw*0.34u} ad={8u*sw*0.34u} ps={2*8u*sw+0.68u} pd={2*8u*sw+0.68u}
XMBNN BBN SBNB VREFP VDD sg13_lv_pmos w={16u*sw} l=0.13u as={16u*sw*0.34u} ad={16u*sw*0.34u} ps={2*16u*sw+0.68u} pd={2*16u*sw+0.68u}
XMB0 BBP SB0 BBN VSS sg13_lv_nmos w={12u*sw} l=0.13u as={12u*sw*0.34u} ad={12u*sw*0.34u} ps={2*12u*sw+0.68u} pd={2*12u*sw+0.68u}
XMB0P BBP SB0B BBN BBP sg13_lv_pmos w={24u*sw} l=0.13u as={24u*sw*0.34u} ad={24u*sw*0.34u} ps={2*24u*sw+0.68u} pd={2*24u*sw+0.68u}
* local inverters for the pMOS gates; those of the shorts drive 24u*sw
XMI1N SAPB SAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1P SAPB SAP VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2N SBNB SBN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2P SBNB SBN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI3N SA0B SA0 VSS VSS sg13_lv_nmos w={wi} l=0.13u as={wi*0.34u} ad={wi*0.34u} ps={2*wi+0.68u} pd={2*wi+0.68u}
XMI3P SA0B SA0 VDD VDD sg13_lv_pmos w={2*wi} l=0.13u as={2*wi*0.34u} ad={2*wi*0.34u} ps={4*wi+0.68u} pd={4*wi+0.68u}
XMI4N SB0B SB0 VSS VSS sg13_lv_nmos w={wi} l=0.13u as={wi*0.34u} ad={wi*0.34u} ps={2*wi+0.68u} pd={2*wi+0.68u}
XMI4P SB0B SB0 VDD VDD sg13_lv_pmos w={2*wi} l=0.13u as={2*wi*0.34u} ad={2*wi*0.34u} ps={4*wi+0.68u} pd={4*wi+0.68u}
* wire loads (FP/FN and BBP/BBN: wire plus cap bottom plate)
XWSP SP VSS cparasitic c={3f+5f*sw}
* the CMFB control net's wire load (kept here: the cmfb cell is also drawn inside mdac1)
XWCM CMG VSS cparasitic c=3f
XWSN SN VSS cparasitic c={3f+5f*sw}
XWOP OUTP VSS cparasitic c=10f
XWON OUTN VSS cparasitic c=10f
XWFP FP VSS cparasitic c={5f+15f*sw}
XWFN FN VSS cparasitic c={5f+15f*sw}
XWBBP BBP VSS cparasitic c={5f+15f*sw}
XWBBN BBN VSS cparasitic c={5f+15f*sw}
XWSA SAPB VSS cparasitic c=2f
XWSB SBNB VSS cparasitic c=2f
XWSA0 SA0B VSS cparasitic c=2f
XWSB0 SB0B VSS cparasitic c=2f
* n-wells of the short gates, one on each side
XWWA BPN VSS cparasitic c={9f*sw}
XWWB BBP VSS cparasitic c={9f*sw}
.ends mdac
