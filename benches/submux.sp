submux: every input combination against the decision table, both comparator orders
* 32 LATCH cycles of 20 ns. The comparators' decisions (h upper, l lower), FEN and FVAL count
* in binary and change while LATCH is low; each comparator's ready pair rises 1 or 3 ns into
* the latch phase (the lower one last in cycles 0-15, the upper one in 16-31) and falls just
* after LATCH. Stage-1 loads of 300 fF on every output.

.param supply={vdd}
.param hv={vdd/2}

VDD vdd 0 {supply}
VSS vss 0 0
VLA latch_s 0 PULSE(0 {supply} 10n 0.2n 0.2n 9.6n 20n)
VH h_s 0 PULSE(0 {supply} 22n 0.2n 0.2n 19.6n 40n)
VL l_s 0 PULSE(0 {supply} 42n 0.2n 0.2n 39.6n 80n)
VFE fen_s 0 PULSE(0 {supply} 82n 0.2n 0.2n 79.6n 160n)
VFV fval_s 0 PULSE(0 {supply} 162n 0.2n 0.2n 159.6n 320n)
VOR order_s 0 PWL(0 0 320.5n 0 320.7n {supply})
RLA latch_s latch 50
RFE fen_s fen 1k
RFV fval_s fval 1k

* ready timing: early at 11 ns, late at 13 ns into each cycle, both gone by 20.3 ns
VRE early_s 0 PULSE(0 {supply} 11n 0.1n 0.1n 9.1n 20n)
VRL late_s 0 PULSE(0 {supply} 13n 0.1n 0.1n 7.1n 20n)
BRU ru_s 0 V = 'u(v(order_s)-hv) > 0.5 ? v(late_s) : v(early_s)'
BRL rl_s 0 V = 'u(v(order_s)-hv) > 0.5 ? v(early_s) : v(late_s)'
BUH uh_s 0 V = 'u(v(h_s)-hv)*v(ru_s)'
BUL ul_s 0 V = '(1-u(v(h_s)-hv))*v(ru_s)'
BLH lh_s 0 V = 'u(v(l_s)-hv)*v(rl_s)'
BLL ll_s 0 V = '(1-u(v(l_s)-hv))*v(rl_s)'
RUH uh_s uh 1k
RUL ul_s ul 1k
RLH lh_s lh 1k
RLL ll_s ll 1k

XDUT vdd vss uh ul lh ll fen fval latch sap san sa0 sbp sbn sb0 submux
XC1 sap 0 cparasitic c=300f
XC2 san 0 cparasitic c=300f
XC3 sa0 0 cparasitic c=300f
XC4 sbp 0 cparasitic c=300f
XC5 sbn 0 cparasitic c=300f
XC6 sb0 0 cparasitic c=300f

.control
save v(vdd) v(latch) v(uh) v(ul) v(lh) v(ll) v(sap) v(san) v(sa0) v(sbp) v(sbn) v(sb0) i(vdd)
tran 20p 640n
let vth = 0.5*v(vdd)[0]
let vsum = v(sap)+v(sa0)+v(sbn)+v(sb0)+v(san)+v(sbp)
let errors = 0
let k = 0
while k < 32
  let h = k - 2*floor(k/2)
  let l = floor(k/2) - 2*floor(k/4)
  let fen = floor(k/4) - 2*floor(k/8)
  let fval = floor(k/8) - 2*floor(k/16)
  if fen > 0.5
    let d = fval
  else
    let d = h - (1 - h)*l
  end
  let thi = k*20e-9 + 19.5e-9
  let tlo = k*20e-9 + 9.5e-9
  let twait = k*20e-9 + 12.5e-9
  meas tran sap_hi find v(sap) at=$&thi
  meas tran sa0_hi find v(sa0) at=$&thi
  meas tran sbn_hi find v(sbn) at=$&thi
  meas tran sb0_hi find v(sb0) at=$&thi
  meas tran san_hi find v(san) at=$&thi
  meas tran sbp_hi find v(sbp) at=$&thi
  meas tran sum_lo find vsum at=$&tlo
  meas tran sum_wait find vsum at=$&twait
  if (sap_hi > vth) ne (d > -0.5)
    let errors = errors + 1
  end
  if (sa0_hi > vth) ne (d < -0.5)
    let errors = errors + 1
  end
  if (sbn_hi > vth) ne (d < 0.5)
    let errors = errors + 1
  end
  if (sb0_hi > vth) ne (d > 0.5)
    let errors = errors + 1
  end
  if san_hi + sbp_hi > 0.1
    let errors = errors + 1
  end
  if sum_lo > 0.1
    let errors = errors + 1
  end
  if sum_wait > 0.1
    let errors = errors + 1
  end
  let k = k + 1
end
print errors
* last ready input (the lower pair, 13 ns) to SAP and to SB0 (300 fF), cycle k = 1 (h high,
* d = +1); and to SA0 in cycle k = 2 (l high, d = -1)
meas tran tla when v(ll)=0.6 rise=2
meas tran tsap when v(sap)=0.6 rise=2
meas tran tsb0 when v(sb0)=0.6 rise=1
meas tran tlb when v(lh)=0.6 rise=1
meas tran tsa0 when v(sa0)=0.6 rise=1
let delay_sap_ns = (tsap - tla)*1e9
let delay_sb0_ns = (tsb0 - tla)*1e9
let delay_sa0_ns = (tsa0 - tlb)*1e9
print delay_sap_ns delay_sb0_ns delay_sa0_ns
* LATCH falling to the outputs released, cycle k = 1
meas tran tlf when v(latch)=0.6 fall=2
meas tran tsapf when v(sap)=0.6 fall=2
let release_ns = (tsapf - tlf)*1e9
print release_ns
meas tran iavg avg i(vdd) from=0 to=320n
let power_mw = -iavg*v(vdd)[0]*1e3
print power_mw
.endc
.end
