comp_offset: comparator trip point and decision delay at 20 MS/s
* ratio 1/4 comparator, 50 ohm differential source around 0.6 V, VREFP/VREFN 0.8/0.4 V
* through 50 ohm with 50 pF on chip

.param supply={vdd}
.param ramp=1 vfix=0.105
.param vstart=0.04 slope=40e3 tend=3.05u
.param v0={ramp*vstart+(1-ramp)*vfix} v1={v0+ramp*slope*tend}

VDD vdd 0 {supply}
VSS vss 0 0
VRP vrp_s 0 0.8
VRN vrn_s 0 0.4
RRP vrp_s vrefp 50
RRN vrn_s vrefn 50
XCRF vrefp vrefn cparasitic c=50p

* differential input: a 2 mV-per-cycle ramp, or a fixed level for the delay run
VINP inp_s 0 PWL(0 {0.6+v0/2} {tend} {0.6+v1/2})
VINN inn_s 0 PWL(0 {0.6-v0/2} {tend} {0.6-v1/2})
RP inp_s inp 50
RN inn_s inn 50
XCLP inp 0 cparasitic c=20f
XCLN inn 0 cparasitic c=20f

* phases as the clock generator makes them (clkgen bench: 0.2 ns edges, P1E falls 0.3 ns
* before P1, P1B rises just before P1 falls, 0.6 ns gaps), LATCH = P2 as in the parent
* cells; independent sources, since the generator itself tripled the run time. The run
* starts inside P1, so that the floating plates have a DC path: P1E falls at 24.2 ns,
* P1 at 24.5 ns, LATCH is high from 25.1 to 49.7 ns
VP1 p1 0 PULSE({supply} 0 24.4n 0.2n 0.2n 25.6n 50n)
VP1B p1b 0 PULSE(0 {supply} 24.35n 0.2n 0.2n 25.6n 50n)
VP1E p1e 0 PULSE({supply} 0 24.1n 0.2n 0.2n 25.9n 50n)
VLA latch 0 PULSE(0 {supply} 25.0n 0.2n 0.2n 24.4n 50n)

XDUT vdd vss inp inn vrefp vrefn p1 p1b p1e latch outh outl rh rl comparator ratio=0.25
XCLH outh 0 cparasitic c=10f
XCLL outl 0 cparasitic c=10f

.ic v(outh)=0 v(outl)={supply}

.control
save v(vdd) v(outh) v(outl) v(latch) v(p1e)
* 1 ns step limit: offsets 5.968 and -10.032 mV (seeds 1 and 2, tt) and the latch delays the
* same as at 0.2 ns (doc/design-notes.md, "Simulation cost of the tail")
tran 0.2n 3.05u 0 1n
let half = 0.5*v(vdd)[0]
meas tran tp1e when v(p1e)=half fall=1
meas tran tflip when v(outh)=half rise=1
* the cycle whose decision flipped, its sampling instant and input; the trip lies
* half a step (1 mV) below that input
let ncyc = floor((tflip - tp1e)/50e-9)
let vsample = 0.04 + 40e3*(tp1e + ncyc*50e-9)
let trip = vsample - 40e3*25e-9
let offset_mv = (trip - 0.1)*1000
print offset_mv
let vover = trip + 0.005
set vover = "$&vover"
alterparam ramp = 0
alterparam vfix = $vover
reset
tran 20p 60n
let half = 0.5*v(vdd)[0]
meas tran tlatch when v(latch)=half rise=1
meas tran tout when v(outh)=half rise=1
meas tran toutl when v(outl)=half fall=1
let delay_ns = (tout - tlatch)*1e9
let delay_fall_ns = (toutl - tlatch)*1e9
print delay_ns delay_fall_ns
.endc
.end
