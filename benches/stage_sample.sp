stage_sample: stage-2 sampling of the stage-1 residue, error at the sampling instant
* Stage 1 (bootstrap pair, mdac1, comparators, multiplexer) converts +0.345 V and -0.345 V
* in turn, so its residue alternates +0.29 V and -0.29 V and each sample follows one of the
* opposite sign. Stage 2 (tgswitch pair, mdac k=1/2 cu=0.2p, comparators, multiplexer)
* samples that residue in P2 and opens its summing node at P2E. Bias cell, clock generator,
* references 0.8/0.4 V through 50 ohm, input through 50 ohm; stage 2 drives a stage-3 load.
* Error: the charge-weighted mean of the Cs bottom plates against the stage-1 output at the
* falling P2E, differential, in mV, and the larger of the two signs (worst_mv); also the Csa
* plates alone, and the stage-1 output's own motion in the last ns (the error is about the
* sampling time constant times it). VBN and the two CMFB control nodes are printed against
* their values two cycles earlier, to show that the run has settled.

.include cells/stage1.spice
.include cells/stage.spice

.param supply={vdd}
.param vin=0.345

VDD vdd 0 {supply}
VSS vss 0 0

* references through 50 ohm, 25.4 pF on chip
VRP vrp_s 0 0.8
VRN vrn_s 0 0.4
RRP vrp_s vrefp 50
RRN vrn_s vrefn 50
XCRF vrefp vrefn cparasitic c=25.4p

* clock: rising edges at 5 + 50 n ns open P1; 0.6 pF of switch load on each phase line
VCK ck_s 0 PULSE(0 {supply} 4.9n 0.2n 0.2n 24.8n 50n)
RCK ck_s clk 50
XCLK vdd vss clk p1 p1e p2 p2e p1b p2b p1r p2r clkgen
XLP1 p1 0 cparasitic c=0.6p
XLP2 p2 0 cparasitic c=0.6p
XLP1B p1b 0 cparasitic c=0.6p
XLP2B p2b 0 cparasitic c=0.6p
XLP1E p1e 0 cparasitic c=0.2p
XLP2E p2e 0 cparasitic c=0.2p

VSPD speed 0 {supply}
XBIAS vdd vss speed vrefp vrefn vbp vbn vcmi vcmo bias

* input: +vin in even cycles, -vin in odd ones, changed in the middle of P2
VINP inp_s 0 PWL(0 {0.6+vin/2} 39.9n {0.6+vin/2} 40.1n {0.6-vin/2} 89.9n {0.6-vin/2} 90.1n {0.6+vin/2} 139.9n {0.6+vin/2} 140.1n {0.6-vin/2} 189.9n {0.6-vin/2} 190.1n {0.6+vin/2}
+ 239.9n {0.6+vin/2} 240.1n {0.6-vin/2} 289.9n {0.6-vin/2} 290.1n {0.6+vin/2} 339.9n {0.6+vin/2} 340.1n {0.6-vin/2} 389.9n {0.6-vin/2} 390.1n {0.6+vin/2}
+ 439.9n {0.6+vin/2} 440.1n {0.6-vin/2} 489.9n {0.6-vin/2} 490.1n {0.6+vin/2} 539.9n {0.6+vin/2} 540.1n {0.6-vin/2} 589.9n {0.6-vin/2} 590.1n {0.6+vin/2})
VINN inn_s 0 PWL(0 {0.6-vin/2} 39.9n {0.6-vin/2} 40.1n {0.6+vin/2} 89.9n {0.6+vin/2} 90.1n {0.6-vin/2} 139.9n {0.6-vin/2} 140.1n {0.6+vin/2} 189.9n {0.6+vin/2} 190.1n {0.6-vin/2}
+ 239.9n {0.6-vin/2} 240.1n {0.6+vin/2} 289.9n {0.6+vin/2} 290.1n {0.6-vin/2} 339.9n {0.6-vin/2} 340.1n {0.6+vin/2} 389.9n {0.6+vin/2} 390.1n {0.6-vin/2}
+ 439.9n {0.6-vin/2} 440.1n {0.6+vin/2} 489.9n {0.6+vin/2} 490.1n {0.6-vin/2} 539.9n {0.6-vin/2} 540.1n {0.6+vin/2} 589.9n {0.6+vin/2} 590.1n {0.6-vin/2})
RINP inp_s vinp 50
RINN inn_s vinn 50

