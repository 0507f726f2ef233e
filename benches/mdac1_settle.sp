mdac1_settle: stage-1 residue settling at 20 MS/s against a stretched amplify phase
* Stage 1 as the converter wires it (bootstrapped switches, mdac1, comparators, sub-DAC
* multiplexer) on the bias cell and the clock generator, loaded by stage 2's sampling network.
* Cycles 0-5 warm up on input A, 6 converts A (normal amplify), 7 converts A with a
* 224 ns amplify phase (its final value); B, then C and D the same way.
* A = +0.18 V, B = +0.14 V (d = +1, small residues); C = +0.39 V (d = +1) and
* D = -0.39 V (d = -1) leave a residue of about 0.38 V, so the OTA slews.
* Decisions come from stage 1's own comparators (FEN low). The stage's gain for each code in a
* sequence of unequal levels is the stage_codes bench's.

Vdd VDD 0 {vdd}
Vspeed SPEED 0 {vdd}
Vfen FEN 0 0

* clock: 20 MHz, 0.2 ns edges, 50 ohm; low (amplify) stretched to 225 ns for the final values
Vclk clks 0 PWL(0n {vdd} 24.8n {vdd} 25n 0 49.8n 0 50n {vdd} 74.8n {vdd} 75n 0 99.8n 0 100n {vdd} 124.8n {vdd} 125n 0 149.8n 0 150n {vdd} 174.8n {vdd} 175n 0 199.8n 0 200n {vdd} 224.8n {vdd} 225n 0 249.8n 0 250n {vdd} 274.8n {vdd} 275n 0 299.8n 0 300n {vdd} 324.8n {vdd} 325n 0 349.8n 0 350n {vdd} 374.8n {vdd} 375n 0 599.8n 0 600n {vdd} 624.8n {vdd} 625n 0 649.8n 0 650n {vdd} 674.8n {vdd} 675n 0 699.8n 0 700n {vdd} 724.8n {vdd} 725n 0 749.8n 0 750n {vdd} 774.8n {vdd} 775n 0 799.8n 0 800n {vdd} 824.8n {vdd} 825n 0 1049.8n 0 1050n {vdd} 1074.8n {vdd} 1075n 0 1099.8n 0 1100n {vdd} 1124.8n {vdd} 1125n 0 1149.8n 0 1150n {vdd} 1174.8n {vdd} 1175n 0 1399.8n 0 1400n {vdd})
Rclk clks CLK 50

* references 0.8 / 0.4 V through 50 ohm, on-chip decoupling as in the converter
Vrp vrp0 0 0.8
Rrp vrp0 VREFP 50
Vrn vrn0 0 0.4
Rrn vrn0 VREFN 50
XCREF1 VREFP VREFN cap_cmim w=92u l=92u
XCREF2 VREFP VREFN cap_cmim w=92u l=92u

* input around 0.6 V, 50 ohm per side; changes 10 ns into an amplify phase
Vip vip 0 PWL(0n 0.69 385n 0.69 385.2n 0.67 685n 0.67 685.2n 0.795 835n 0.795 835.2n 0.405)
Vin vin 0 PWL(0n 0.51 385n 0.51 385.2n 0.53 685n 0.53 685.2n 0.405 835n 0.405 835.2n 0.795)
Rip vip INP 50
Rin vin INN 50

XBIAS VDD 0 SPEED VREFP VREFN VBP VBN VCMI VCMO bias
XCLK VDD 0 CLK P1 P1E P2 P2E P1B P2B P1R P2R clkgen
XS1 VDD 0 INP INN R1P R1N VREFP VREFN VCMI VCMO VBP VBN P1 P1E P1B P2 P1R FEN FEN H1 L1 stage1
* next stage as stage 2 wires it (sampling in P2): transmission gates, Cs = 2 x 0.2 pF per
* side with the summing-node switch to VCMI, its sub-DAC step in P1, two comparators
XT2P VDD 0 P2 P2B R1P B2P tgswitch
XT2N VDD 0 P2 P2B R1N B2N tgswitch
XC2AP S2P B2P cap_cmim w=11.5u l=11.5u
XC2BP S2P B2P cap_cmim w=11.5u l=11.5u
XC2AN S2N B2N cap_cmim w=11.5u l=11.5u
XC2BN S2N B2N cap_cmim w=11.5u l=11.5u
XM2SP S2P P2E VCMI 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2SN S2N P2E VCMI 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2DP B2P P1B VREFP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2DN B2N P1 VREFN 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCMPH2 VDD 0 R1P R1N VREFP VREFN P2 P2B P2E P1 H2 H2N H2RH H2RL comparator ratio=0.25
XCMPL2 VDD 0 R1N R1P VREFP VREFN P2 P2B P2E P1 L2 L2N L2RH L2RL comparator ratio=0.25
* stage 2's own summing-node feedback is not modelled: S2P/S2N float in P1
RS2P S2P VCMI 100Meg
RS2N S2N VCMI 100Meg

* wire loads as in the converter
XWR1P R1P 0 cparasitic c=20f
XWR1N R1N 0 cparasitic c=20f
XWB2P B2P 0 cparasitic c=8f
XWB2N B2N 0 cparasitic c=8f
XWVCMI VCMI 0 cparasitic c=50f
XWVCMO VCMO 0 cparasitic c=50f

