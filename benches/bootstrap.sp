bootstrap: bootstrapped switch sampling a 9.69 MHz sine at 20 MS/s
* one side of the stage-1 input: 0.6 V +- 0.19 V (-0.5 dBFS) through 50 ohm,
* 31 cycles in 64 samples; load Cs 0.8 pF plus two comparator inputs.
* The sample is v(out) at the P1E instant of each cycle.

.param supply={vdd}
.param fin={31/64*20e6}

VDD vdd 0 {supply}
VSS vss 0 0
VIN in_s 0 SIN(0.6 0.189 {fin})
RIN in_s in 50

* P1 high 0.5-24.5 ns; P1B its complement
VP1 p1 0 PULSE(0 {supply} 0.4n 0.1n 0.1n 24n 50n)
VP1B p1b 0 PULSE({supply} 0 0.4n 0.1n 0.1n 24n 50n)

XDUT vdd vss p1 p1b in out bootstrap
XCS out 0 cap_cmim w=23u l=23u
XCC out 0 cparasitic c=0.16p

.control
save v(out) v(in) v(xdut.g)
tran 0.1n 3.35u
let vgsw = v(xdut.g) - v(in)
meas tran vgs_on_min min vgsw from=110n to=120n
print vgs_on_min
* two cycles of settling, then 64 samples on a uniform 0.1 ns grid
linearize v(out)
let picked = vector(64)
let k = 0
while k < 64
  let picked[k] = v(out)[floor((124.2e-9 + k*50e-9)/0.1e-9 + 0.5)]
  let k = k + 1
end
* a plot of its own, so that wrdata writes 64 rows
setplot new
let samples = tran2.picked
wrdata samples.txt samples
.endc
.end
