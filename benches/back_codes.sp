back_codes: stage 2 (k=1/2) and a stage 3-6 (k=1/4) converting the level sequence at 20 MS/s
* Each stage cell (real switches, mdac, comparators, multiplexer) on the bias cell and the clock
* generator, loaded by the next stage's sampling network and comparators, converts every level of
* each code once after each of the three decisions; stage_codes.py reads each code's gain where
* the next stage samples and the residue's dependence on the previous decision.
Vdd VDD 0 {vdd}
Vspeed SPEED 0 {vdd}
XBIAS VDD 0 SPEED VREFP VREFN VBP VBN VCMI VCMO bias

* references through 50 ohm, on-chip decoupling as in the converter
Vrp0 vrp0 0 0.8
Rrp vrp0 VREFP 50
Vrn0 vrn0 0 0.4
Rrn vrn0 VREFN 50
XCREF1 VREFP VREFN cap_cmim w=92u l=92u
XCREF2 VREFP VREFN cap_cmim w=92u l=92u

* clock: 50 ohm source, 0.2 ns edges; high (sampling) first
Vclk clks 0 PULSE({vdd} 0 24.9n 0.2n 0.2n 24.8n 50n)
Rclk clks CLK 50
XCLK VDD 0 CLK P1 P1E P2 P2E P1B P2B P1R P2R clkgen
* Input levels, set 10 ns into an amplify phase: eight conversions at the opening level
* (0.03 V), then every level of each code once after each of the three decisions (unequal
* levels, d = +1: 0.145, 0.24, 0.34 V; d = 0: -0.06, 0.01, 0.06 V; d = -1: -0.15, -0.25,
* -0.335 V).
.param t0=385n
.param dt=50n
Vsq sq 0 PWL(0 0.03 {t0} 0.03 {t0+0.2n} 0.01 {t0+dt} 0.01 {t0+dt+0.2n} -0.25
+ {t0+2*dt} -0.25 {t0+2*dt+0.2n} -0.06 {t0+3*dt} -0.06 {t0+3*dt+0.2n} 0.06
+ {t0+4*dt} 0.06 {t0+4*dt+0.2n} 0.24 {t0+5*dt} 0.24 {t0+5*dt+0.2n} -0.15
+ {t0+6*dt} -0.15 {t0+6*dt+0.2n} 0.34 {t0+8*dt} 0.34 {t0+8*dt+0.2n} 0.01
+ {t0+9*dt} 0.01 {t0+9*dt+0.2n} -0.335 {t0+10*dt} -0.335 {t0+10*dt+0.2n} 0.24
+ {t0+11*dt} 0.24 {t0+11*dt+0.2n} -0.25 {t0+12*dt} -0.25 {t0+12*dt+0.2n} -0.335
+ {t0+13*dt} -0.335 {t0+13*dt+0.2n} 0.06 {t0+14*dt} 0.06 {t0+14*dt+0.2n} -0.15
+ {t0+16*dt} -0.15 {t0+16*dt+0.2n} 0.01 {t0+17*dt} 0.01 {t0+17*dt+0.2n} 0.34
+ {t0+18*dt} 0.34 {t0+18*dt+0.2n} 0.06 {t0+19*dt} 0.06 {t0+19*dt+0.2n} -0.06
+ {t0+20*dt} -0.06 {t0+20*dt+0.2n} 0.145 {t0+22*dt} 0.145 {t0+22*dt+0.2n} -0.335
+ {t0+23*dt} -0.335 {t0+23*dt+0.2n} -0.25 {t0+24*dt} -0.25 {t0+24*dt+0.2n} 0.145
+ {t0+25*dt} 0.145 {t0+25*dt+0.2n} 0.24 {t0+26*dt} 0.24 {t0+26*dt+0.2n} -0.06)
Rsq sq 0 1k
Eip sp_s 0 vol='0.6+v(sq)/2'
Ein sn_s 0 vol='0.6-v(sq)/2'
Rip sp_s INP 50
Rin sn_s INN 50
Vfen FEN 0 0
XG2 VDD 0 INP INN G2P G2N VREFP VREFN VCMI VCMO VBP VBN P1 P1E P1B P2 P1R FEN FEN H2 L2 stage cu=0.2p k=0.5
XG3 VDD 0 INP INN G3P G3N VREFP VREFN VCMI VCMO VBP VBN P1 P1E P1B P2 P1R FEN FEN H3 L3 stage cu=0.1p k=0.25

