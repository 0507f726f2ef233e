mdac1_settle: stage-1 residue settling at 20 MS/s against a stretched amplify phase
* Cycles 0-3 warm up on input A, 4 converts A (24 ns amplify), 5 converts A with a
* 224 ns amplify phase (the final value), 6-7 convert B. d = +1 through SAP and SB0.
* P1/P1E/P2: 0.2 ns edges, 0.5 ns non-overlap, P1E falls 0.3 ns before P1, 100 ohm each.
Vdd VDD 0 {vdd}
* bias lines as in the bias cell: diode references, 10 uA (20 MS/s)
Ibn VDD VBN 10u
XDN VBN VBN 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ibp VBP 0 10u
XDP VBP VBP VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* common modes through 2 kohm with 5 pF decoupling, references through 50 ohm with 50 pF
Vcmi0 vcmi0 0 0.3
Rcmi vcmi0 VCMI 2k
Ccmi VCMI 0 5p
Vcmo0 vcmo0 0 0.6
Rcmo vcmo0 VCMO 2k
Ccmo VCMO 0 5p
Vrp0 vrp0 0 0.8
Rrp vrp0 VREFP 50
Crp VREFP 0 50p
Vrn0 vrn0 0 0.4
Rrn vrn0 VREFN 50
Crn VREFN 0 50p
* phases
Vp1 p1s 0 PWL(0n {vdd} 24.3n {vdd} 24.5n 0 50n 0 50.2n {vdd} 74.3n {vdd} 74.5n 0 100n 0 100.2n {vdd} 124.3n {vdd} 124.5n 0 150n 0 150.2n {vdd} 174.3n {vdd} 174.5n 0 200n 0 200.2n {vdd} 224.3n {vdd} 224.5n 0 250n 0 250.2n {vdd} 274.3n {vdd} 274.5n 0 500n 0 500.2n {vdd} 524.3n {vdd} 524.5n 0 550n 0 550.2n {vdd} 574.3n {vdd} 574.5n 0)
Vp1e p1es 0 PWL(0n {vdd} 24n {vdd} 24.2n 0 50n 0 50.2n {vdd} 74n {vdd} 74.2n 0 100n 0 100.2n {vdd} 124n {vdd} 124.2n 0 150n 0 150.2n {vdd} 174n {vdd} 174.2n 0 200n 0 200.2n {vdd} 224n {vdd} 224.2n 0 250n 0 250.2n {vdd} 274n {vdd} 274.2n 0 500n 0 500.2n {vdd} 524n {vdd} 524.2n 0 550n 0 550.2n {vdd} 574n {vdd} 574.2n 0)
Vp2 p2s 0 PWL(0n 0 25n 0 25.2n {vdd} 49.3n {vdd} 49.5n 0 75n 0 75.2n {vdd} 99.3n {vdd} 99.5n 0 125n 0 125.2n {vdd} 149.3n {vdd} 149.5n 0 175n 0 175.2n {vdd} 199.3n {vdd} 199.5n 0 225n 0 225.2n {vdd} 249.3n {vdd} 249.5n 0 275n 0 275.2n {vdd} 499.3n {vdd} 499.5n 0 525n 0 525.2n {vdd} 549.3n {vdd} 549.5n 0 575n 0 575.2n {vdd} 599.3n {vdd} 599.5n 0)
Vsap saps 0 PWL(0n 0 26n 0 26.2n {vdd} 49.3n {vdd} 49.5n 0 76n 0 76.2n {vdd} 99.3n {vdd} 99.5n 0 126n 0 126.2n {vdd} 149.3n {vdd} 149.5n 0 176n 0 176.2n {vdd} 199.3n {vdd} 199.5n 0 226n 0 226.2n {vdd} 249.3n {vdd} 249.5n 0 276n 0 276.2n {vdd} 499.3n {vdd} 499.5n 0 526n 0 526.2n {vdd} 549.3n {vdd} 549.5n 0 576n 0 576.2n {vdd} 599.3n {vdd} 599.5n 0)
Rp1 p1s P1 100
Rp1e p1es P1E 100
Rp2 p2s P2 100
Rsap saps SAP 100
Rsb0 saps SB0 100
Bp1b p1bs 0 v='{vdd}-v(p1s)'
Rp1b p1bs P1B 100
Bp2b p2bs 0 v='{vdd}-v(p2s)'
Rp2b p2bs P2B 100
XWP1 P1 0 cparasitic c=20f
XWP1E P1E 0 cparasitic c=10f
XWP2 P2 0 cparasitic c=20f
Vsan SAN 0 0
Vsbp SBP 0 0
Vsa0 SA0 0 0
Vsbn SBN 0 0
* input: A = +0.18 V (0.45 Vref), B = +0.14 V differential, 50 ohm per side
Vip vip 0 PWL(0 0.69 499.6n 0.69 499.8n 0.67)
Vin vin 0 PWL(0 0.51 499.6n 0.51 499.8n 0.53)
Rip vip INP 50
Rin vin INN 50
* sampling switch stand-in: transmission gates of kit MOS
XSP1 INP P1 BPP 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XSP2 INP P1B BPP VDD sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XSN1 INN P1 BPN 0 sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XSN2 INN P1B BPN VDD sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XWBP BPP 0 cparasitic c=15f
XWBN BPN 0 cparasitic c=15f
* device under test
XDUT VDD 0 BPP BPN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBN P1 P1E P2 SAP SAN SA0 SBP SBN SB0 mdac1
* next stage: samples on 2 x 0.2 pF per side in P2, applies its sub-DAC (+1) in P1;
* two comparators of 80 fF per side
XLSP1 OUTP P2 LP 0 sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XLSP2 OUTP P2B LP VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XLSN1 OUTN P2 LN 0 sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XLSN2 OUTN P2B LN VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XLDP LP P1B VREFP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLDN LN P1 VREFN 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLCP LP LSP cap_cmim w=16.3u l=16.3u
XLCN LN LSN cap_cmim w=16.3u l=16.3u
XLTP LSP P2 VCMI 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLTN LSN P2 VCMI 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
RLTP LSP VCMI 100Meg
RLTN LSN VCMI 100Meg
XKP OUTP KP cap_cmim w=7.2u l=7.2u
XKN OUTN KN cap_cmim w=7.2u l=7.2u
XKP2 OUTP KP cap_cmim w=7.2u l=7.2u
XKN2 OUTN KN cap_cmim w=7.2u l=7.2u
Vk KP 0 0.6
Vk2 KN 0 0.6
XWLP LP 0 cparasitic c=10f
XWLN LN 0 cparasitic c=10f
.ic v(xdut.CMFB)=0.36
.save v(OUTP) v(OUTN) v(xdut.SP) v(xdut.SN) v(xdut.CMFB) v(P2) v(BPP) v(BPN)
.control
tran 20p 600n 0 20p
let vo = v(OUTP)-v(OUTN)
let vs = (v(xdut.SP)+v(xdut.SN))/2
meas tran va20 find vo at=245n
meas tran vafin find vo at=499n
meas tran vb20 find vo at=595n
meas tran vscm find vs at=225n
let err_pct = 100*abs(va20-vafin)/abs(vafin)
let gain = (va20-vb20)/0.04
let vsum_cm_mv = 1000*vscm
echo "err_pct = $&err_pct"
echo "gain = $&gain"
echo "vsum_cm_mv = $&vsum_cm_mv"
.endc
.end
