# Design notes: ota, cmfb, mdac, mdac1 and their benches

Each note: symptom, cause, fix.

**CMFB on the first-stage loads ran away.** Symptom: the output common mode went to a rail
in every trial netlist. Cause: with a pMOS input pair, raising the first-stage nMOS load gates
lowers the first-stage outputs, the nMOS drivers then pull less and the outputs rise: a passive
switched-capacitor CMFB closes a positive loop there. Fix: the CMFB drives two extra nMOS
(M5C/M6C, mirrors of the VBN reference) at the outputs; the first-stage CM is held by a
300 kohm rhigh pair from d1/d2 to the load gates.

**Low DC gain.** Symptom: 44-46 dB with short devices. Cause: the sg13_lv nMOS has poor output
resistance (gm/gds about 19 at l=0.5u; gds/Id about 0.44/V at l=1u). Fix: loads and drivers at
l=1u, input pair at l=0.5u; 51 dB at tt, about 49.5 dB at ss_hot (the 50 dB target is still
missed there).

**Output CM error followed the mirror ratios.** Symptom: 20-30 mV output CM error after the CMFB
had settled. Cause: a passive SC CMFB refreshed to VCMO - VBN holds the output CM at
VCMO + (V* - VBN), where V* is the control voltage the OTA needs; V* moved whenever M5/M6 did
not carry exactly M7 - M5C. Fix: M5/M6 ratioed to the first-stage loads at the same length and
finger width (2 um), M7 = M5 + M5C by ratio; V* - VBN is within 15 mV from k=1 to k=1/4.

**Residue offset and memory with the OTA output pinned to VCMO.** Symptom: residue 27-47 mV off,
different for each input. Cause: with Cf's output plate on the OTA output, the open-loop OTA
fought the VCMO switch in P1 and its state decayed with about 25 ns, so Cf took a
history-dependent charge. Fix: Cf's output plate is its own node (FP/FN), set to VCMO in P1 and
put into feedback by a transmission gate in P2.

**VCMO dragged down by the OTA.** Symptom: 21-23 mV output CM error at the end of amplify.
Cause: the OTA outputs, switched to VCMO in P1, sank the OTA's CM current into VCMO (20 mV
through the 2 kohm source), and the CMFB refreshed to that drooped level. Fix: in P1 the OTA
outputs are shorted to each other; the CMFB sense caps hold their CM, and VCMO only charges
capacitors.

**Mid-rail nMOS switches do not close at 1.14 V.** Symptom: mdac1_settle err_pct 11% at ss_hot
and 18% at ss_cold, cmfb error 113 mV at ss_hot. Cause: an nMOS passing 0.6 V (VCMO, the
p-n short of a 0, the outputs) has body effect and about 0.3-3 uS/um at 1.14 V, ss, -40 C
(20 uS/um at 85 C). Fix: Cf plates to VCMO and CMFB refresh through pMOS; the pMOS of the
Cf feedback gates and of the Csb transmission gates have their wells on their Cf/Csb side; a
0 puts both plates of a half at VREFN (nMOS at 0.4 V: 200 uS/um at ss, -40 C) instead of
shorting them.

**Phase margin lost in the feedback switch.** Symptom: PM 61 deg at ss_cold against 70 at tt.
Cause: the P2 gate between Cf and the output was about 7 kohm at 0.6 V, ss, -40 C (pMOS well
at VDD), a pole inside the loop. Fix: pMOS well on FP/FN (PM 77 deg at ss_cold); the margin
then paid for Cc 0.34 -> 0.26 pF and Rc ~2.6 kohm (loop UGF 64 -> 79 MHz at tt).

**Back stages unstable.** Symptom: PM 54 deg (k=1/2) and 46 deg (k=1/4). Cause: the next-stage
load (two 80 fF comparators plus the sampling caps) does not shrink with k. Fix: the second
stage scales with sqrt(k), Cc area with k^0.75.

**Loop bench phase reference.** Symptom: PM read 6 deg high. Cause: the phase was referred to
its value at 100 kHz, already past the dominant pole. Fix: the DC phase is snapped to the
nearest multiple of 180 deg.

**Loop benches stopped in transient.** Symptom: "timestep too small" at the initial time point
in ota_back_loop. Cause: the 1 GH chokes of the DC bias. Fix: 1 Gohm resistors (corner near
1 kHz, far below the loop's dominant pole).

**AC vectors missing.** Symptom: "vector not available" after .ac. Cause: a `.save` list for the
transient also restricts the AC vectors. Fix: the AC nodes and branches are in the `.save` list.
