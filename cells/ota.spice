* Two-stage Miller OTA: pMOS input pair, fully differential, Rc+Cc; k scales the cell
.subckt ota VDD VSS INP INN OUTP OUTN CMFB VBP VBN RST LGD LGG k=1 s2=1 sc=1
* stage 1 scales with k, stage 2 with sqrt(k) (the next-stage load does not scale with k);
* s2 widens the second stage again (1.5 in stage 1, for settling through its extracted wiring
* at ss_hot) and leaves Rc as it is; sc scales the CMFB devices M5C/M6C the same way. Stage 1
* gives them 1.36 rather than 1.5: at VCMO = 0.6 V the full 1.5 left its output common mode
* 30 mV low at ff_cold, and 1.36 centres it between ss_cold and ff_cold
.param k2={sqrt(k)*s2} kr={sqrt(k)}
.param w0={40u*k} w1={40u*k} w3={8u*k} w5={22u*k2} w5c={5u*sqrt(k)*sc} w7={70u*k2}
.param n3={max(1, floor(4*k+0.5))} n5={max(1, floor(10*k2+0.5))}
.param rcm={300k/k} rc={10u/kr} cc={13u*pow(k,0.375)}
* junctions: about half of the 0.34 um strips on each side of the fingers
* tail: 10x the VBP reference (w4 l0.5, 10 uA): 100 uA at k=1
XM0 tail VBP VDD VDD sg13_lv_pmos w={w0} l=0.5u ng=8 as={0.19u*w0} ad={0.19u*w0} ps={w0+3u} pd={w0+3u}
* input pair: l=0.5u for gain (nMOS loads here have poor ro); bulk to source against body effect
XM1 d1 INP tail tail sg13_lv_pmos w={w1} l=0.5u ng=8 as={0.19u*w1} ad={0.19u*w1} ps={w1+3u} pd={w1+3u}
XM2 d2 INN tail tail sg13_lv_pmos w={w1} l=0.5u ng=8 as={0.19u*w1} ad={0.19u*w1} ps={w1+3u} pd={w1+3u}
* loads, 50 uA each: 2 um fingers as in M5/M6, l=1u; gates at the CM of d1/d2
XM3 d1 LGG VSS VSS sg13_lv_nmos w={w3} l=1u ng={n3} as={0.19u*w3} ad={0.19u*w3} ps={w3+0.8u} pd={w3+0.8u}
XM4 d2 LGG VSS VSS sg13_lv_nmos w={w3} l=1u ng={n3} as={0.19u*w3} ad={0.19u*w3} ps={w3+0.8u} pd={w3+0.8u}
* 300 kohm rhigh pair: first-stage CM sense (loads d1/d2 differentially)
XR1 d1 LGD VSS rhigh w=0.5u l={rcm/1360*0.5u} b=0
XR2 d2 LGD VSS rhigh w=0.5u l={rcm/1360*0.5u} b=0
* stage 2: 2.75x the loads (~140 uA at k=1), l=1u as M3/M4 so the ratio holds
XM5 OUTP d1 VSS VSS sg13_lv_nmos w={w5} l=1u ng={n5} as={0.19u*w5} ad={0.19u*w5} ps={w5+2u} pd={w5+2u}
XM6 OUTN d2 VSS VSS sg13_lv_nmos w={w5} l=1u ng={n5} as={0.19u*w5} ad={0.19u*w5} ps={w5+2u} pd={w5+2u}
* CM control: 2.5x the VBN reference (25 uA at k=1); M7 - M5 leaves it that current
XM5C OUTP CMFB VSS VSS sg13_lv_nmos w={w5c} l=0.5u ng=2 as={0.19u*w5c} ad={0.19u*w5c} ps={w5c+1u} pd={w5c+1u}
XM6C OUTN CMFB VSS VSS sg13_lv_nmos w={w5c} l=0.5u ng=2 as={0.19u*w5c} ad={0.19u*w5c} ps={w5c+1u} pd={w5c+1u}
* output sources: 17.5x the VBP reference (~170 uA at k=1)
XM7 OUTP VBP VDD VDD sg13_lv_pmos w={w7} l=0.5u ng=8 as={0.19u*w7} ad={0.19u*w7} ps={w7+3u} pd={w7+3u}
XM8 OUTN VBP VDD VDD sg13_lv_pmos w={w7} l=0.5u ng=8 as={0.19u*w7} ad={0.19u*w7} ps={w7+3u} pd={w7+3u}
* compensation: Rc ~ 5/gm5 (rppd ~2.6 kohm at k=1: LHP zero near the output pole), Cc 0.26 pF at k=1
XRC1 d1 c1 VSS rppd w=1u l={rc} b=0
XRC2 d2 c2 VSS rppd w=1u l={rc} b=0
XCC1 c1 OUTP cap_cmim w={cc} l={cc}
XCC2 c2 OUTN cap_cmim w={cc} l={cc}
* first-stage reset in the sampling phase, so no residue carries into the next conversion
XMRS d1 RST d2 VSS sg13_lv_nmos w={4u*k} l=0.13u as={4u*k*0.34u} ad={4u*k*0.34u} ps={8u*k+0.68u} pd={8u*k+0.68u}
.ends ota
