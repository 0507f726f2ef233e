bias_start: reference current start-up, supply ramp and held-off core
* run 1: VDD ramps 0 -> VDD in 1 us; run 2: VDD steady, core held at zero
* current by .ic and released at t = 0. Both print t90_us from t = 0.
* The reference current is read in a copy of the VBN diode, its drain
* held at v(vbn) so that it carries exactly the diode's current.

.param supply={vdd}
.param ramp=1 spd=1

VDD vdd 0 PWL(0 {supply*(1-ramp)} 1u {supply})
VSS vss 0 0
VSP speed 0 PWL(0 {spd*supply*(1-ramp)} 1u {spd*supply})

* references 0.8 / 0.4 V through 50 ohm, ramped with the supply
VRP vrp_s 0 PWL(0 {0.8*(1-ramp)} 1u 0.8)
RRP vrp_s vrefp 50
VRN vrn_s 0 PWL(0 {0.4*(1-ramp)} 1u 0.4)
RRN vrn_s vrefn 50
XDUT vdd vss speed vrefp vrefn vbp vbn vcmi vcmo bias
* diode copy, drain follows VBN through the meter
XMT md vbn 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
EMD mf 0 vbn 0 1
VM mf md 0
* switched-capacitor loads on the references, 2 pF at 20 MHz
XCLO vcmo 0 cparasitic c=0.2p
XCLI vcmi 0 cparasitic c=0.2p

.ic v(xdut.nb)={supply*(1-ramp)} v(xdut.na)=0 v(xdut.ns)=0 v(vbn)=0 v(vbp)={supply*(1-ramp)}

.control
save v(vdd) i(vm) v(vbn) v(vbp) v(vcmo) v(vcmi) v(vrefp) v(vrefn) i(vdd) v(xdut.na) v(xdut.nb) v(xdut.su)
tran 5n 6u
meas tran ifin find i(vm) at=5.9u
let i90 = 0.9*ifin
meas tran tx when i(vm)=$&i90 rise=1
let t90_us = tx*1e6
let iref_ua = ifin*1e6
print t90_us iref_ua
meas tran vcmo_v find v(vcmo) at=5.9u
meas tran vcmi_v find v(vcmi) at=5.9u
meas tran vbn_v find v(vbn) at=5.9u
meas tran vbp_v find v(vbp) at=5.9u
meas tran idd find i(vdd) at=5.9u
meas tran vddv find v(vdd) at=5.9u
let power_mw = -idd*vddv*1e3
print power_mw vcmo_v vcmi_v vbn_v vbp_v
* common-mode references 0.65 us after the ramp, when a calibration could start; VCMO against
* the references' midpoint
let vmid = (v(vrefp)+v(vrefn))/2
meas tran vcmo_e find v(vcmo) at=1.65u
meas tran vmid_e find vmid at=1.65u
meas tran vcmi_e find v(vcmi) at=1.65u
let vcmo_1u65_mv = 1000*(vcmo_e - vmid_e)
let vcmi_1u65_mv = 1000*(vcmi_e - vddv/4)
print vcmo_1u65_mv vcmi_1u65_mv
alterparam ramp = 0
reset
tran 5n 6u
meas tran ifin find i(vm) at=5.9u
let i90 = 0.9*ifin
meas tran tx when i(vm)=$&i90 rise=1
let t90_us = tx*1e6
print t90_us
alterparam spd = 0
reset
tran 5n 3u
meas tran islow find i(vm) at=2.9u
let iref_slow_ua = islow*1e6
print iref_slow_ua
.endc
.end
