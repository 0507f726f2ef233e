stage1_codes: stage 1 converting the level sequence at 20 MS/s
* Stage 1 as the converter wires it (bootstrapped switches, the drawn mdac1, comparators and
* multiplexer) on the bias cell and the clock generator, loaded by stage 2's sampling network and
* comparators, converts every level of each code once after each of the three decisions (the
* sequence of back_codes); stage_codes.py reads each code's gain where stage 2 samples and the
* residue's dependence on the previous decision.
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
XS1 VDD 0 INP INN R1P R1N VREFP VREFN VCMI VCMO VBP VBN P1 P1E P1B P2 P1R FEN FEN H1 L1 stage1

* stage 1's load: stage 2 as it samples in P2 (one transmission gate a side into Cs = 2 x 0.2 pF,
* the summing-node switch to VCMI, its sub-DAC step in P1, two comparators), with its wire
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
XCMPH2 VDD 0 R1P R1N VREFP VREFN P2 P2B P2E P1 HB HBN HBRH HBRL comparator ratio=0.25
XCMPL2 VDD 0 R1N R1P VREFP VREFN P2 P2B P2E P1 LB LBN LBRH LBRL comparator ratio=0.25
RS2P S2P VCMI 100Meg
RS2N S2N VCMI 100Meg
XWR1P R1P 0 cparasitic c=20f
XWR1N R1N 0 cparasitic c=20f
XWB2P B2P 0 cparasitic c=8f
XWB2N B2N 0 cparasitic c=8f

.include $ROOT/cells/stage1.spice

* The operating point with undecided latches and switched-capacitor nodes does not converge,
* so the run starts from these levels and converts the opening level eight times first
.ic v(VBN)=0.4 v(VBP)={vdd-0.55} v(VCMI)={vdd/4} v(VCMO)=0.6 v(VREFP)=0.8 v(VREFN)=0.4
.ic v(xbias.na)=0.45 v(xbias.nb)={vdd-0.5} v(INP)=0.615 v(INN)=0.585 v(CLK)={vdd}
.ic v(H1)=0 v(xs1.hn)={vdd} v(L1)=0 v(xs1.ln)={vdd} v(HB)=0 v(HBN)={vdd} v(LB)=0 v(LBN)={vdd}
.ic v(xs1.cmf)=0.36
.save v(INP) v(INN) v(P1E) v(P2E) v(VCMI)
.save v(R1P) v(R1N) v(H1) v(L1) v(xs1.xmdac.sp) v(xs1.xmdac.sn)

* reltol 1e-3 and a 0.5 ns step limit: gain error 1.2625%, spread 0.0231% against 1.2643%,
* 0.0237% with both halved and 1.2670%, 0.0231% at reltol 1e-4 and 0.2 ns (tt;
* doc/design-notes.md, "Sign-off run time")
.option reltol=1e-3
.control
tran 20p 1802n 0 0.5n uic
let p1e = v(P1E)
let hold = v(P2E)
let vcmi = v(VCMI)
let vin = v(INP) - v(INN)
let vout = v(R1P) - v(R1N)
let h = v(H1)
let l = v(L1)
let vsum = (v(xs1.xmdac.sp) + v(xs1.xmdac.sn))/2
set wr_singlescale
set wr_vecnames
wrdata seq1.txt vin vout h l vsum vcmi p1e hold
.endc
.end
