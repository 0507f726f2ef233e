clkgen: non-overlap, early phases, amplifier resets and power at 20 MHz
* 50 ohm clock source with 0.2 ns edges; switch loads on every phase

.param supply={vdd}

VDD vdd 0 {supply}
VSS vss 0 0
VCK ck_s 0 PULSE(0 {supply} 5n 0.2n 0.2n 24.8n 50n)
RCK ck_s clk 50

XDUT vdd vss clk p1 p1e p2 p2e p1b p2b p1r p2r clkgen
XC1 p1 0 cparasitic c=0.6p
XC2 p2 0 cparasitic c=0.6p
XC3 p1b 0 cparasitic c=0.6p
XC4 p2b 0 cparasitic c=0.6p
XC5 p1e 0 cparasitic c=0.2p
XC6 p2e 0 cparasitic c=0.2p
* reset gates of three OTAs and their wire
XC7 p1r 0 cparasitic c=50f
XC8 p2r 0 cparasitic c=50f

.control
save v(vdd) v(clk) v(p1) v(p2) v(p1e) v(p2e) v(p1b) v(p2b) v(p1r) v(p2r) i(vdd)
tran 10p 155n
let half = 0.5*v(vdd)[0]
* second cycle: P1 high 55-80 ns, P2 high 80-105 ns
meas tran t1f when v(p1)=half fall=2
meas tran t2r when v(p2)=half rise=2
meas tran t2f when v(p2)=half fall=2

meas tran te1f when v(p1e)=half fall=2
meas tran te2f when v(p2e)=half fall=2
meas tran te1r when v(p1e)=half rise=2
meas tran t1r2 when v(p1)=half rise=2
meas tran te2r when v(p2e)=half rise=2
meas tran tb1r when v(p1b)=half rise=2
meas tran tb1f when v(p1b)=half fall=2
let gap12_ns = (t2r - t1f)*1e9
let gap21_ns = (t1r2 - t2f)*1e9
let early1_ns = (t1f - te1f)*1e9
let early2_ns = (t2f - te2f)*1e9
let skew_e1_rise_ns = (te1r - t1r2)*1e9
let skew_e2_rise_ns = (te2r - t2r)*1e9
let skew_b1_fall_ns = (tb1r - t1f)*1e9
let skew_b1_rise_ns = (tb1f - t1r2)*1e9
print gap12_ns gap21_ns early1_ns early2_ns
print skew_e1_rise_ns skew_e2_rise_ns skew_b1_fall_ns skew_b1_rise_ns
* resets: released ahead of the early phase of their stage, raised only after the other
* phase has fallen (half supply)
meas tran tr1f when v(p1r)=half fall=1 td=60n
meas tran tq1f when v(p1e)=half fall=1 td=60n
meas tran tr1r when v(p1r)=half rise=1 td=40n
meas tran tq2f when v(p2)=half fall=1 td=40n
meas tran tr2f when v(p2r)=half fall=1 td=90n
meas tran tq2e when v(p2e)=half fall=1 td=90n
meas tran tr2r when v(p2r)=half rise=1 td=65n
meas tran tq1 when v(p1)=half fall=1 td=65n
let reset1_lead_ns = (tq1f - tr1f)*1e9
let reset2_lead_ns = (tq2e - tr2f)*1e9
let reset1_after_ns = (tr1r - tq2f)*1e9
let reset2_after_ns = (tr2r - tq1)*1e9
print reset1_lead_ns reset2_lead_ns reset1_after_ns reset2_after_ns
meas tran iavg avg i(vdd) from=55n to=155n
let power_mw = -iavg*v(vdd)[0]*1e3
print power_mw
.endc
.end