* next stage: samples in P2 on 2 cn per side, its summing node to VCMI until P2E falls; in P1
* it applies d = +1 (Csa to the references, Csb shorted)
.subckt next VDD VREFP VREFN VCMI P1 P1B P2 P2B P2E INP INN cn=0.1p
.param csn={sqrt(cn/1.5e-3)}
XT2P VDD 0 P2 P2B INP AP tgswitch s={cn/0.2p}
XT2N VDD 0 P2 P2B INN AN tgswitch s={cn/0.2p}
XT2BP VDD 0 P2 P2B INP BP tgswitch s={cn/0.2p}
XT2BN VDD 0 P2 P2B INN BN tgswitch s={cn/0.2p}
XCAP SP AP cap_cmim w={csn} l={csn}
XCBP SP BP cap_cmim w={csn} l={csn}
XCAN SN AN cap_cmim w={csn} l={csn}
XCBN SN BN cap_cmim w={csn} l={csn}
XMSP SP P2E VCMI 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSN SN P2E VCMI 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
RSP SP VCMI 100Meg
RSN SN VCMI 100Meg
XDAP AP P1B VREFP VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDAN AN P1 VREFN 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDB BP P1 BN 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDBP BP P1B BN BP sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCMPH VDD 0 INP INN VREFP VREFN P2 P2B P2E P1 CH CHN CHR CHRN comparator ratio=0.25
XCMPL VDD 0 INN INP VREFP VREFN P2 P2B P2E P1 CL CLN CLR CLRN comparator ratio=0.25
XWIP INP 0 cparasitic c=10f
XWIN INN 0 cparasitic c=10f
.ends next
XN2 VDD VREFP VREFN VCMI P1 P1B P2 P2B P2E G2P G2N next cn=0.1p
XN3 VDD VREFP VREFN VCMI P1 P1B P2 P2B P2E G3P G3N next cn=0.1p

.include $ROOT/cells/stage.spice

* The operating point with undecided latches and switched-capacitor nodes does not converge,
* so the run starts from these levels and converts the opening level eight times first
.ic v(VBN)=0.4 v(VBP)={vdd-0.55} v(VCMI)={vdd/4} v(VCMO)=0.6 v(VREFP)=0.8 v(VREFN)=0.4
.ic v(xbias.na)=0.45 v(xbias.nb)={vdd-0.5} v(INP)=0.615 v(INN)=0.585 v(CLK)={vdd}
.ic v(H2)=0 v(xg2.hn)={vdd} v(L2)=0 v(xg2.ln)={vdd} v(H3)=0 v(xg3.hn)={vdd} v(L3)=0 v(xg3.ln)={vdd}
.ic v(xn2.ch)=0 v(xn2.chn)={vdd} v(xn2.cl)=0 v(xn2.cln)={vdd} v(xn3.ch)=0 v(xn3.chn)={vdd} v(xn3.cl)=0 v(xn3.cln)={vdd}
.ic v(xg2.cmf)=0.4 v(xg3.cmf)=0.4
.save v(INP) v(INN) v(P1E) v(P2E) v(G2P) v(G2N) v(G3P) v(G3N) v(H2) v(L2) v(H3) v(L3) v(VCMI)
.save v(xg2.xmdac.sp) v(xg2.xmdac.sn) v(xg3.xmdac.sp) v(xg3.xmdac.sn)

* reltol 1e-3 and a 0.2 ns step limit: k2 1.2083%, k4 1.1026% against 1.2064%, 1.1039% with both
* halved and 1.2153%, 1.1091% at reltol 1e-4; a 0.5 ns limit moved k4 by 0.02% (tt;
* doc/design-notes.md, "Sign-off run time")
.option reltol=1e-3
.control
tran 20p 1802n 0 0.2n uic
let p1e = v(P1E)
let hold = v(P2E)
let vcmi = v(VCMI)
let vin = v(INP) - v(INN)
let vout = v(G2P) - v(G2N)
let h = v(H2)
let l = v(L2)
let vsum = (v(xg2.xmdac.sp) + v(xg2.xmdac.sn))/2
set wr_singlescale
set wr_vecnames
wrdata seq2.txt vin vout h l vsum vcmi p1e hold
let vout = v(G3P) - v(G3N)
let h = v(H3)
let l = v(L3)
let vsum = (v(xg3.xmdac.sp) + v(xg3.xmdac.sn))/2
wrdata seq3.txt vin vout h l vsum vcmi p1e hold
.endc
.end
