# Design notes: comparator, sub-DAC multiplexer, clocks, switches, bias

Each entry is a failure met while the block was brought up at tt (symptom, cause, fix).

## Comparator

**Decision followed the stored state.** With the hold latch's pull-ups supplied from the
strongarm outputs, an input 100 mV above the trip point still gave OUTL. The held-high side
connected its latch output to the OUTH/OUTL node and its 10 fF load, so that output fell more
slowly and won every decision. The hold latch is now driven through gates only: two PMOS set
devices switched by the latch outputs and a weak cross-coupled pair.

**A leakage-held output sat at 0.55 V.** A four-device hold (set PMOS plus cross-coupled NMOS)
leaves the high side held only by the set device's off current. In the kit's PSP model the
off-state NMOS (gate at 0 V, drain at VDD) leaks more than a PMOS four times wider, so the node
settled mid-rail. The hold is a full static pair.

**Trip point 26 mV low.** The reference plate BR was driven by a 2 um PMOS and the bench
decoupled VREFP with 2 pF. When the latch fired it kicked the top plates, BR dipped by 60 mV and
the difference of the two reference capacitors turned that into 12 mV at the latch input. BR's
switch is now 8 um wide and the bench carries the 50 pF on-chip reference decoupling.

**Hysteresis of about 7 mV between a ramp and a fixed input.** The strongarm's internal nodes
DP/DN are not reset by the output reset devices and kept 35 mV of the previous decision. A PMOS
equaliser between DP and DN (on while LATCH is low) removed it.

**Operating point failed (gmin and source stepping).** The bench started with P1 low, so the
capacitor plates had no DC path. The bench phases now start inside P1.

**Latch inputs near 0.44 V made an NMOS latch useless.** sg13_lv_nmos has a threshold near
0.45 V at this size, so top plates reset to VREFN with a plain bottom-plate short leave the
input pair almost off. The two reference capacitors now share one bottom plate that steps from
VREFN to VREFP, which lifts the latch common mode to about 0.55 V; a static trim capacitor on
the other side keeps both top plates at equal total capacitance, so the trip stays
ratio*(VREFP-VREFN) independent of parasitics.

**Offset sigma 16.4 mV over 30 seeds.** The first latch used 1 um x 0.13 um cross-coupled
devices and a 4 um x 0.26 um input pair. Behind a top-plate network that passes about half of
the input, their mismatch alone exceeded the 15 mV limit. The input pair is now 6 um x 0.3 um
and the cross pairs 0.26 um long.

**Every trip point 14% low.** With the sizes right, the ratio 1/4 comparator tripped at about
86 mV and the ratio 1/2 one at 172 mV. The shift is proportional to the threshold, so it enters
through the reference path: the latch's kick dips BR before its switch restores it, and the
difference of the two reference capacitors turns the dip into a differential error. The
reference capacitors now carry 1.14 times the nominal ratio; the trips read 96 mV and 198 mV
at tt (seed 1).

**A reference swap at the instance would break the negative comparator.** The top plates are
reset to the VREFN pin through NMOS switches, which barely conduct at 0.8 V. The -Vref/4 and
-Vref/2 comparators are therefore made by swapping INP and INN at the instance; their OUTH
then means "below the negative threshold".

## Sub-DAC multiplexer

**Bench counted no errors whatever the circuit did.** `meas ... find` does not take an
expression, so the all-low check read a missing vector; the sum is now formed with `let`
first. The checker was then proven by planting a wrong expected table, which gave 4 errors.

## Clock generator

**Early phase led by only 0.25 ns.** The early phase falls two gates after the enable and the
late phase four gates plus one buf_1 later, which leaves little margin at ff. A cap_cmim on the
delayed copy sets the early fall without adding transistors (46 fF: 0.32 ns at tt, 0.22 ns at
ff_cold).

**Gap 0.91 ns at ss_hot.** With buf_8 phase drivers the gap was 0.61 ns at tt and 0.91 ns at
ss_hot, outside 0.3-0.8 ns. Most of it was the slow edge of the 0.6 pF phase line that the
opposite NOR waits for. buf_16 drivers (and inv_16 for the complements) bring it to 0.48 ns at
tt, 0.69 ns at ss_hot and 0.33 ns at ff_cold; power rises from 0.091 to 0.101 mW.

## Bias

**4:1 speed ratio read as 3.3:1 in a tail copy.** A copy of the VBN diode with its drain at
0.8 V carries about 35% more than the diode itself (output conductance at L = 0.5 um), so the
bench read the wrong current. The bench copy now has its drain held at v(vbn) by a bench-only
source. The remaining 3.85:1 came from the unit copy's larger Vds at low current; the switched
copy is 5% over 3x.

## Bootstrapped switch

**wrdata wrote 33,501 rows for 64 samples.** A vector built in the transient plot inherits its
time scale. The samples are copied into a plot of their own before `wrdata`.

## Open

**Comparator at 23 transistors against a ceiling of 20.** The capacitor front end needs seven
switches (two inputs, the bottom-plate short, two for the reference step, two top-plate resets),
the strongarm ten with the DP/DN equaliser, and a static hold six. A four-device hold failed
(leakage, see above) and pull-ups supplied from the latch outputs biased the decision.

**Sub-DAC multiplexer at 37 transistors against a ceiling of 24.** Four LATCH-gated drivers
for 300 fF (a shared header, one pull-up and two pull-downs each, 13 in all), the LATCH and FEN
inverters, the AOI for the +1 decision and its complement, the NAND3 for -1 and its
complement, and two ties. Passing H through a transmission-gate mux would save four, but then
the comparator's weak hold devices would carry the multiplexer's internal load.
