submux: every input combination against the decision table
* 16 LATCH cycles of 20 ns; H, L, FEN, FVAL count in binary and change
* while LATCH is low; stage-1 loads of 300 fF on every output

.param supply={vdd}

VDD vdd 0 {supply}
VSS vss 0 0
VLA latch_s 0 PULSE(0 {supply} 10n 0.2n 0.2n 9.6n 20n)
VH h_s 0 PULSE(0 {supply} 22n 0.2n 0.2n 19.6n 40n)
VL l_s 0 PULSE(0 {supply} 42n 0.2n 0.2n 39.6n 80n)
VFE fen_s 0 PULSE(0 {supply} 82n 0.2n 0.2n 79.6n 160n)
VFV fval_s 0 PULSE(0 {supply} 162n 0.2n 0.2n 159.6n 320n)
RLA latch_s latch 50
RH h_s h 1k
RL l_s l 1k
RFE fen_s fen 1k
RFV fval_s fval 1k

XDUT vdd vss h l fen fval latch sap san sa0 sbp sbn sb0 submux
XC1 sap 0 cparasitic c=300f
XC2 san 0 cparasitic c=300f
XC3 sa0 0 cparasitic c=300f
XC4 sbp 0 cparasitic c=300f
XC5 sbn 0 cparasitic c=300f
XC6 sb0 0 cparasitic c=300f

.control
save v(vdd) v(latch) v(sap) v(san) v(sa0) v(sbp) v(sbn) v(sb0) i(vdd)
tran 20p 320n
let vth = 0.5*v(vdd)[0]
let vsum = v(sap)+v(sa0)+v(sbn)+v(sb0)+v(san)+v(sbp)
let errors = 0
let k = 0
while k < 16
  let h = k - 2*floor(k/2)
  let l = floor(k/2) - 2*floor(k/4)
  let fen = floor(k/4) - 2*floor(k/8)
  let fval = floor(k/8) - 2*floor(k/16)
  if fen > 0.5
    let p = fval
    let n = 0
  else
    let p = h
    let n = (1 - h)*l
  end
  let thi = k*20e-9 + 19.5e-9
  let tlo = k*20e-9 + 9.5e-9
  meas tran sap_hi find v(sap) at=$&thi
  meas tran sa0_hi find v(sa0) at=$&thi
  meas tran sbn_hi find v(sbn) at=$&thi
  meas tran sb0_hi find v(sb0) at=$&thi
  meas tran san_hi find v(san) at=$&thi
  meas tran sbp_hi find v(sbp) at=$&thi
  meas tran sum_lo find vsum at=$&tlo
  if (sap_hi > vth) ne (p > 0.5)
    let errors = errors + 1
  end
  if (sa0_hi > vth) ne (p < 0.5)
    let errors = errors + 1
  end
  if (sbn_hi > vth) ne (n > 0.5)
    let errors = errors + 1
  end
  if (sb0_hi > vth) ne (n < 0.5)
    let errors = errors + 1
  end
  if san_hi + sbp_hi > 0.1
    let errors = errors + 1
  end
  if sum_lo > 0.1
    let errors = errors + 1
  end
  let k = k + 1
end
print errors
* LATCH to SAP and to SB0 (300 fF), cycle k = 1 (H high)
meas tran tla when v(latch)=0.6 rise=2
meas tran tsap when v(sap)=0.6 rise=1
meas tran tsb0 when v(sb0)=0.6 rise=2
let delay_sap_ns = (tsap - tla)*1e9
let delay_sb0_ns = (tsb0 - tla)*1e9
print delay_sap_ns delay_sb0_ns
meas tran iavg avg i(vdd) from=0 to=320n
let power_mw = -iavg*v(vdd)[0]*1e3
print power_mw
.endc
.end