XS1 vdd vss vinp vinn r1p r1n vrefp vrefn vcmi vcmo vbp vbn p1 p1e p1b p2 p1r vss vss h1 l1 stage1
XS2 vdd vss r1p r1n r2p r2n vrefp vrefn vcmi vcmo vbp vbn p2 p2e p2b p1 p2r vss vss h2 l2 stage cu=0.2p k=0.5
XWR1P r1p 0 cparasitic c=20f
XWR1N r1n 0 cparasitic c=20f
* stage-3 sampling load on stage 2: 2 x 0.1 pF plus two comparators
XWR2P r2p 0 cparasitic c=0.4p
XWR2N r2n 0 cparasitic c=0.4p

* the generator's operating point in P2 (CLK low at t = 0) and the stage-1 comparators
* decided (their LATCH is P2); without these gmin and source stepping fail
.nodeset v(xclk.clkb)={supply} v(xclk.n1)=0 v(xclk.d1)=0 v(xclk.x1)={supply} v(xclk.xb1)=0
.nodeset v(xclk.e1b)={supply} v(xclk.n2)={supply} v(xclk.d2)={supply} v(xclk.x2)=0 v(xclk.xb2)={supply}
.nodeset v(xclk.e2b)=0 v(p1)=0 v(p1e)=0 v(p1b)={supply} v(p2)={supply} v(p2e)={supply} v(p2b)=0
.nodeset v(xs1.xcmph.ap)={supply} v(xs1.xcmph.an)=0 v(h1)={supply} v(xs1.hn)=0
.nodeset v(xs1.xcmpl.ap)=0 v(xs1.xcmpl.an)={supply} v(l1)=0 v(xs1.ln)={supply}
.nodeset v(xs2.xcmph.ap)={supply} v(xs2.xcmph.an)={supply} v(h2)=0 v(xs2.hn)={supply}
.nodeset v(xs2.xcmpl.ap)={supply} v(xs2.xcmpl.an)={supply} v(l2)=0 v(xs2.ln)={supply}
* The bias cell has an off state as well as its working one; these lead Newton to the latter
* without holding it, so the first pass below reads the corner's own VBN.
.nodeset v(vbn)=0.4 v(vbp)={supply-0.545} v(vcmi)={supply/4} v(vcmo)={supply/2}
* Nodes with no DC path at time zero (P2 high): stage 1's summing nodes (P1E low, only
* capacitors and the OTA gates), both CMFB control nodes (refresh switch open), and the
* top and bottom plates of stage 1's comparators (reset and input switches open; the
* bottom-plate short joins the pair to nothing else). Left free, the operating point is
* singular once gmin stepping ends. They are held here for the operating point only and
* are released at t = 0+ with the charge it gives them. The CMFB control nodes start at
* VBN, which the refresh aims them at (the switched-capacitor loop removes about a third
* of its error a cycle, too slowly to forget a wrong start within the run).
.param cmfbic=0.4
.ic v(xs1.cmf)={cmfbic} v(xs2.cmf)={cmfbic}
.ic v(xs1.xmdac.sp)={supply/4} v(xs1.xmdac.sn)={supply/4}
.ic v(xs1.xcmph.xp)=0.4 v(xs1.xcmph.xn)=0.4 v(xs1.xcmpl.xp)=0.4 v(xs1.xcmpl.xn)=0.4
.ic v(xs1.xcmph.bp)=0.6 v(xs1.xcmph.bn)=0.6 v(xs1.xcmpl.bp)=0.6 v(xs1.xcmpl.bn)=0.6
.save v(vdd) v(p2e) v(r1p) v(r1n) v(xs2.bpp) v(xs2.bpn) v(xs2.xmdac.bbp) v(xs2.xmdac.bbn) v(h1) v(l1) v(vbn) v(vcmo)
.save v(xs1.cmf) v(xs2.cmf)
* reltol 1e-3 and a 0.1 ns step limit: worst 0.0348 mV against 0.0372 mV with both halved and
* 0.0394 mV at reltol 1e-4 (tt; doc/design-notes.md, "Sign-off run time")
.option reltol=1e-3
.tran 20p 610n 0 0.1n
.control
* first pass: the operating point alone (one step), for the corner's VBN
tran 20p 20p
let vbn0 = v(vbn)[0]
alterparam cmfbic = $&vbn0
reset
run
let half = 0.5*v(vdd)[0]
* stage-2 samples close at the P2E falls at about 55 + 50 n ns (the first fall is the
* one at 5 ns); the last two are compared: 555 ns (+vin) and 605 ns (-vin). Eleven cycles
* come before them: after eight the CMFB control nodes still moved 1.1-1.6 mV in two cycles
* at ss_hot, after twelve 0.1-0.2 mV, and the errors moved by at most 0.05 mV.
meas tran tpos when v(p2e)=half fall=12
meas tran tneg when v(p2e)=half fall=13
let vs = (v(xs2.bpp)+v(xs2.xmdac.bbp)-v(xs2.bpn)-v(xs2.xmdac.bbn))/2
let vo = v(r1p)-v(r1n)
let va = v(xs2.bpp)-v(xs2.bpn)
meas tran apos find va at=tpos
meas tran aneg find va at=tneg
meas tran spos find vs at=tpos
meas tran opos find vo at=tpos
meas tran sneg find vs at=tneg
meas tran oneg find vo at=tneg
* the stage-1 output's own motion 1 ns before the sampling instant
let tpos1 = tpos - 1n
let tneg1 = tneg - 1n
meas tran opos1 find vo at=tpos1
meas tran oneg1 find vo at=tneg1
let res_pos_v = opos
let res_neg_v = oneg
let err_pos_mv = 1000*(spos-opos)
let err_neg_mv = 1000*(sneg-oneg)
let slope_pos_mv_ns = 1000*(opos-opos1)
let slope_neg_mv_ns = 1000*(oneg-oneg1)
* Csa plates alone: the tgswitch without the mdac's own gate to Csb
let erra_pos_mv = 1000*(apos-opos)
let erra_neg_mv = 1000*(aneg-oneg)
let ocm = (v(r1p)+v(r1n))/2 - v(vcmo)
meas tran ocmpos find ocm at=tpos
let out_cm_mv = 1000*ocmpos
* the larger error of the two signs
let worst_mv = max(abs(err_pos_mv), abs(err_neg_mv))
* the bias and CMFB control nodes two cycles (100 ns) before the +vin sample, against it:
* small once the run has settled
let tpos2 = tpos - 100n
meas tran vbn1 find v(vbn) at=tpos2
meas tran vbn2 find v(vbn) at=tpos
meas tran cma1 find v(xs1.cmf) at=tpos2
meas tran cma2 find v(xs1.cmf) at=tpos
meas tran cmb1 find v(xs2.cmf) at=tpos2
meas tran cmb2 find v(xs2.cmf) at=tpos
let vbn_v = vbn2
let vbn_drift_mv = 1000*(vbn2-vbn1)
let cmfb1_drift_mv = 1000*(cma2-cma1)
let cmfb2_drift_mv = 1000*(cmb2-cmb1)
print res_pos_v res_neg_v err_pos_mv err_neg_mv worst_mv erra_pos_mv erra_neg_mv slope_pos_mv_ns slope_neg_mv_ns out_cm_mv
print vbn_v vbn_drift_mv cmfb1_drift_mv cmfb2_drift_mv
.endc
.end
