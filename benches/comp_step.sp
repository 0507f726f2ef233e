comp_step: comparator trip points after a full-scale step, every threshold
* Cycle A samples one end of full scale (vend = -0.4 V or +0.4 V differential); the input
* steps in the middle of A's latch phase to the level under test, which cycle B samples and
* decides. A bisection on that level finds each trip point to 0.4 mV.
* Stage 1: +-Vref/4 at 0.6 V common mode from 50 ohm. Stages 2-6 and the flash: +-Vref/4,
* +-Vref/2 and 0 at 0.6 V (VCMO, the references' midpoint) from 50 ohm. Negative thresholds swap the inputs at the
* instance, as the parents do. Real clock generator with 0.6 pF on each phase line,
* references 0.8/0.4 V through 50 ohm with 50 pF on chip.

.param supply={vdd}
.param vend=-0.4
.param l1=0.1 l2=-0.1 l3=0.1 l4=-0.1 l5=0.2 l6=0 l7=-0.2

VDD vdd 0 {supply}
VSS vss 0 0
VRP vrp_s 0 0.8
VRN vrn_s 0 0.4
RRP vrp_s vrefp 50
RRN vrn_s vrefn 50
XCRF vrefp vrefn cparasitic c=50p

* clock high at t = 0, so that the plates start in P1 with a DC path; CLK falls at 25 ns
* (A's latch phase), rises at 50 ns (B samples) and falls at 75 ns (B decides)
VCK ck_s 0 PULSE({supply} 0 24.9n 0.2n 0.2n 24.8n 50n)
RCK ck_s clk 50
XCLK vdd vss clk p1 p1e p2 p2e p1b p2b p1r p2r clkgen
XLP1 p1 0 cparasitic c=0.6p
XLP2 p2 0 cparasitic c=0.6p
XLP1B p1b 0 cparasitic c=0.6p
XLP2B p2b 0 cparasitic c=0.6p
XLP1E p1e 0 cparasitic c=0.2p
XLP2E p2e 0 cparasitic c=0.2p
* the generator's operating point in P1; without it gmin and source stepping fail
.nodeset v(xclk.clkb)=0 v(xclk.n1)={supply} v(xclk.d1)={supply} v(xclk.x1)=0 v(xclk.xb1)={supply}
.nodeset v(xclk.e1b)=0 v(xclk.n2)=0 v(xclk.d2)=0 v(xclk.x2)={supply} v(xclk.xb2)=0 v(xclk.e2b)={supply}
.nodeset v(p1)={supply} v(p1e)={supply} v(p1b)=0 v(p2)=0 v(p2e)=0 v(p2b)={supply}

* differential sources: vend until 37.4 ns, then the level under test; 50 ohm a side
.param cm1=0.6 cmb=0.6 ts=37.4n te=37.6n
V1P s1p 0 PWL(0 {cm1+vend/2} {ts} {cm1+vend/2} {te} {cm1+l1/2})
V1N s1n 0 PWL(0 {cm1-vend/2} {ts} {cm1-vend/2} {te} {cm1-l1/2})
V2P s2p 0 PWL(0 {cm1+vend/2} {ts} {cm1+vend/2} {te} {cm1+l2/2})
V2N s2n 0 PWL(0 {cm1-vend/2} {ts} {cm1-vend/2} {te} {cm1-l2/2})
V3P s3p 0 PWL(0 {cmb+vend/2} {ts} {cmb+vend/2} {te} {cmb+l3/2})
V3N s3n 0 PWL(0 {cmb-vend/2} {ts} {cmb-vend/2} {te} {cmb-l3/2})
V4P s4p 0 PWL(0 {cmb+vend/2} {ts} {cmb+vend/2} {te} {cmb+l4/2})
V4N s4n 0 PWL(0 {cmb-vend/2} {ts} {cmb-vend/2} {te} {cmb-l4/2})
V5P s5p 0 PWL(0 {cmb+vend/2} {ts} {cmb+vend/2} {te} {cmb+l5/2})
V5N s5n 0 PWL(0 {cmb-vend/2} {ts} {cmb-vend/2} {te} {cmb-l5/2})
V6P s6p 0 PWL(0 {cmb+vend/2} {ts} {cmb+vend/2} {te} {cmb+l6/2})
V6N s6n 0 PWL(0 {cmb-vend/2} {ts} {cmb-vend/2} {te} {cmb-l6/2})
V7P s7p 0 PWL(0 {cmb+vend/2} {ts} {cmb+vend/2} {te} {cmb+l7/2})
V7N s7n 0 PWL(0 {cmb-vend/2} {ts} {cmb-vend/2} {te} {cmb-l7/2})
R1P s1p i1p 50
R1N s1n i1n 50
R2P s2p i2p 50
R2N s2n i2n 50
R3P s3p i3p 50
R3N s3n i3n 50
R4P s4p i4p 50
R4N s4n i4n 50
R5P s5p i5p 50
R5N s5n i5n 50
R6P s6p i6p 50
R6N s6n i6n 50
R7P s7p i7p 50
R7N s7n i7n 50

* stage 1 pair, stage 2-6 pair, flash
XC1 vdd vss i1p i1n vrefp vrefn p1 p1b p1e p2 o1 o1n o1rh o1rl comparator ratio=0.25
XC2 vdd vss i2n i2p vrefp vrefn p1 p1b p1e p2 o2 o2n o2rh o2rl comparator ratio=0.25
XC3 vdd vss i3p i3n vrefp vrefn p1 p1b p1e p2 o3 o3n o3rh o3rl comparator ratio=0.25
XC4 vdd vss i4n i4p vrefp vrefn p1 p1b p1e p2 o4 o4n o4rh o4rl comparator ratio=0.25
XC5 vdd vss i5p i5n vrefp vrefn p1 p1b p1e p2 o5 o5n o5rh o5rl comparator ratio=0.5
XC6 vdd vss i6p i6n vrefp vrefn p1 p1b p1e p2 o6 o6n o6rh o6rl comparator ratio=0
XC7 vdd vss i7n i7p vrefp vrefn p1 p1b p1e p2 o7 o7n o7rh o7rl comparator ratio=0.5
* 5 fF of wire and the multiplexer or logic input on each held output
XW1 o1 0 cparasitic c=10f
XW2 o2 0 cparasitic c=10f
XW3 o3 0 cparasitic c=10f
XW4 o4 0 cparasitic c=10f
XW5 o5 0 cparasitic c=10f
XW6 o6 0 cparasitic c=10f
XW7 o7 0 cparasitic c=10f

.ic v(o1)=0 v(o1n)={supply} v(o2)=0 v(o2n)={supply} v(o3)=0 v(o3n)={supply}
.ic v(o4)=0 v(o4n)={supply} v(o5)=0 v(o5n)={supply} v(o6)=0 v(o6n)={supply}
.ic v(o7)=0 v(o7n)={supply}

.control
save v(vdd) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6) v(o7)
* bookkeeping lives in the const plot, which every transient plot can see
setplot const
* thresholds in V and the sense of OUTH: 1 when high means above, -1 below (inputs swapped)
let thr = 0*vector(7)
let thr[0] = 0.1
let thr[1] = -0.1
let thr[2] = 0.1
let thr[3] = -0.1
let thr[4] = 0.2
let thr[5] = 0
let thr[6] = -0.2
let sns = 1 + 0*vector(7)
let sns[1] = -1
let sns[3] = -1
let sns[6] = -1
let ends = 0*vector(2)
let ends[0] = -0.4
let ends[1] = 0.4
let err = 0*vector(14)
let d = 0*vector(7)
let e = 0
while e < 2
  let ve = ends[e]
  set sve = "$&ve"
  alterparam vend = $sve
  let lo = thr - 0.1
  let hi = thr + 0.1
  let it = 0
  while it < 9
    let mid = (lo + hi)/2
    let m0 = mid[0]
    let m1 = mid[1]
    let m2 = mid[2]
    let m3 = mid[3]
    let m4 = mid[4]
    let m5 = mid[5]
    let m6 = mid[6]
    set sm0 = "$&m0"
    set sm1 = "$&m1"
    set sm2 = "$&m2"
    set sm3 = "$&m3"
    set sm4 = "$&m4"
    set sm5 = "$&m5"
    set sm6 = "$&m6"
    alterparam l1 = $sm0
    alterparam l2 = $sm1
    alterparam l3 = $sm2
    alterparam l4 = $sm3
    alterparam l5 = $sm4
    alterparam l6 = $sm5
    alterparam l7 = $sm6
    reset
    * 1 ns step limit: every trip the same as at 0.5 ns and 0.2 ns (tt; doc/design-notes.md,
    * "Simulation cost of the tail")
    tran 0.2n 100n 0 1n
    let half = 0.5*v(vdd)[0]
    meas tran q1 find v(o1) at=99n
    meas tran q2 find v(o2) at=99n
    meas tran q3 find v(o3) at=99n
    meas tran q4 find v(o4) at=99n
    meas tran q5 find v(o5) at=99n
    meas tran q6 find v(o6) at=99n
    meas tran q7 find v(o7) at=99n
    let d[0] = q1 gt half
    let d[1] = q2 gt half
    let d[2] = q3 gt half
    let d[3] = q4 gt half
    let d[4] = q5 gt half
    let d[5] = q6 gt half
    let d[6] = q7 gt half
    set tp = $curplot
    setplot const
    destroy $tp
    * above the trip when OUTH agrees with the sense
    let above = (d*sns - (1-d)*sns) gt 0
    let hi = above*mid + (1-above)*hi
    let lo = above*lo + (1-above)*mid
    let it = it + 1
  end
  let trip = (lo + hi)/2
  let k = 0
  while k < 7
    let err[7*e+k] = 1000*(trip[k] - thr[k])
    let k = k + 1
  end
  let e = e + 1
end
* figures: trip error in mV after a step from the negative (n) or the positive (p) end
let s1_hi_n_mv = err[0]
let s1_lo_n_mv = err[1]
let sb_hi_n_mv = err[2]
let sb_lo_n_mv = err[3]
let fl_hi_n_mv = err[4]
let fl_mid_n_mv = err[5]
let fl_lo_n_mv = err[6]
let s1_hi_p_mv = err[7]
let s1_lo_p_mv = err[8]
let sb_hi_p_mv = err[9]
let sb_lo_p_mv = err[10]
let fl_hi_p_mv = err[11]
let fl_mid_p_mv = err[12]
let fl_lo_p_mv = err[13]
print s1_hi_n_mv s1_lo_n_mv sb_hi_n_mv sb_lo_n_mv fl_hi_n_mv fl_mid_n_mv fl_lo_n_mv
print s1_hi_p_mv s1_lo_p_mv sb_hi_p_mv sb_lo_p_mv fl_hi_p_mv fl_mid_p_mv fl_lo_p_mv
let worst_mv = vecmax(abs(err))
print worst_mv
.endc
.end
