cmfb: stage-1 output common mode 2 us after power-up, full-scale input, 20 MS/s
* VDD, references and common-mode levels ramp from 0 in 1 us; clocks run from t = 0 at
* logic levels that follow VDD; input +0.39 V differential with d = +1.
Vdd VDD 0 PWL(0 0 1u {vdd})
Vr ramp 0 PWL(0 0 1u 1)
* bias lines: diode references fed by 10 uA
Ibn VDD VBN PWL(0 0 1u 10u)
XDN VBN VBN 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ibp VBP 0 PWL(0 0 1u 10u)
XDP VBP VBP VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Bcmi vcmi0 0 v='0.3*v(ramp)'
Rcmi vcmi0 VCMI 2k
Ccmi VCMI 0 5p
Bcmo vcmo0 0 v='0.6*v(ramp)'
Rcmo vcmo0 VCMO 2k
Ccmo VCMO 0 5p
Brp vrp0 0 v='0.8*v(ramp)'
Rrp vrp0 VREFP 50
Crp VREFP 0 50p
Brn vrn0 0 v='0.4*v(ramp)'
Rrn vrn0 VREFN 50
Crn VREFN 0 50p
* phases (0/1 pulses scaled to VDD): 0.2 ns edges, 0.5 ns non-overlap, P1E 0.3 ns early
Vc1 c1 0 PULSE(0 1 0 0.2n 0.2n 24.1n 50n)
Vc1e c1e 0 PULSE(0 1 0 0.2n 0.2n 23.8n 50n)
Vc2 c2 0 PULSE(0 1 25n 0.2n 0.2n 24.1n 50n)
Vcs cs 0 PULSE(0 1 26n 0.2n 0.2n 23.1n 50n)
Bp1 p1s 0 v='v(VDD)*v(c1)'
Bp1e p1es 0 v='v(VDD)*v(c1e)'
Bp2 p2s 0 v='v(VDD)*v(c2)'
Bsap saps 0 v='v(VDD)*v(cs)'
Rp1 p1s P1 100
Rp1e p1es P1E 100
Rp2 p2s P2 100
Rsap saps SAP 100
Rsb0 saps SB0 100
Bp1b p1bs 0 v='v(VDD)*(1-v(c1))'
Rp1b p1bs P1B 100
Bp2b p2bs 0 v='v(VDD)*(1-v(c2))'
Rp2b p2bs P2B 100
XWP1 P1 0 cparasitic c=20f
XWP1E P1E 0 cparasitic c=10f
XWP2 P2 0 cparasitic c=20f
Vsan SAN 0 0
Vsbp SBP 0 0
Vsa0 SA0 0 0
Vsbn SBN 0 0
* input: +0.39 V differential around 0.6 V, 50 ohm per side
Bip vip 0 v='(0.6+0.195)*v(ramp)'
Bin vin 0 v='(0.6-0.195)*v(ramp)'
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
.save v(OUTP) v(OUTN) v(VCMO) v(xdut.CMFB)
.control
tran 50p 2u 0 50p
let vcm = (v(OUTP)+v(OUTN))/2 - v(VCMO)
meas tran cme find vcm at=1999n
meas tran vod find v(OUTP) at=1999n
meas tran von find v(OUTN) at=1999n
let cm_err_mv = 1000*abs(cme)
let res_v = vod-von
echo "cm_err_mv = $&cm_err_mv"
echo "residue_v = $&res_v"
.endc
.end
