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
