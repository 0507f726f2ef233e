* Stage-1 MDAC: 1.5-bit, non-flip-around, Cs = 2 x 0.4 pF, Cf = 0.4 pF per side
.subckt mdac1 VDD VSS BPP BPN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBN P1 P1E P2
+ SAP SAN SA0 SBP SBN SB0 FBP FBN RST CMD CMG LGD LGG
* amplifier and common-mode loop (p summing node drives INN: OUTP rises with BPP)
XA VDD VSS SN SP OUTP OUTN CMG VBP VBN RST LGD LGG ota k=1 s2=1.5 sc=1.36
XCM VDD VSS OUTP OUTN VCMO VBN P1 P2 CMD cmfb k=1
* capacitors: two 11.5 um squares each (0.20 pF units: a common-centroid 3 x 2 array per
* half in the layout), 0.40 pF; top plate on the summing node
XCAP SP BPP cap_cmim w=11.5u l=11.5u m=2
XCBP SP BBP cap_cmim w=11.5u l=11.5u m=2
XCFP SP FP cap_cmim w=11.5u l=11.5u m=2
XCAN SN BPN cap_cmim w=11.5u l=11.5u m=2
XCBN SN BBN cap_cmim w=11.5u l=11.5u m=2
XCFN SN FN cap_cmim w=11.5u l=11.5u m=2
* P1E: summing nodes to VCMI (0.3 V, Vgs 0.9 V: ~250 ohm)
XMSP SP P1E VCMI VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSN SN P1E VCMI VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Cf output plates to VCMO while P2 is low (they set the charge, so they are kept off
* the OTA); pMOS in its own well tied to VCMO: no body effect at 0.6 V (nMOS: ~50 kohm.um
* at 1.14 V, ss, 85 C), 8u: ~1.5 kohm there
XMFP FP P2 VCMO VCMO sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XMFN FN P2 VCMO VCMO sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
* P2: Cf into feedback through FBP/FBN (tied to OUTP/OUTN by the parent; separate pins
* break the loop on the extracted cell). Transmission gates inside the loop; pMOS well tied to FP/FN:
* with the well at VDD it is ~7 kohm at 0.6 V, ss, -40 C and costs ~15 deg of margin)
XMGP1 FP P2 FBP VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMGP2 FP P1 FBP FP sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMGN1 FN P2 FBN VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMGN2 FN P1 FBN FN sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
* OTA outputs shorted while P2 is low; their CM stays at VCMO through the CMFB sense caps,
* so amplify starts from zero and VCMO carries no OTA current (pMOS: outputs sit near 0.65 V)
XMOS OUTP P2 OUTN VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* P1: Csb bottom plates follow BPP/BPN (0.4-0.8 V: transmission gate; pMOS on while
* P2 is low, so also in the gaps; its well tied to BBP/BBN against body effect)
XMBP1 BBP P1 BPP VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBP2 BBP P2 BPP BBP sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
XMBN1 BBN P1 BPN VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XMBN2 BBN P2 BPN BBN sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.7u pd=24.7u
* sub-DAC: each pair is either at the references or shorted p to n, so the four plates keep
* the sampled common mode for every code. A short sits near 0.6 V, where an nMOS alone does not
* conduct at 1.14 V, ss, -40 C: transmission gates with the pMOS well on a plate, 0.54-1.15 kohm
* over 0.55-0.65 V there into two plates in series; the reference switches are 0.43 kohm.
* SAN and SBP are unused (ports kept).
* Csa: p to VREFP, n to VREFN (SAP), or shorted (SA0)
XMAP BPP SAPB VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=10.04u pd=1.36u
XMAN BPN SAP VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=9.36u pd=0.68u
XMA0 BPP SA0 BPN VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=8.04u pd=1.36u
XMA0P BPP SA0B BPN BPN sg13_lv_pmos w=24u l=0.13u ng=8 as=5.1p ad=4.08p ps=9.4u pd=2.72u
* Csb: p to VREFN, n to VREFP (SBN), or shorted (SB0)
XMBNP BBP SBN VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=9.36u pd=0.68u
XMBNN BBN SBNB VREFP VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.08p ad=2.72p ps=10.04u pd=1.36u
XMB0 BBP SB0 BBN VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.06p ad=2.04p ps=8.04u pd=1.36u
XMB0P BBP SB0B BBN BBP sg13_lv_pmos w=24u l=0.13u ng=8 as=5.1p ad=4.08p ps=9.4u pd=2.72u
* local inverters for the pMOS gates
XMI1N SAPB SAP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1P SAPB SAP VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2N SBNB SBN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2P SBNB SBN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI3N SA0B SA0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMI3P SA0B SA0 VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMI4N SB0B SB0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMI4P SB0B SB0 VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends mdac1
