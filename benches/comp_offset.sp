comp_offset: comparator trip point and decision delay at 20 MS/s
* ratio 1/4 comparator, 50 ohm differential source around 0.6 V,
* VREFP/VREFN 0.8/0.4 V, bench phases with 0.1 ns edges

.param supply={vdd}
.param ramp=1 vfix=0.105
.param vstart=0.04 slope=40e3

VDD vdd 0 {supply}
VSS vss 0 0
VRP vrp_s 0 0.8
VRN vrn_s 0 0.4
RRP vrp_s vrefp 50
RRN vrn_s vrefn 50
CRF vrefp vrefn 50p

* differential input: a 2 mV-per-cycle ramp, or a fixed level for the delay run
BD vd 0 V = {ramp}*({vstart}+{slope}*time) + (1-{ramp})*{vfix}
BP inp_s 0 V = 0.6 + v(vd)/2
BN inn_s 0 V = 0.6 - v(vd)/2
RP inp_s inp 50
RN inn_s inn 50
XCLP inp 0 cparasitic c=20f
XCLN inn 0 cparasitic c=20f

* phases, starting in P1 so that the floating plates have a DC path:
* P1 falls at 24.5 ns, P1E 0.3 ns earlier, LATCH high 25.1-49.7 ns
VP1 p1 0 PULSE({supply} 0 24.5n 0.1n 0.1n 25.8n 50n)
VP1E p1e 0 PULSE({supply} 0 24.2n 0.1n 0.1n 26.1n 50n)
VLA latch 0 PULSE(0 {supply} 25.1n 0.1n 0.1n 24.5n 50n)

XDUT vdd vss inp inn vrefp vrefn p1 p1e latch outh outl comparator ratio=0.25
XCLH outh 0 cparasitic c=10f
XCLL outl 0 cparasitic c=10f

.ic v(outh)=0 v(outl)={supply}

.control
save v(outh) v(outl) v(latch) v(vd)
tran 50p 3.05u
meas tran tflip when v(outh)=0.6 rise=1
let ncyc = floor((tflip - 25e-9)/50e-9)
let vsample = 0.04 + 40e3*(24.25e-9 + ncyc*50e-9)
let trip = vsample - 40e3*25e-9
let offset_mv = (trip - 0.1)*1000
print offset_mv
let vover = trip + 0.005
set vover = "$&vover"
alterparam ramp = 0
alterparam vfix = $vover
reset
tran 20p 60n
meas tran tlatch when v(latch)=0.6 rise=1
meas tran tout when v(outh)=0.6 rise=1
meas tran toutl when v(outl)=0.6 fall=1
let delay_ns = (tout - tlatch)*1e9
let delay_fall_ns = (toutl - tlatch)*1e9
print delay_ns delay_fall_ns
.endc
.end