.include $ROOT/cells/stage1.spice
* stage 1's other parts and the bench's environment; where a configuration lists these cells,
* its own netlist takes their place
.include $ROOT/cells/bias.spice
.include $ROOT/cells/clkgen.spice
.include $ROOT/cells/bootstrap.spice
.include $ROOT/cells/tgswitch.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/submux.spice

* The operating point with four undecided latches does not converge at every corner, so
* the run starts from these levels and warms up for 6 cycles.
.ic v(VBN)=0.4 v(VBP)={vdd-0.55} v(VCMI)={vdd/4} v(VCMO)=0.6 v(VREFP)=0.8 v(VREFN)=0.4
.ic v(xbias.na)=0.45 v(xbias.nb)={vdd-0.5} v(INP)=0.69 v(INN)=0.51 v(CLK)={vdd}
.ic v(H1)=0 v(xs1.hn)={vdd} v(L1)=0 v(xs1.ln)={vdd} v(H2)=0 v(H2N)={vdd} v(L2)=0 v(L2N)={vdd}
.ic v(xs1.cmf)=0.36
.save v(R1P) v(R1N) v(xs1.xmdac.SP) v(xs1.xmdac.SN) v(P2) v(VCMO) v(VCMI) v(VDD) v(VBN)
.save v(INP) v(INN) v(P1E) v(P2E) v(H1) v(L1) v(VREFP) v(VREFN)
* reltol 1e-3 and a 0.2 ns step limit: err_pct 0.03646 against 0.03572 with both halved and
* 0.03649 at reltol 1e-4 (tt; doc/design-notes.md, "Sign-off run time")
.option reltol=1e-3
.control
tran 50p 1400n 0 0.2n uic
let vo = v(R1P)-v(R1N)
wrdata residue.txt vo v(P2)
let vs = (v(xs1.xmdac.SP)+v(xs1.xmdac.SN))/2
let ocm = (v(R1P)+v(R1N))/2 - v(VCMO)
let hv = v(VDD)/2
meas tran tha find hv at=1n
* amplify phases by their P2 rise (cycle i is rise i+1). The final values are read 223 ns
* into the stretched phase: at its end the next stage's early phase opens and kicks the output.
meas tran ta when v(P2)=tha rise=7
meas tran taf when v(P2)=tha rise=8
meas tran tb when v(P2)=tha rise=10
meas tran tc when v(P2)=tha rise=12
meas tran tcf when v(P2)=tha rise=13
meas tran td when v(P2)=tha rise=15
meas tran tdf when v(P2)=tha rise=16
let t1 = ta + 20n
let t2 = taf + 223n
let t3 = tb + 20n
let t4 = tc + 20n
let t5 = tcf + 223n
let t6 = td + 20n
let t7 = tdf + 223n
set s1 = "$&t1"
set s2 = "$&t2"
set s3 = "$&t3"
set s4 = "$&t4"
set s5 = "$&t5"
set s6 = "$&t6"
set s7 = "$&t7"
set s8 = "$&ta"
meas tran va20 find vo at=$s1
meas tran vafin find vo at=$s2
meas tran vb20 find vo at=$s3
meas tran vc20 find vo at=$s4
meas tran vcfin find vo at=$s5
meas tran vd20 find vo at=$s6
meas tran vdfin find vo at=$s7
meas tran vscm find vs at=$s8
meas tran ocma find ocm at=$s1
meas tran ocmc find ocm at=$s4
let err_a_pct = 100*abs(va20-vafin)/abs(vafin)
let err_c_pct = 100*abs(vc20-vcfin)/abs(vcfin)
let err_d_pct = 100*abs(vd20-vdfin)/abs(vdfin)
let err_pct = max(err_a_pct, max(err_c_pct, err_d_pct))
let gain = (va20-vb20)/0.04
let vsum_cm_mv = 1000*vscm
let out_cm_a_mv = 1000*ocma
let out_cm_c_mv = 1000*ocmc
echo "err_a_pct = $&err_a_pct"
echo "err_c_pct = $&err_c_pct"
echo "err_d_pct = $&err_d_pct"
echo "residue_a_v = $&vafin"
echo "residue_c_v = $&vcfin"
echo "residue_d_v = $&vdfin"
echo "err_pct = $&err_pct"
echo "gain = $&gain"
echo "vsum_cm_mv = $&vsum_cm_mv"
echo "out_cm_a_mv = $&out_cm_a_mv"
echo "out_cm_c_mv = $&out_cm_c_mv"
meas tran vcmo_end find v(VCMO) at=1399n
let vmid = (v(VREFP)+v(VREFN))/2
meas tran vmid_end find vmid at=1399n
meas tran vcmi_end find v(VCMI) at=1399n
meas tran vdd_end find v(VDD) at=1399n
let vcmo_err_mv = 1000*(vcmo_end - vmid_end)
let vcmi_err_mv = 1000*(vcmi_end - vdd_end/4)
echo "vcmo_err_mv = $&vcmo_err_mv"
echo "vcmi_err_mv = $&vcmi_err_mv"
.endc
.end
