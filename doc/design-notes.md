# Design notes

Each failure met while building a block, with its symptom, cause and fix, grouped by block family.

## Amplifier, CMFB and MDACs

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


## Comparator, multiplexer, switches, clocks and bias

### Comparator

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

### Sub-DAC multiplexer

**Bench counted no errors whatever the circuit did.** `meas ... find` does not take an
expression, so the all-low check read a missing vector; the sum is now formed with `let`
first. The checker was then proven by planting a wrong expected table, which gave 4 errors.

### Clock generator

**Early phase led by only 0.25 ns.** The early phase falls two gates after the enable and the
late phase four gates plus one buf_1 later, which leaves little margin at ff. A cap_cmim on the
delayed copy sets the early fall without adding transistors (46 fF: 0.32 ns at tt, 0.22 ns at
ff_cold).

**Gap 0.91 ns at ss_hot.** With buf_8 phase drivers the gap was 0.61 ns at tt and 0.91 ns at
ss_hot, outside 0.3-0.8 ns. Most of it was the slow edge of the 0.6 pF phase line that the
opposite NOR waits for. buf_16 drivers (and inv_16 for the complements) bring it to 0.48 ns at
tt, 0.69 ns at ss_hot and 0.33 ns at ff_cold; power rises from 0.091 to 0.101 mW.

### Bias

**4:1 speed ratio read as 3.3:1 in a tail copy.** A copy of the VBN diode with its drain at
0.8 V carries about 35% more than the diode itself (output conductance at L = 0.5 um), so the
bench read the wrong current. The bench copy now has its drain held at v(vbn) by a bench-only
source. The remaining 3.85:1 came from the unit copy's larger Vds at low current; the switched
copy is 5% over 3x.

### Bootstrapped switch

**wrdata wrote 33,501 rows for 64 samples.** A vector built in the transient plot inherits its
time scale. The samples are copied into a plot of their own before `wrdata`.

### Open

**Comparator at 23 transistors against a ceiling of 20.** The capacitor front end needs seven
switches (two inputs, the bottom-plate short, two for the reference step, two top-plate resets),
the strongarm ten with the DP/DN equaliser, and a static hold six. A four-device hold failed
(leakage, see above) and pull-ups supplied from the latch outputs biased the decision.

**Sub-DAC multiplexer at 37 transistors against a ceiling of 24.** Four LATCH-gated drivers
for 300 fF (a shared header, one pull-up and two pull-downs each, 13 in all), the LATCH and FEN
inverters, the AOI for the +1 decision and its complement, the NAND3 for -1 and its
complement, and two ties. Passing H through a transmission-gate mux would save four, but then
the comparator's weak hold devices would carry the multiplexer's internal load.


## Logic, co-simulation boundary and replay

| symptom | cause | fix |
|---|---|---|
| Logic bench reported unknown force outputs at the first clock edge | the bench declared RST_N low at time zero, which is no edge, so the negedge-clocked stage-2 force register stayed unknown until the first falling clock | benches start RST_N high and pull it low after 1 ns; the reset test also checks the outputs right after the asynchronous reset, before any clock edge |
| Icarus stopped with an elaboration assertion in the sample descriptor function | a loop indexing a `[3:1]` struct field with the loop variable inside a function | the force enable and value vectors are written as whole-vector expressions of the calibrated stage |
| Logic bench could not open its stimulus file | the `+stim` path was read into a 32-character register | paths are read into a `string` |
| A record whose CAL fell just after the last capture conversion replayed with the engine fed by held inputs | the last conversion's flash decision reaches the pins four cycles after its sample and is aligned two cycles later; a record cut before that leaves the capture incomplete | the replay checks that the capture segment ends with the logic past its capture (state CHECK or ENGINE) and fails otherwise; CAL must stay high until cycle c0 + 188 (`CAL_HOLD` in the schedule module), shown by a replay test on both sides of the limit |
| A d_cosim run whose compiled logic was missing went on to the end with the logic outputs frozen | ngspice prints "Unable to open input file" for the `.vvp` and does not stop | the replay fails when the record is missing, empty or garbled, so a bench that replays cannot pass without the logic having run; `rtl/rtl.mk` builds the `.vvp` before any deck needs it |
| Comparator-only decisions in the engine (planted as a test bug) gave about 78,000 mismatches in the logic bench | the correction and engine must use the applied decision, as the forced stage's comparators still see the real input | applied decisions go through the alignment delay with the sample's force descriptor; `tests/faults/logic_comparator_decision.patch` keeps the case |

### OpenROAD flow (`flow/run.py`, `make flow`)

| symptom | cause | fix |
|---|---|---|
| Logic power 2.53 mW at 20 MHz (typical Liberty, OpenSTA's default activity, extracted wires), against 0.3 mW for the logic in the power budget | every one of the 1,148 registers is clocked each cycle (1.26 mW of flop internal power), though the 768-bit pair store and the weight registers change only during calibration, and the clock tree of 236 buf_16 (with 110 dummy loads that the tree builder adds) takes 1.09 mW | not fixed. Gating the clock of the pair store and of the weights in the RTL is the main saving; the platform lists its gating cells (sg13g2_lgcp_1, sg13g2_slgcp_1) as dont-use, so the flow needs them allowed first |
| Detailed routing stalled once the clock tree was built from buf_8 (CTS_BUF_LIST of buf_4 and buf_8): its third iteration had done 30% after 18 minutes, where the whole iteration took 4 minutes with the stock buf_16 tree | not found; the machine was shared with eight other simulations at the time, and the run was stopped | the stock clock buffers are kept; the smaller tree is still worth a run on a quiet machine for its clock power |
| The flow bench took 59.6 minutes under `signoff sim`, against 21.3 minutes for the same flow on an idle machine | its processes ran at nice 19 while a full sign-off run kept eight ngspice jobs on the eight cores, and got 4-10% of a core until those ended | the bench's time-out is 120 minutes; the figures were the same in both runs |

### Changes against the first plan
- dout carries two fractional bits below D0 (10 bits), so the back end does not add a second 0.5 LSB rounding error.
- Stage 3 is offered 28 levels (60 levels, 180 conversions a speed), because its valid input window is only 15-16.6 mV wide at the ADC input and 16 levels 2.5 mV apart hold at most 7 usable pairs.
- Icarus prints "constant selects in always_* processes are not fully supported" for this RTL. The warning only widens a sensitivity list and is filtered in `rtl/rtl.mk`.
- ngspice prints "XSPICE time is behind vtime" from the d_cosim instance at every clock edge. The record and the replay agree edge for edge, so the message is left alone.


## Whole converter

**The whole-converter operating point failed.** Symptom: ngspice's gmin and source stepping
and its transient fallback all failed ("timestep too small") once the flash and the five back
stages joined stage 1, after about 7 minutes of trying. Cause: the negative-threshold
comparators were first wired with VREFP and VREFN swapped, so their top plates were reset to
0.8 V through nMOS switches that barely conduct; with fifteen undecided latches the Newton
iterations also had many capacitor-only nodes to settle. Fix: a negative threshold swaps INP
and INN at the instance instead. The converter benches start the transient from initial
conditions (uic) on the bias and common-mode nets and on every comparator's held outputs, and
warm up for ten cycles before calibration begins.

## Changes against the plan

- The output word has two fractional bits below D0 (pins DF1, DF0; dout[9:0] in the logic). X is
  rounded to a quarter LSB, so the second rounding left in the budgets is 0.125 LSB peak and
  about 0.07 LSB rms instead of 0.5 and 0.289. The ramp and sine rows are measured on all ten bits.
- Stage 3 is offered 28 levels and stages 1 and 2 16 each: 60 levels, 180 conversions a speed.
  The logic bench shows 10 to 14 usable stage-3 pairs of 28 at gains 1.9 and 2.0 with ±9 mV
  offsets. Stage 2 keeps exactly 8 at two of those extremes, so its margin is one pair.
- A negative comparator threshold swaps INP and INN at the instance. The comparator's top
  plates are reset to its VREFN pin through nMOS switches, which must see the lower reference.
- A "0" sub-DAC decision puts both bottom plates of that half on VREFN instead of shorting the
  p and n plates. A short near 0.6 V needs pMOS switches that do not fit the MDAC's switch
  budget, and an nMOS short settled to 17.8% at ss_cold. The summing-node common mode drops by
  60-120 mV during P2 with it, which the OTA's pMOS input pair tolerates.
- The whole converter counts 986 MOS instances (kit cells included) against the 900 planned:
  15 comparators of 23 (345) and six sub-DAC multiplexers of 37 (222) are most of it.

**The replay took one edge for the whole capture.** Symptom: every whole-converter run of the
first clean-clone CI failed its replay with "printed no state_after_capture". Cause: with the
uic start, the inverters at the logic's inputs begin at 0 V, so the record's first edge (at time
zero, before the reset pin is seen low) shows every input high, CAL included; the replay took
that edge as the first CAL-high stretch. Fix: the replay looks for the capture only after an
edge with RST_N low, and fails on a record that never shows reset. tests/test_replay.py keeps
both cases. The same edge shifts the replay's sample count by one, which the converter bench
takes from the record rather than assuming.

**Calibrated ramp off by 7.3 LSB at ss_cold.** Symptom: convert at ss_cold (schematic) calibrates
without CALERR and with 16/8/8 pairs, but the ramp deviates by 7.29 LSB from its line, against
0.81-1.07 LSB at the other corners. The calibrated weights are W1 = 51.9, W2 = 26.6 and
W3 = 13.4 LSB, 15-19% under nominal. Cause, from those weights: the stages' closed-loop gain falls
to about 1.7 at slow, cold and 1.14 V, and stages 4-6, which keep their nominal weights, then
carry a gain error far over the 1% their budget allows. The back-stage amplifiers at ss_cold have
not yet been simulated on their own for gain error. Fix: the common-mode references drifted
100-180 mV under the MDACs' switched-capacitor load and took the amplifiers' headroom (see
"Corners on the real environment"); with the 3 kohm reference chain, the CMFB switch wells and the
other changes of that section, convert at ss_cold with stage 1 extracted reads 0.917 LSB and
W1 = 60.42 LSB (sign-off run of commit 81e9918).

**The planted logic fault was not caught.** Symptom: in the first clean-clone CI the faults check
reported that logic_bench did not go from pass to fail: with the planted decision bug the bench
found 84,831 mismatches but exited 1, and signoff counts a command that exits non-zero as a run
that gave no value, not as a catch. Cause: the logic bench and the reset test exited non-zero
whenever their figure was non-zero. Fix: both exit 0 once their figure is printed, since the row
judges the figure, and non-zero only when they cannot run (no simulator, an unparsed line, a
bench that did not finish).


## Corners on the real environment

**A whole-converter cycle cost 17.6 s.** Symptom: the first clean-clone CI took 102 minutes, with
17.6 s of ngspice time per 50 ns cycle. Cause: ngspice sets trtol to 1 whenever XSPICE devices
are in the deck (the d_cosim logic and its bridges), so the local truncation error control
forced many small steps, and the deck also capped the step at 0.5 ns. Fix: `set xtrtol=7`
before the run and a 2 ns step limit. The settings were chosen by a tolerance study
(`make tolerance`): convert at tt, schematic, once as set (reltol 1e-3, abstol 1e-10,
vntol 1e-5, xtrtol 7, step limit 2 ns) and once with every one of them halved.

| figure | as set | halved |
|---|---|---|
| ramp_dev_lsb | 0.9321 | 0.9445 |
| W1, W2, W3 (LSB) | 60.325, 30.486, 15.625 | 60.325, 30.486, 15.625 |
| offset_mv | -1.717 | -1.679 |
| gain_lsb_per_lsb | 0.94543 | 0.94525 |
| s_per_cycle (machine shared with other runs) | 11.2 | 19.3 |

The ramp moved by 0.012 LSB and the weights not at all, inside the 0.05 LSB allowed. These two
runs were made with trapezoidal integration on the netlists before the reference and switch
changes below. Gear integration replaced it afterwards (see "timestep too small" below) with the
same tolerances. The study was then repeated under gear (`make tolerance` on commit f4d0e08,
stage 1 extracted, the two runs side by side with other runs on the machine):

| figure | as set | halved |
|---|---|---|
| ramp_dev_lsb | 0.9352 | 0.9103 |
| W1, W2, W3 (LSB) | 60.110, 30.485, 15.624 | 59.985, 30.485, 15.624 |
| offset_mv | -1.413 | -1.429 |
| gain_lsb_per_lsb | 0.94146 | 0.93967 |
| pairs kept, CALERR, force mismatches | 16/8/8, 0, 0 | 16/8/8, 0, 0 |
| Newton iterations, timepoints | 237,830, 59,273 | 414,998, 113,812 |
| d_cosim time reversals | 0 | 48 |
| s_per_cycle | 13.34 | 23.95 |

The ramp moved by 0.025 LSB and W2 and W3 not at all, but W1 moved by 0.125 LSB (0.21%),
more than the 0.05 LSB that the study allows, so the gear settings are not shown adequate for
W1. The halved run also met 48 "time reversal" reports from the Icarus shim of d_cosim (the
analog step backed up behind a time the logic had already reached); its replayed force outputs
still equal the live ones. Trapezoidal integration at the set tolerances gives the halved gear
run's figures (see "Trapezoidal integration on the present netlists" below).

**A cycle still costs 12-13 s against the 8 s aimed at.** Symptom: the sign-off run of 81e9918
read s_per_cycle 12.4-13.3 (12.77 at tt) with the eight long runs sharing the cores, and the
clean-clone CI took 73 minutes against the 60 aimed at (the run of c14416c, with the
stage_sample row added: 13.4-14.5 s, 13.90 at tt, and 82.7 minutes). Runs made to find the cost, each the
first microsecond (20 cycles) of the convert deck at tt, schematic, one ngspice thread, beside
other runs on the machine:

| deck | Newton iterations | timepoints | ngspice seconds |
|---|---|---|---|
| as set (Sparse 1.3) | 15,054 | 3,828 | 262 |
| `.option klu` | 15,093 | 3,832 | 244 |
| logic's co-simulation replaced by ties (d_cosim and bridges out) | 14,686 | 3,773 | 228 |

Cause: about 750 Newton iterations a cycle on 1031 PSP transistors, about 17 ms an iteration;
the solver (KLU saved 7%, within the spread between runs on a shared machine) and the
co-simulation (2.4% of the iterations) are not where the time goes. KLU also breaks `.noise`,
so the decks keep Sparse 1.3. Fix: none found. 8 s a cycle needs a third fewer device
evaluations: fewer transistors (the comparators are 390 of the 1031 and each is needed; the
unforced stages' multiplexers could lose about 30 devices in all) or fewer iterations, which
trapezoidal integration would give if its "timestep too small" stops were understood.

**Trapezoidal integration on the present netlists.** Runs of the convert bench with only the
integration method changed to trap (scratch copy of benches/converter.py; cells, benches and
tolerances of c14416c; six runs side by side on the machine):

| corner | ramp_dev_lsb trap / gear | W1 trap / gear | W2, W3 trap / gear | s_per_cycle trap / gear | d_cosim time reversals trap / gear |
|---|---|---|---|---|---|
| tt | 0.9103 / 0.9352 | 59.985 / 60.110 | 30.485, 15.624 / the same | 10.36 / 13.90 | 1 / 0 |
| ss_hot | 1.2292 / 1.1093 | 58.172 / 58.467 | 30.012, 15.372 / 30.315, 15.500 | 10.22 / 13.72 | 0 / 0 |
| ss_cold | stopped at 3.98 us | | | | |
| ff_cold | 0.8608 / 0.8608 | 61.013 / 61.013 | the same | 10.62 / 13.99 | 234 / 176 |

The same trap deck at tt with every tolerance and the step limit halved read ramp 0.9198, W1
60.210, W2 30.608, W3 15.624 (449 time reversals, force outputs still equal to the replay):
against trap as set the ramp moved 0.010 LSB, W1 0.225 and W2 0.123 LSB. The four tt runs put
W1 at 60.110, 59.985, 59.985 and 60.210, which looks less like a tolerance that converges than
like the LMS result moving with single decisions of the later stages that round one way or the
other; whether a W criterion of 0.05 LSB can be met by any tolerance is not shown. The ramp row
moved at most 0.025 LSB across all four.

The sine bench at tt under trap read sndr_db 48.005 against 48.593 under gear (W1 59.985 against
60.110, s_per_cycle 10.41 against 13.80), so the tolerance question reaches the sine row too.

At tt, trap at the set tolerances gives exactly the halved gear run's ramp and weights
(0.9103, 59.985), so gear at reltol 1e-3 is the less accurate of the two there, and the cycle
costs about 25% less. At ss_cold, trap stopped with "Timestep too small; time = 3.98165e-06,
timestep = 2.5e-21: cause unrecorded", as it did on earlier netlists; shorter runs of the first 2.1 us
went through at ss_hot (with and without xmu 0.45) and at ss_cold. ngspice names no node, and a step of
2.5e-21 s is where a breakpoint cannot be met rather than where Newton fails, which points at
the event side (the d_cosim and bridge events, whose "time reversal" reports show the logic
running ahead of a rejected analog step), not yet shown by a run. At ss_hot the two methods
differ by 0.12 LSB on the ramp and 0.3 LSB on W1, so the ss_hot figures themselves are not yet
settled to 0.05 LSB either. Fix: open. Gear stays in the decks because it finishes at every
corner; trap with the event-side stop found would take most of the way to the cost target, but
its own halved run (below) does not meet the W criterion either.
The plain trap stop reproduces: the ss_cold deck of the c14416c sign-off run with only the
method changed stopped again at 3.98165 us (step 2.5e-21 s, "cause unrecorded"), after 107,582
Newton iterations for 12,042 timepoints (the damped run below needed 55,353 for 12,363 to
4.3 us). The last 33 timepoints, every node saved, show the sub-DAC multiplexer outputs SA0 and
SB0 of stages 2, 4 and 6 and nodes of the clock generator swinging from point to point (signs
alternating, 15 mV decaying to 4 mV), the trapezoidal rule's ringing, 1.75 ns after CLK fell.
Trap damped to xmu 0.45, run in full at all four corners on the netlists of d074198 (scratch
worktree, only the method changed; five runs side by side on the machine):

| corner | ramp_dev_lsb | W1, W2, W3 | Newton iterations, timepoints | s_per_cycle |
|---|---|---|---|---|
| tt | 0.9103 | 59.923, 30.485, 15.624 | 174,900, 40,303 | 7.15 |
| ss_hot | 1.2292 | 58.172, 30.012, 15.372 | 182,440, 41,859 | 7.54 |
| ss_cold | 0.7689 | 60.725, 30.659, 15.750 | 186,110, 41,405 | 7.62 |
| ff_cold | stopped at 9.5049 us, "timestep too small ... cause unrecorded", after 124 d_cosim time reversals and "XSPICE time is behind vtime" reports | | | |

So damping moves the stop to another corner, as it did on the earlier netlists, and gear stays:
a run that stops is no figure at all. Compared decision by decision with the gear runs of the
c14416c sign-off (`python3 -m sarvessa.tolerance GEAR.rec TRAP.rec`), every W difference is
whole captured decisions: at tt W1 -0.187 LSB with 3 of the 32 stage-1 conversions different
and stages 2 and 3 identical; at ss_hot W1 -0.295, W2 -0.302, W3 -0.128 with 4, 1 and 5
conversions different; at ss_cold W1 +0.305, W2 +0.051, W3 +0.126 with 2, 1 and 1. The damped trap deck at tt with
every tolerance and the step limit halved (ramp 0.9198, W 60.170, 30.608, 15.624; 464 time
reversals, force outputs equal to the replay; 13.09 s a cycle) against the same deck as set:
W2 +0.123 LSB from one of the 16 stage-2 conversions, and W1 +0.247 LSB, which is that W2 step
carried into stage 1's pairs (0.18-0.19) plus one of the 32 stage-1 conversions; W3 identical.
Together with the earlier settings (xtrtol 7 and the 2 ns step limit, then gear) these are
the recorded attempts; the cost stays above the target.

**The W criterion is finer than one decision.** Symptom: every pair of tt runs above differs
in W1 by 0.1-0.2 LSB while the ramp moves at most 0.025 LSB. Cause: the engine's weight is close
to the mean, over the kept pairs, of the difference between a pair's two conversions, and that
difference is a sum of whole decisions. sarvessa/tolerance.py reads the kept pairs from a
record with the logic's cycle model, reruns the LMS and moves the flash code of one captured
conversion by one LSB: on the tt record of the c14416c sign-off run (convert, gear, stage 1
extracted) W1 moves by 0.0607-0.0643 LSB for one of the 32 stage-1 conversions, W2 by
0.1232-0.1267 (and W1 by 0.18-0.19) for one of the 16 stage-2 conversions, and W3 by
0.1234-0.1265 (W1 by 0.35-0.37) for one of the 16 stage-3 conversions. A study that changes
any one of the 64 captured conversions' decisions therefore cannot keep W within 0.05 LSB,
however small the tolerances are, and a residue that lands within the simulator's error of a
threshold of a later stage or of the flash makes that happen by chance. The gear pair's
0.125 LSB on W1 with W2 and W3 unmoved is the size of two stage-1 steps; the records of that
pair were not kept, so it was not checked decision by decision. Fix: the criterion is
not met and is left unmet; `make tolerance` now ends by printing, for each stage, the W
difference, the number of captured conversions whose decisions differ between the two runs,
and one decision's weight step, so that the study reads the W figures in decisions.

**The common-mode references drifted by 100-180 mV in the whole converter.** Symptom: the
convert bench, which now records VCMO, VCMI and each residue's common mode at the end of its
amplify phase, read VCMO at 0.69-0.72 V and VCMI at 0.35-0.36 V at tt (targets 0.60 and
0.30), and VCMO at 0.75 V and VCMI at 0.38 V at ss_cold (targets 0.57 and 0.285), with back-stage
output common modes moving between 0.47 and 0.79 V (convert, ss_cold, schematic:
vcmo_err_mv = 191.6, vcmi_err_mv = 99.3, cm_err6_mv = 366.9). Cause: the 25 kohm dividers carry
the net current of every Cf plate and summing node that the MDACs switch onto them, about
7 uA at ss_cold; with VCMO 180 mV high at 1.14 V the OTA output sources and tails lose their
headroom and the stage gains fall to about 1.7, which is where the 7.29 LSB ramp at ss_cold
came from (W1 = 51.9, gain_lsb_per_lsb = 0.813 in the same run). Fix: see the bias cell below.

## Bias, common-mode references and the block benches on them

The block benches (mdac1_settle, cmfb, ota1_loop, ota_back_loop) now run on the bias cell with
SPEED driven, the clock generator from a 50 ohm CLK source (mdac1_settle, cmfb) or bench pulses
through 100 ohm (ota_back_loop), the references through 50 ohm with the converter's 50.8 pF
on-chip decoupling, the real input switches and stage 2's sampling network (tgswitch pair,
Cs with its summing-node switch, two ratio 0.25 comparators). The figures below are schematic
runs of those benches.

**Stage-1 output common mode 150-190 mV low at ss_cold.** Symptom: mdac1_settle on the bias
cell at ss_cold read the stage-1 output common mode 189 mV below VCMO 20 ns into amplify, a
residue of -0.142 V for -0.040 V and a gain of 0.43; the cmfb bench read -133 mV for stage 1
and -109 mV for a k = 1/4 stage 2 us after power-up. Cause: the CMFB refresh pMOS (XMRP/XMRN,
1 um, well at VDD) is near 500 kohm at 0.57 V, ss, -40 C, and the P2 transfer pMOS
(XMTP2/XMTN2, 0.6 um, well at VDD) is as weak, so the refresh capacitors never reached
VCMO - VBN. Fix: refresh pMOS 2 um with their wells on VCMO, transfer pMOS 1 um with their
wells on tp/tn. The same bench then reads between -14 and +10 mV at the four corners (cases A
and C), and the cmfb bench (stage 1 and a k = 1/4 stage, 2 us after power-up) reads 2.8 to
15.1 mV for stage 1 and 3.1 to 22.1 mV for k = 1/4.

**VCMO and VCMI pulled by the switched capacitors.** Symptom: with stage 1 and stage 2's
sampling network on the 25 kohm rhigh chain, VCMO sat 23 mV and VCMI 14 mV under their targets
at ss_cold (+11 and +8.5 mV at tt), and 25.5 and 13.2 mV under in the cmfb bench. Cause: every phase the summing nodes and the Cf plates are
recharged from these nodes, about a microampere each, through 25 kohm. Fix: the chain is four
3 kohm rppd, so both references hold within 1 mV at every corner in mdac1_settle and within
1.6 mV in the cmfb bench, and they are settled 0.65 us after the supply ramp (bias_start). The bias cell
now takes 0.152 mW at tt (0.181 mW at ff_cold) against about 0.05 mW before.

**Operating point of the stage-1 bench failed at ss_cold.** Symptom: gmin and source stepping
and the transient fallback failed. Cause: four undecided latches and the capacitor-only nodes,
as in the whole converter. Fix: the bench starts from initial conditions (uic) on the bias,
reference, input and latch nodes and warms up for six cycles.

**Final value read after the next stage's early phase.** Symptom: case A (40 mV residue) read
1.0% at ss_cold. Cause: the stretched-phase value was taken 0.5 ns before P2 fell, after P2E had
opened stage 2's summing node, and that switch's charge kicked the residue by 0.26 mV. Fix: the
final value is read 223 ns after the P2 rise.

**Residue error at 20 ns set by the reference network.** Symptom: mdac1_settle misses in case A
(40 mV residue): 0.287% at tt and 0.471% at ss_hot, against 0.201% at ss_cold and 0.185% at
ff_cold; the full-scale cases C and D stay under 0.07%. Cause: the sub-DAC charge dips
VREFP - VREFN, which recovers through 2 x 50 ohm into the 50.8 pF decoupling (5 ns): at ss_hot
the Csa bottom plates are still 116 uV short of Vref 20 ns into amplify, 270 uV at 15 ns. With
0.5 ohm reference sources (a diagnostic run, not a bench) the same case reads 0.096%. Raising
the bias reference 1.4x (XRS 60 um) moved ss_cold from 0.201 to 0.171% and ss_hot from 0.471 to
0.495%, so the amplifier current is not the limit and was left as it was. The error at 20 ns
goes as exp(-t/RC)/C, so a larger on-chip decoupling helps only at several nF, and a smaller one
settles faster although it dips further: with half the decoupling (two 12.7 pF units, a
diagnostic run) ss_hot reads 0.088%. The decoupling is the converter's, so this stays open.

**Back-stage loop bench operating point failed with real comparators.** Symptom: gmin and
source stepping failed in ota_back_loop at ss_cold (tt converged). Cause: the gain stages'
comparators latched on the P1 present at time zero, and their plates float until their first
sample. Fix: their latch phase skips the first P1, the held outputs have nodesets, and
`rshunt = 1e12` gives the floating plates a DC path (far below any loop frequency).

**Back-stage gain error of 32% and 56% at tt, 5 MS/s.** Symptom: ota_back_loop printed
gain_err2_pct = 31.8 and gain_err3_pct = 56.0 at speed 0 while the loops were sound. Cause: the
bench's latch-phase pulse was as wide as the P1 low time, so at 5 MS/s it stayed high 1.6 ns into
P2 and the next stages' comparators latched while sampling. Fix: the pulse is exactly P1.

**Back-stage output common mode falls to 0.1-0.2 V at 5 MS/s.** Symptom: in ota_back_loop's
gain-error transient at speed 0 the stage-2 and stage-3 outputs sit at 0.07-0.21 V 80 ns into
amplify (tt and ff_cold; gain_err 5.7-25%), and the k = 1/4 stage reads 0.41 V in its first
conversion at ff_cold, 20 MS/s. The same run with the previous cmfb cell gives the same figures,
so the refresh change is not the cause. The loops themselves keep 72-77 deg. Cause: not found
yet; the cmfb row is judged at 20 MS/s only, where the stage-1 and k = 1/4 common modes hold
within 23 mV. Open.

## Mid-rail switches of the back stages and the comparators

**Stage 2 sampled 8-9 mV beyond the stage-1 residue.** Symptom: stage_sample at ss_cold
(schematic, first form of the bench) read the Cs bottom plates 9.3 mV beyond a -0.28 V
residue and 8.0 mV beyond a +0.28 V one, each after a residue of the other sign. Cause: the
tgswitch was 10.8 kohm at 0.6 V at 1.14 V, ss, -40 C (its pMOS well at VDD: 0.54 V of body
effect on a device with little overdrive), so the 0.43 pF of Cs lagged the still-moving OTA
output by a time constant near 4.7 ns. Fix: the pMOS well is tied to the Cs side and the gate
is 8 um / 16 um for stage 2 (width follows cu through parameter s): at most 1.9 kohm at 0.55 V
at that corner, 0.7 kohm at ss, 85 C. What is left is the sampling time constant (with the
summing-node switch and the mdac's own gate to Csb) times the OTA output's motion at the
sampling instant; stage_sample prints both.

**Comparator input switches did not pass the upper half of the range.** Symptom: comp_step at
ss_cold (schematic) found the stage-1 +Vref/4 trip 29.9 mV high after a step from -0.4 V, the
flash +Vref/2 trip at least 100 mV high (the edge of the search window) and the -Vref/2 trip
73.6 mV low. Cause: XMSP/XMSN were nMOS only, 212 kohm at 0.65 V and 1.8 Mohm at 0.7 V into
80 fF at 1.14 V, ss, -40 C, so a plate that had to rise did not reach its input in 24 ns. Fix:
transmission gates (3 um nMOS, 6 um pMOS with its well on the plate), at most 4.6 kohm at 0.55 V
there. The comparator has a P1B port; stage, stage1, flash and the converter's flash instance
pass it. After: every +-Vref/4 trip within 1.8 mV and every +-Vref/2 trip within 3.7 mV at the
four corners.

**The bottom-plate short was as weak as the input switches, but cost little.** Symptom: the
short that moves the sampled difference onto the top plates was a 4 um pMOS with its well at
VDD, 20-100 kohm at 0.55-0.6 V at 1.14 V, ss, -40 C, against 40 fF (two plates in series) and a
0.6 ns gap before LATCH. Measured at ss_cold by comp_step with the new input gates and 1.09
(scratch run, the old short put back): the +-Vref/4 trips 0.6-2.5 mV inside their thresholds,
the +-Vref/2 trips within 4.1 mV; with the gate below, within 1.4 and 3.7 mV. Cause: the same
body effect at mid-rail; the latch's integration time hides most of it. Fix: a transmission
gate anyway (6 um nMOS on P1B, 12 um pMOS on P1 with its well on BN), about 2 kohm there, since
it passes a mid-rail signal; one more device per comparator.

**Trips 4-6% outside their thresholds once the switches were fast.** Symptom: with the new
gates and the reference capacitors at 1.14 times the ratio, comp_step put the +-Vref/4 trips
3-6 mV and the +-Vref/2 trips 7-13 mV outside their thresholds at all four corners. Cause: the
1.14 had been fitted to the netlist with the slow short. Fix: 1.09; the trips then sit within
the figures above.

**The flash zero comparator trips 3-5 mV high.** Symptom: comp_step reads the 0 threshold at
+3.3 to +5.3 mV at every corner, independent of the step. Cause: cref is max(1.09*ratio*cin, 1)
fF, so at ratio 0 one plate carries 1 fF more reference capacitance, which the 0.4 V reference
step turns into about 5 mV at the input. Fix: open; it is 0.02 LSB of the flash.

**The operating point of a bench with the clock generator failed.** Symptom: comp_step with the
real clkgen stopped at time zero ("gmin stepping failed", "source stepping failed", "Transient
op failed, timestep too small"), and stage_sample did the same at tt, ss_hot and ff_cold.
Cause: the generator's cross-coupled NOR pair and the comparator latches have more than one
state, and Newton found none. Fix: .nodeset of the generator's state at time zero (both
benches) and of the stage-1 and stage-2 comparator latches (stage_sample). stage_sample still
fails its operating point at ss_hot. A start from initial conditions (uic) ran there (-1.75 and
+1.84 mV, scratch run), but seven cycles from uic did not warm stage 1 up at ss_cold (residue
0.15 V instead of 0.28 V), so the bench keeps the operating-point start and ss_hot is open.

**The clock generator tripled the cost of the offset bench.** Symptom: a comp_offset sample took
2.5-4 minutes with clkgen driving the phases, against 10 s without it, so 30 seeds did not fit
the session. Fix: comp_offset uses independent phase sources with the generator's edges and
gaps (0.2 ns edges, P1E 0.3 ns ahead of P1, P1B just ahead of P1, 0.6 ns gaps, LATCH = P2);
comp_step keeps the generator.

**A bench comparison wrote a file.** Symptom: comp_step left a file named "half" in its run
folder and read no decisions. Cause: in ngspice's control language `>` redirects output, so
`let d = q > half` wrote to a file. Fix: the relational operator `gt`.

**Vectors kept across transient runs.** `vector(n)` holds 0..n-1, not zeros, and a `let` made
while a transient plot is current belongs to that plot. The comp_step bisection keeps its state
in the const plot, which every later plot can read, and starts from `0*vector(n)`.

**stage_sample at ss_cold depends on how the run starts.** Symptom: with the new switch, the
same netlist gave 0.21 and -0.66 mV at ss_cold from an operating point found without the clock
generator's .nodeset, and 5.74 and -5.09 mV (Csa plates alone 4.25 and -3.81 mV) from one
found with it, with 20 ps and with 0.1 ns step limits alike. At tt (0.72, -0.73 mV) and ff_cold
(0.18, -0.24 mV) both step limits give the same figures. Cause: not found. In the second run
the stage-1 output still moves by about 0.5 mV/ns at the sampling instant (0.06 mV/ns in the
first), and the error is ten times that motion times the 0.85 ns sampling time constant, so
something slower than the switch (the stage-1 loop or its common mode after seven cycles) is
still settling. Twelve warm-up cycles in place of seven (scratch run) gave 4.69 and -4.53 mV
with the output still moving 0.45 mV/ns, so it is not the warm-up. Fix: open; no tolerance
study (halved reltol) was run.

## Stage-1 MDAC layout (layout/mdac1.py)

Figures are from `signoff sim signoff/mdac1.toml mdac1_settle` on Magic's C-only extraction
of build/layout/mdac1.gds; the schematic gives 0.041% at tt.

**The kit's tap drew a buried layer.** Symptom: NBL.a, NBL.c and NBL.d errors between n-wells
of different nets. Cause: the ntap1 PCell adds nBuLay around its diffusion, and the wells at
BBP, FP, VCMO, VDD, tail, FN and BBN are 1.9 um apart. Fix: the script clears nBuLay after
flattening; these are plain n-wells, not isolated p-wells.

**pSD notches between pMOS units.** Symptom: pSD.b (0.31 um) between neighbouring units.
Cause: 0.6 um between diffusions leaves 0.24 um between the PCells' pSD. Fix: units 0.7 um
apart.

**Wire loads in the schematics are not devices.** Symptom: lvs refused the schematic
(ideal elements XWSP ... and XCM/XCP1). Cause: the cparasitic estimates of mdac1 and of the
cmfb cell drawn inside it. Fix: mdac1's estimates removed (the extraction replaces them);
the cmfb control net's 3 fF moved from cells/cmfb.spice to cells/mdac.spice, where the back
stages still need it.

**Summing node coupled to the first-stage output.** Symptom: err_pct 1.82% at tt (first
extraction). Cause: each input-pair unit had its drain and gate Metal3 stubs side by side down
to the channel (15 fF from SP to d2, a Miller capacitance around the first stage). Fix: stubs in
the order drain, source, gate; the pair's gates on two Metal4 buses above the row, fed straight
from the array (SP 80 -> 40 fF, SP-d2 15 -> 1.5 fF); 0.58% at tt.

**Unequal halves.** Symptom: 0.58% at tt, and removing the extracted capacitance of a single
group of nets moved the figure either way (SP/SN 0.18%, outputs 0.19%, both 0.50%, d1/d2 1.17%),
while no wire capacitance at all gave 0.008%. Cause: the p and n halves had different wire
lengths and neighbours (OUTP 106 fF, OUTN 96 fF), so the output common-mode step turned into a
differential error that the slow common-mode loop settles. Fix: the rows are a left half, a centre
and its mirror; single capacitors, resistors and channel links mirrored about the array's axis;
each p net's track beside its n net between two AC-ground shields; MOS drawn as one finger
beside each output.

**Common-mode loop ran away.** Symptom: err_pct 35%, gain 2.74; the output common mode fell to
0.09 V within a few cycles. Cause: the CMFB track lay beside cm1 (the first-stage loads' gate)
over the whole width, 17.7 fF: CMFB up raises cm1, which lowers d1/d2 and raises the outputs, a
positive common-mode loop. Fix: cm1 between its own shields (0.17 fF to CMFB); 0.109% at tt.

**Slow common-mode tail at ss_cold.** Symptom: 2.74% at ss_cold with 0.051% at tt. Removing
the extracted capacitance of cm1 alone gave 0.29% (of OUTP/OUTN 2.30%, of FP/FN 2.46%, of the
CMFB nets 2.46%, none 0.036%). Cause: cm1 (the loads' gate, fed by the 300 kohm pair) carried
about 75 fF of wire, which slows the first stage's common-mode loop; the output common mode then
drifts for about 100 ns after each amplify edge and the differential residue follows it. Fix: the
CMFB and Miller capacitors below the resistors about the axis, each 300 kohm resistor as two
series segments with both heads at the axis, cm1's track next to the nMOS row (cm1 75 -> 13 fF).
Still open: 0.41 to 0.66% at ss_cold on the last layouts. A transient at ss_cold shows the same
drift on the schematic (vo -41.0 mV at 236 ns, -39.6 at 300 ns, -40.1 at 499 ns, output common
mode 0.628 -> 0.612 -> 0.630 V), which meets the row there only because the drift crosses the
final value near 245 ns; the extracted drift is about 2 mV and crosses later.

**A clock link beside the summing node.** Symptom: 5 mV residue offset against the schematic
at tt. Cause: the P1 link between the channels was placed next to the SP spine (1.3 fF from SP
to P1, 0.13 fF from SN). Fix: links of clocks and supplies at least 12 um from the axis
(0.44 against 0.13 fF).

**The whole converter stopped with "timestep too small".** Symptom: with the 3 kohm reference
chain and the new switches, convert stopped at ss_cold 1.5 us into the run (time 1.50654 us,
step 2.5e-21 s) under trapezoidal integration. Damping the rule to xmu 0.45 moved the stop to
ss_hot at 0.107 us, and xmu 0.3 to tt at 2.006 us. Every stop fell 1-1.6 ns after a rising
clock edge. Cause: not found. The stop at ss_hot stayed with the 25 kohm chain, with the pMOS
wells of the new switches and of the CMFB put back on VDD, with slower logic edges at the
d_cosim boundary, and with rshunt 1e12, so no single circuit change explains it. Fix: gear
integration, which ran through the ss_cold and ss_hot stops. It took about 40% more Newton
iterations than damped trapezoidal integration over the first 2 us at ss_cold (34,376 against
24,116), which is the price of a run that finishes.

**Loop break on the extracted cell.** ota1_loop drew its own copy of the amplify-phase network
around the ota and cmfb schematics, so the phase-margin row never saw the layout. mdac1 now has
two pins, FBP and FBN, on the output side of the P2 feedback gates (MGP1/MGP2, MGN1/MGN2), drawn
as their own tracks beside OUTP/OUTN (FBP OUTP OUTN FBN between the shields) and tied to the
outputs in stage1. ota1_loop instantiates the mdac1 cell (P1 = P1E = 0, P2 high, d = +1) on the
bias cell and stage 2's load and injects between OUTP/FBP and OUTN/FBN.

**Floating summing nodes in the operating point.** Symptom: first run of the new ota1_loop gave
OUTP 0.347 V, OUTN 0.642 V at tt. Cause: in the amplify phase SP/SN see only capacitors and the
open P1E switch, so the amplifier is open at DC; a 0.8 mV leakage difference reached the outputs.
Fix: SP/SN held at VCMI plus or minus half of FBP - FBN through 1 Gohm (read beyond the break,
so the injection sees that path; below 1 kHz); OUTP = OUTN = 0.602 V, SP = SN = 0.323 V.

**Compensation fault not seen on the extracted cell.** Symptom: with
tests/faults/ota_compensation.patch applied, ota1_loop still gave 59.2 deg at tt, speed 1.
Cause: the bench simulates the drawn Miller capacitors, which the patch to cells/ota.spice does
not touch. Fix: the patch cuts CC1/CC2 in the layout script's table too and the fault rebuilds
the layout (`make -B layout`): 22.0 deg (speed 0) and 24.9 deg (speed 1) at ff_cold.

**Phase margin lost to the first-stage outputs' wiring.** Symptom: ota1_loop at tt, speed 0:
54.30 deg on the extracted cell against 59.87 on the schematic (the same bench); 60.41 with every
extracted wire capacitance removed. Removing one group at a time: d1/d2 58.34, outputs 55.20,
FP/FN 55.08, tail 54.97, FBP/FBN 54.36. Cause: d1 carried 98 fF, 57.5 fF of it to VSS: the
VSS (and VDD) tracks lay at the far side of their channels, so every source stub crossed d1/d2
on its way. Fix: the supply tracks next to their rows (the old places become shields), tail and
VBP before d1/d2 in the p channel: d1 76.5 fF, outputs 100 -> 83 fF; 55.87 deg at tt, speed 0,
55.09 at ff_cold, speed 0. Then d1/d2 tracks 0.9 um from their neighbours (d1 66 fF) and the
compensation resistors 22 um from the axis instead of 45 (c1 15 -> 8.5 fF): 56.44 at tt and
55.68 at ff_cold, speed 0. Still thin; d1 keeps about 24 fF to VSS and 18 fF to the tail (inside
the input-pair units).

**Compensation resistors moved into the capacitor spines.** Symptom: with Rc 30 um from the axis
the script stopped on its spine-spacing assertion when built with the compensation fault (OUTP
spine 0.28 um from an Rc head). Cause: the smaller Miller capacitors move the single capacitors'
spines. Fix: 22 um, checked clear in both builds; a fault whose build stops is no catch.

## Corner crossings (crossings/crossings.toml, `make crossings`)

Each block's shortest bench, once, outside CI, at the crossings the specification's ranges
allow: ss_cold_typ (ss, 1.14 V, -40 C, typical passives), ff_hot_low (ff, 1.14 V, 85 C),
ss_bcs (ss MOS, bcs resistors and capacitors, 1.14 V, 27 C) and ff_wcs (ff MOS, wcs
resistors and capacitors, 1.14 V, 27 C). `make crossings` runs crossings/run.py: two
`signoff sim` calls one after the other (the benches that take `{speed}` at speed 1 and 0 in
the second), `-j 2`, `--samples 0`, schematic netlists (no cell has a layout key there). The
script prints one table and exits non-zero when a figure has no value at some crossing.

Run on commit 4936c44 (the cells, benches and configurations of the sign-off run of 81e9918),
schematics, with eight jobs instead of the script's two; the script exited 1 because stage_sample
gave no value at two crossings. A range a..b is one bench printing the figure twice (bias_start:
the supply ramp, then a supply step). A first run on commit 8db6a26 could not run four of these
benches, whose comparator instances still had eleven nodes after the comparator gained P1B.

| block | bench | figure | ss_cold_typ | ff_hot_low | ss_bcs | ff_wcs | limit |
|---|---|---|---|---|---|---|---|
| bias | bias_start | t90_us | 0.0036269..0.92865 | 0.0020057..0.75683 | 0.0032472..0.9047 | 0.0019784..0.7127 | <= 2 |
| bias | bias_start | iref_ua | 8.4475 | 11.685 | 11.384 | 8.9841 |  |
| bias | bias_start | vcmo_v | 0.57 | 0.57 | 0.57 | 0.57 |  |
| bias | bias_start | vcmi_v | 0.285 | 0.285 | 0.285 | 0.285 |  |
| bias | bias_start | power_mw | 0.13351 | 0.1423 | 0.15252 | 0.12602 |  |
| clkgen | clkgen | gap12_ns | 0.65199 | 0.42124 | 0.63965 | 0.43365 |  |
| clkgen | clkgen | gap21_ns | 0.65223 | 0.4213 | 0.63985 | 0.43376 |  |
| clkgen | clkgen | early1_ns | 0.4543 | 0.29219 | 0.43176 | 0.29978 |  |
| clkgen | clkgen | early2_ns | 0.45452 | 0.29253 | 0.43203 | 0.3001 |  |
| clkgen | clkgen | power_mw | 0.090357 | 0.092123 | 0.082723 | 0.099191 |  |
| bootstrap | bootstrap | vgs_on_min | 1.055 | 1.0526 | 1.0497 | 1.0577 |  |
| bootstrap | bootstrap | sfdr_db | 73.17 | 78.31 | 74.82 | 77.34 | >= 60 (row at tt; stretch) |
| tgswitch | stage_sample | err_pos_mv | NO VALUE | -0.0038 | NO VALUE | 0.0534 |  |
| tgswitch | stage_sample | err_neg_mv | NO VALUE | -0.0422 | NO VALUE | -0.0709 |  |
| tgswitch | stage_sample | erra_pos_mv | NO VALUE | 0.0231 | NO VALUE | 0.0723 |  |
| tgswitch | stage_sample | erra_neg_mv | NO VALUE | -0.0304 | NO VALUE | -0.0593 |  |
| ota/mdac1 | mdac1_settle | err_pct | 0.12547 | 0.13986 | 0.1798 | 0.076914 | <= 0.25 |
| ota/mdac1 | mdac1_settle | gain | 1.984 | 1.971 | 1.9779 | 1.9869 |  |
| cmfb | cmfb | cm_err_mv | 0.5589 | 12.432 | 20.813 | 2.4741 | <= 30 |
| cmfb | cmfb | cm_err_k4_mv | 3.1745 | 13.283 | 7.4683 | 18.692 |  |
| comparator | comp_step | s1_hi_n_mv | -0.19531 | -0.97656 | -0.19531 | -0.58594 |  |
| comparator | comp_step | s1_lo_p_mv | 0.19531 | 0.97656 | 0.19531 | 0.58594 |  |
| comparator | comp_step | worst_mv | 4.4922 | 5.2734 | 4.8828 | 5.2734 |  |
| submux | submux | errors | 0 | 0 | 0 | 0 |  |
| submux | submux | delay_sap_ns | 0.69582 | 0.47117 | 0.67053 | 0.4965 |  |
| submux | submux | power_mw | 0.04526 | 0.046229 | 0.041413 | 0.049965 |  |
| ota/mdac1 | ota1_loop | pm_deg (speed 1) | 63.705 | 64.715 | 62.977 | 67.886 | >= 55 |
| ota/mdac1 | ota1_loop | ugf_mhz (speed 1) | 78.594 | 82.317 | 86.383 | 77.234 |  |
| ota/mdac1 | ota1_loop | loop_dc_db (speed 1) | 39.196 | 37.085 | 37.181 | 38.82 |  |
| ota/mdac1 | ota1_loop | pm_deg (speed 0) | 58.846 | 59.372 | 58.151 | 61.613 | >= 55 |
| ota/mdac1 | ota1_loop | ugf_mhz (speed 0) | 38.706 | 41.053 | 42.671 | 37.702 |  |
| ota/mdac1 | ota1_loop | loop_dc_db (speed 0) | 41.048 | 38.775 | 38.791 | 40.567 |  |
| mdac/back stages | ota_back_loop | pm2_deg (speed 1) | 71.682 | 67.855 | 67.676 | 71.877 | >= 55 |
| mdac/back stages | ota_back_loop | pm3_deg (speed 1) | 69.53 | 70.176 | 65.977 | 70.883 | >= 55 |
| mdac/back stages | ota_back_loop | ugf2_mhz (speed 1) | 73.767 | 70.65 | 78.42 | 65.299 |  |
| mdac/back stages | ota_back_loop | ugf3_mhz (speed 1) | 58.769 | 52.534 | 62.783 | 49.298 |  |
| mdac/back stages | ota_back_loop | pm2_deg (speed 0) | 70.422 | 70.994 | 68.042 | 72.136 | >= 55 |
| mdac/back stages | ota_back_loop | pm3_deg (speed 0) | 71.771 | 71.092 | 70.349 | 72.282 | >= 55 |
| mdac/back stages | ota_back_loop | ugf2_mhz (speed 0) | 29.516 | 28.968 | 33.592 | 25.848 |  |
| mdac/back stages | ota_back_loop | ugf3_mhz (speed 0) | 21.49 | 21.875 | 24.254 | 19.55 |  |

- No printed figure misses a locked limit, and every block works at every crossing: settling
  0.077-0.180%, stage-1 phase margin at least 58.2 deg, back-stage margins at least 66.0 deg,
  CMFB error at most 20.8 mV (ss_bcs), comparator trips within 5.3 mV after a full-scale step,
  no multiplexer error, at least 0.42 ns of clock non-overlap, and bias start-up within 0.93 us.
- stage_sample at ss_cold_typ and ss_bcs: the operating point fails ("gmin stepping failed",
  "source stepping failed", "Transient op failed, timestep too small"), as it does at ss_hot and
  ff_cold in the sign-off configuration, so the stage 2-6 sampling switch is judged at the two
  fast crossings only (within 0.08 mV there). The bench stays out of the sign-off configuration
  and on the pending list until its start is mended.

## Stage-1 settling and the common-mode loops

Figures in this section are schematic runs of `signoff sim ... --schematic --samples 0`.

**Block benches stopped before simulating.** Symptom: mdac1_settle, cmfb, ota1_loop and
ota_back_loop ended with "Too few parameters for subcircuit type comparator". Cause: the
comparator gained its P1B port, and the stage-2 comparators written out in these benches kept
the old port list. Fix: each passes the complement of its sampling phase (P2B for a comparator
sampling in P2, 0 for one held tracking in the loop benches).

**Residue error at 20 ns set by the reference decoupling.** Symptom: 0.287% at tt and 0.471%
at ss_hot in case A (see above). Cause: after the sub-DAC step the reference error decays as
(Q/C) exp(-t/RC) with R = 2 x 50 ohm, which is largest near C = t/R = 200 pF, so 50.8 pF sat on
the wrong side of that peak. Fix: 25.4 pF (two 12.7 pF units) in the converter and in every
bench that copies its references. The dip is twice as deep but recovers with 2.5 ns.
mdac1_settle then reads err_pct 0.042% at tt, 0.133% at ss_hot, 0.024% at ss_cold and 0.035%
at ff_cold. Cases C and D at ss_hot rose from under 0.07% to 0.088% and 0.101% because of the
deeper dip. This takes the decoupling below the 50 pF that the plan asked for.

**stage_sample at ss_cold depended on how the run started.** Symptom: +5.74 and -5.09 mV at
ss_cold with the stage-1 output still moving 0.5 mV/ns at the sampling instant (see above).
Cause: the two CMFB control nodes have no DC path, so the operating point left them at
whatever the solver's gmin gave, and the switched-capacitor loop, which removes about a third
of the error each cycle, had not settled in eight cycles. Fix: the bench reads VBN from a first
operating point and starts both control nodes there (.ic through a parameter that alterparam
sets), which is where the refresh aims them. ss_cold then reads +0.65 and -0.56 mV with the
output moving 0.08 mV/ns, and tt +0.17 and -0.20 mV (0.72 and -0.73 before). The transient
operating point with the control nodes held now fails at ff_cold as well as at ss_hot (gmin
and source stepping and the transient fallback), with a fixed 0.4 V start too, so those two
corners are open.

**stage_sample found no operating point (mended).** Symptom: at ss_hot and ff_cold the
transient operating point ran through gmin stepping, source stepping and the transient
fallback ("Transient op failed, timestep too small", every node NaN), and after the CMFB start
above the bench failed at tt too: the first `op`, meant to read VBN, ended the same way, so
alterparam found no value and the run was void. Cause: with P2 high at time zero several nodes
have no DC path: stage 1's summing nodes (P1E low: only capacitors and the OTA gates), both
CMFB control nodes (refresh switch open), and the top and bottom plates of stage 1's
comparators (reset and input switches open; the bottom-plate short joins the two plates only
to each other). Once gmin stepping takes its gmin away the matrix is singular; tt and ss_cold
had converged by chance, and a plain `op` ignores .ic, so there nothing was held at all. Fix:
.ic holds those nodes for the transient operating point only (released at t = 0+ with the
charge it gives them); the bias nodes go from .ic to .nodeset, so the operating point finds
the bias cell's own VBN; a first pass of one 20 ps step reads it, and alterparam starts both
CMFB control nodes there (0.3993 V against VBN 0.3993 V at tt, checked). The operating point
now converges at once, 3-4 s, at every corner. `.options rshunt=1e12` with only the CMFB nodes
held also converged at ss_hot (through gmin stepping, 18 s, scratch run), but leaves the free
nodes where 1 Tohm puts them, so the bench holds them instead. With eight cycles before the
samples the CMFB control nodes still moved 0.2-1.6 mV in two cycles (1.1 and 1.6 mV at
ss_hot); with twelve they move at most 0.21 mV and VBN 0.005 mV, and the errors moved by at
most 0.05 mV (ss_hot +0.083/-0.103 to +0.050/-0.083 mV, ss_cold -0.381/+0.407 to
-0.428/+0.434 mV), so the bench runs twelve cycles (610 ns). It prints worst_mv, the larger
error of the two signs, which the project row stage_sample_error holds to 1 mV.

stage_sample, stage-1 MDAC extracted (other cells schematic), twelve cycles, `signoff sim
... --samples 0`:

| corner | err_pos_mv | err_neg_mv | worst_mv | slope_pos/neg_mv_ns | out_cm_mv | CMFB drift, stage 1/2 (mV in 100 ns) | run time |
|---|---|---|---|---|---|---|---|
| tt | +0.013 | -0.060 | 0.060 | -0.032 / +0.039 | +2.6 | 0.13 / 0.10 | 7.8 min |
| ss_hot | +0.050 | -0.083 | 0.083 | +0.191 / -0.179 | +0.7 | 0.12 / 0.21 | 7.7 min |
| ss_cold | -0.428 | +0.434 | 0.434 | +0.146 / -0.144 | -28.1 | 0.06 / 0.14 | 8.1 min |
| ff_cold | -0.009 | -0.066 | 0.066 | +0.005 / +0.003 | +1.4 | 0.05 / -0.04 | 8.2 min |

At ss_cold stage 2 samples short of the residue (the schematic, with the earlier start, read
beyond it, +0.65/-0.56 mV), and the stage-1 output common mode sits 28 mV under VCMO at the
sampling instant, the same after eight and twelve cycles, with VBN and both control nodes
steady: it is the extracted stage 1's common mode, not the run's start (see the common-mode
ringing below). On the schematic netlists, with the same start and twelve cycles, the bench
reads +0.273/-0.305 mV at ss_hot (out_cm_mv +12.5) and -0.003/-0.059 mV at ff_cold (5.6 and
5.9 min); tt and ss_cold were not run again on the schematic. The crossings have not been run
again with this start.

**Stage-1 output common mode rings after the amplify edge.** Symptom: on the extracted mdac1
the residue follows a slow drift of the output common mode (see the layout notes). Measured on
the schematic at ss_cold, case A, stretched phase, in ns after the P2 rise: the output common
mode reads +2, -6.5, -12.2, -1.0, +15.0, +4.3 and +8.8 mV at 2, 10, 20, 30, 50, 80 and 120 ns,
the CMFB control node 465, 455, 448, 458, 472, 462 and 466 mV, and the first-stage common mode
(d1, d2) 470, 486, 485, 480, 476, 480 and 479 mV. The residue moves by only 0.05 mV with it on
the schematic. Cause: the summing-node common mode steps at the amplify edge (the sub-DAC moves
three of the four Cs bottom plates to VREFN), the pMOS pair passes that step into d1/d2, and the
first-stage common-mode loop (300 kohm rhigh into the loads' gates, with d1/d2 and cm1 both
slow nodes) answers with an underdamped swing of about 70 ns period that the CMFB loop then
follows. Fix: open. A capacitor beside each 300 kohm resistor (a zero in that loop) or a
smaller resistor would damp it, at some cost in phase margin or first-stage gain, and must be
judged on the extracted cell.

**Residue settling at ss_hot is not the references.** Symptom: mdac1_settle, stage 1
extracted, ss_hot: err_pct 0.292% (limit 0.25%), from case A, whose 40 mV residue reads
-38.905 mV at 20 ns against -39.019 mV at the end of the stretched phase. Runs on copies of the
bench's deck at ss_hot (extracted mdac1), err_a/err_c/err_d in %:

| change | err_a | err_c | err_d |
|---|---|---|---|
| none | 0.292 | 0.189 | 0.217 |
| one 12.7 pF decoupling unit instead of two | 0.329 | 0.186 | 0.215 |
| reference sources 0.01 ohm instead of 50 | 0.361 | 0.182 | 0.215 |
| 50 fF across each first-stage common-mode resistor (d1, d2 to cm1) | 0.438 | 0.203 | 0.223 |
| 150 fF across each | 0.843 | 0.444 | 0.483 |

In the stretched phase the same conversion reads -38.942, -39.009 and -39.018 mV at 20, 50 and
150 ns while the output common mode moves from -0.8 to +23.1 and +16.5 mV. Cause: the last
0.1 mV is the amplifier's own slow settling, and the first-stage outputs are where it is set:
capacitance added there slows every case, while the references, ideal or halved, move case A
the wrong way and the others by under 0.01%. Fix: none yet; the candidates are less wiring
capacitance on d1/d2 in the layout (66 fF on d1 now, see the layout notes) or more
second-stage current at the cost of power. The row stays in signoff/pending with its best
figure, 0.292%.

**Back-stage output common mode collapses at 5 MS/s.** Symptom: ota_back_loop at tt, speed 0,
gain_err2_pct 5.66 and gain_err3_pct 22.3, output common modes 0.171 and 0.119 V 80 ns into
amplify. Not the cause: the DC balance of the amplifier (the ota1_loop deck with k = 1/2 and
1/4 puts the control node at 0.293 and 0.278 V at speed 0 against VBN 0.316 V), the bench's
start at 0.4 V, a wider CMFB range (M5C 12 um against 5 um, M5 17.6 um: 21.2% instead of
22.3%), a 2:1 speed ratio in the bias cell (44.9%), or the summing-node common-mode step of the
sub-DAC (both halves of a 0 shorted instead of put at VREFN: 16.5%); these were runs of the
bench's deck with the change made in a copy of the cells. Cause: a name clash in the bench,
not a circuit fault. Zero-volt sources in series with each output device of the k = 1/4 stage
showed 35 uA leaving OUTN in amplify and 12.9 uA still leaving it 60 ns later with both outputs
at 0.08 V, all of it into the next stage's sampling switch (XT2N). In the bench's stage copy
the next stage's Cs plate on that side is the net LN, and the low-threshold comparator's
complementary output was also wired to LN, so the comparator's output stage held the next
stage's plate and, through the closed switch, the OTA output; the .nodeset even started LN at
VDD. The same clash sat in the loop copies (bloop) of the AC analysis. Fix: the comparator
outputs in ota_back_loop are CH, CHN, CL and CLN. At tt the gain errors are then 0.50% (k = 1/2)
and 0.45% (k = 1/4) at 5 MS/s with output common modes 0.567 and 0.551 V, and 0.73% and 0.83% at
20 MS/s (schematic). The phase margins fall with the plate no longer held by a logic output:
pm2/pm3 61.5/58.5 deg at speed 0 and 65.4/61.0 deg at speed 1, tt (were 70.5/71.3 and
69.4/69.6). The ota_back_loop lines of the next table were run with the clash; the table
after it has the same bench without it.

Rows after these changes (schematic, bias cell, 25.4 pF references):

| bench, figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mdac1_settle err_pct (%) | 0.042 | 0.133 | 0.024 | 0.035 |
| ota1_loop pm_deg, speed 1 / 0 | 65.5 / 59.9 | 66.4 / 60.4 | 64.9 / 59.9 | 64.8 / 59.2 |
| ota_back_loop pm2/pm3_deg, speed 1 | 69.4 / 69.6 | 69.9 / 69.0 | 73.7 / 71.3 | 69.3 / 68.5 |
| ota_back_loop gain_err2/3_pct, speed 1 | 0.77 / 0.79 | 1.18 / 1.59 | 0.88 / 1.06 | 0.56 / 1.58 |
| cmfb cm_err_mv, stage 1 / k = 1/4 | 9.70 / 3.37 | 13.6 / 12.1 | 4.99 / 5.43 | 1.81 / 21.7 |
| stage_sample err_pos/neg_mv | 0.17 / -0.20 | 0.27 / -0.31 (held start, 12 cycles) | 0.65 / -0.56 | -0.003 / -0.059 (held start, 12 cycles) |

The rows of ota_back_loop and its gain errors with the comparator outputs renamed
(`signoff sim ... ota_back_loop --schematic --at speed=S`, bias cell, 25.4 pF references):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pm2/pm3_deg, speed 1 | 65.4 / 61.0 | 66.0 / 62.0 | 62.8 / 58.6 | 64.8 / 60.2 |
| pm2/pm3_deg, speed 0 | 61.5 / 58.5 | 62.1 / 59.4 | 60.6 / 57.9 | 60.7 / 57.4 |
| gain_err2/3_pct, speed 1 | 0.73 / 0.83 | 1.29 / 1.30 | 0.78 / 0.90 | 0.37 / 0.35 |
| gain_err2/3_pct, speed 0 | 0.50 / 0.45 | 0.73 / 0.71 | 0.59 / 0.57 | 0.37 / 0.32 |
| out_cm2/3_v, speed 0 | 0.567 / 0.551 | 0.554 / 0.545 | 0.556 / 0.551 | 0.576 / 0.538 |

Both loops keep at least 57.4 deg (row limit 55). The k = 1/4 gain error at ss_hot, 20 MS/s
(1.30%, read 20 ns into amplify) is above the 1% that the plan gives stages 4-6, which are not
calibrated; the convert run at ss_hot, which includes it, met the ramp row (1.109 LSB).

## Model

The model (sarvessa/model.py) takes its stage parameters from its own short block runs at each
corner (benches/model.py): stage 1 with the extracted MDAC, a k = 1/2 and a k = 1/4 stage, each
with its real switches, comparators and sub-DAC multiplexer on the bias cell and the clock
generator, loaded by the next stage's sampling network, converting 15 levels side by side; the
comparator step bench for the trip points; and a `.noise` run of the stage-1 loop bench for the
noise estimate. The calibration is the logic model's own, on pairs the model converts through
the capture schedule, and the codes are the macro's ten output bits (a quarter LSB), as in the
transistor benches.

**A stretched amplify phase is no settled value.** Symptom: with the amplify phase stretched to
225 ns, the residue read at its end was 2.4 mV below the value at the sampling instant (24 ns)
for a 0.35 V residue and 0.9 mV above it for -0.04 V, in all three stages alike. Cause: not
isolated; the residue drifts by about 0.7% over a phase nine times the converter's. Fix: the
bench no longer stretches the phase. It reads each residue four times in the tail of the normal
amplify phase (16 to 22 ns at 20 MS/s) and once when the next stage samples, and the fit takes
the static transfer and the linear time constant from those.

**Decisions read as the previous conversion's.** Symptom: the 0.05 V level read d = +1 and the
-0.13 V level d = 0, while their residues (0.100 and 0.138 V) showed d = 0 and -1. Cause: H and L
were read at the rise of the amplify phase, before the latch had decided. Fix: they are read in
the middle of the amplify phase.

**One time constant over the whole phase did not fit.** Symptom: fitted over readings from 6 ns
on, the residues at the sampling instant missed by up to 4-6 mV, and a free slew limit ran to
infinity (an overflow in the fit). Cause: the loop rings (overshoot of 15-27 mV at 6 ns), which a
first-order settling law cannot follow. Fix: only the tail is fitted (readings from 16 ns,
weighted 0.3 against the sampling instant), and the slew limit is the steepest residue slope of
any amplify phase, measured apart.

**Output compression alone left a pattern.** Symptom: with the loop gain falling with the output
(A0 beta / (1 + a v^2)) the fit left 0.75 mV rms with a smooth pattern over the input. Cause: the
gain rises with the input rather than the output, which points at the sampling network. Fix: the
stage takes its input as vin (1 + c vin^2) before the gain (c = 0.015-0.035 /V^2 at 20 MS/s, tt).

**The block runs show sample-to-sample memory that the converter's weights do not.** Symptom:
with two memory terms (1.2% of the previous residue and 2.6 mV per unit of the previous
decision at 20 MS/s, tt; 0.4-0.5% and 0.6 mV at 5 MS/s) the fit residual fell from 0.74 to
0.2 mV rms, but the model's calibration then gave W2 = 31.12 and W3 = 15.75 LSB against the
transistor converter's 30.485 and 15.624, and W1 60.71 against 60.11. Without them the model gives
W2 = 30.485 and W3 = 15.624, the transistor run's to 0.001 LSB, and W1 = 59.92 (-0.31%). Cause:
not isolated. The weights are means over 8 or 16 pairs whose back-end codes are whole LSB, so one
back-end decision moves W3 by 1/8 LSB, and the memory terms shift the capture residues enough to
flip some of them. Fix: the model has no memory term, and the worst fit residual at the sampling
instant (about 1.4 mV at 20 MS/s, 0.7 mV at 5 MS/s, tt) is printed as fit_*_mv.

**The noise run printed an empty figure and exited 0.** Symptom: `onoise_v = ` with no number.
Cause: the stage-1 loop bench's input source has no AC value, so `.noise` did not run, and
ngspice still exited 0. Fix: the source gets `ac 1` in the model's copy of the deck, and the bench
fails on any figure that is missing or not a number.

**The model misses its 47 dB row at 20 MS/s.** Symptom: sndr_cal_20_db 46.88 at tt, 44.62 at
ss_hot and 44.89 at ss_cold (5 MS/s: 47.08, 46.87, 46.98); at ss_cold the calibrated figure is
below the uncalibrated one (46.83). Cause: at 20 MS/s the stages settle to an effective loop gain
of 29-34 dB (gain 1.93-1.96 against 2), against 38-40 dB at 5 MS/s, and stages 4-6 keep their
nominal weights: the rms error left beside quantization (0.289 LSB) and the noise estimate
(0.11-0.13 LSB, above the 0.1 planned) is 0.23 LSB at tt and 0.37-0.39 LSB at ss_hot and
ss_cold, against the 0.15 planned. Calibrated weights come from 8 or 16 pairs whose back-end
codes are whole LSB, so they fit the back end only near the capture levels. Not mended yet. For
comparison, the model gives 47.3 dB without noise on the transistor sine's own record (128 samples, bin 61) at
tt, where the transistors gave 48.59 dB without noise.

| model figure (20 MS/s) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| beta1 (W1), model / transistors, LSB | 59.92 / 60.11 | 58.72 / 58.47 | 60.71 / 60.42 | 60.53 / 61.01 |
| difference | -0.31% | +0.42% | +0.48% | -0.78% |
| W2, W3, model | 30.485, 15.624 | 30.434, 15.498 | 30.656, 15.748 | 30.656, 15.748 |

At ss_hot the noise deck still read the stage-1 outputs (0.123 LSB estimate) rather than
stage 2's sampling capacitors (0.125 LSB at tt, 0.118 at ss_cold). The ff_cold run timed out in its comparator deck (25 minutes, on a machine loaded
with eight other ngspice runs at a higher priority); its figures above are from its stage
records with the tt comparator trips, so its SNDR (47.19 dB at 20 MS/s, 47.61 at 5 MS/s) is not
a sign-off figure. Unloaded, one corner takes 6.5-7.5 minutes with two ngspice processes.

**A halved back-stage tail current did not move the model's SNDR down.** Symptom: with the OTA
tail drawn at l=1u (half its ratio to the VBP reference, so half the tail current in stages 2-6;
the drawn stage 1 unchanged), the model at tt gave sndr_cal_20_db 47.18 against 46.88 on the
design, gains 1.955 against 1.957, and W1 59.98 against 59.92. Cause: at 20 MS/s the back
stages' error is their low effective loop gain, which the tail current hardly changes, and a
change of one capture decision moves the figure by a few tenths of a dB either way. A second slip,
the first-stage common-mode resistors scaled by k instead of 1/k (rcm = 300k*k), took the
k = 1/4 stage's effective loop gain from 33.5 to 31.0 dB (gain 1.944) and the figure only from
46.88 to 46.85 dB (tt, read with the design's comparator trips; the run was stopped before its own
comparator deck ended). Fix: none yet; neither is planted, and a fault aimed at the model row
needs a slip that makes an uncalibrated error (stages 4-6 gain or sub-DAC level) grow by several
percent, on a design whose row passes.

## Loop gain for every code

The corners run showed a stage gain that depends on the code: the OTA's 49-51 dB gives an amplify
loop gain of 37-39 dB, and the old sub-DAC moved the summing-node common mode by -65 mV (d = +-1)
and -135 mV (d = 0), which squeezed the pMOS pair. This section records what was built against
that and what was tried and not built yet.

### Built

- **Common-mode neutral codes.** Each Cs pair is either at the references (p plate VREFP or
  VREFN, n plate the other) or has its p and n plates shorted by a transmission gate whose pMOS
  well sits on a plate. d = 0 puts Csa at +Vref and Csb at -Vref, so the four plates average the
  references' midpoint for every code. VCMO is now taken from that midpoint (a 2 x 20 kohm rppd
  divider between VREFP and VREFN in the bias cell), so stages 2-6, which sample at VCMO, see no
  step either.
- **No previous decision.** The comparator exports two decision-ready outputs from its strongarm
  nodes, and the multiplexer enables its drivers only once both comparators have decided, so the
  plates hold in the first part of amplify instead of taking the previous code's pattern. Forced
  decisions wait for the same readiness, so forced and normal conversions have the same timing.
- **First-stage reset.** A 4 um nMOS (scaled by k) shorts the OTA's first-stage outputs while
  P1R is high. P1R = NOR(CLKB, P2) from the clock generator falls two gate delays after CLK,
  ahead of P1E (four), so the switch's charge lands while the summing nodes are still held.
- **Stage-1 second stage 1.5x wider** (M5-M8 with M5C/M6C, Rc kept). ota1_loop at tt
  (schematic) went from 63.2/58.5 deg to 67.7/63.6 deg (speed 1/0) and mdac1_settle at ss_hot
  (schematic) read 0.097%.
- **Loop breaks for the common-mode loops.** mdac and mdac1 bring the CMFB control node out as
  CMD (the CMFB's output) and CMG (the amplifier's input), and the first stage's common-mode node
  as LGD (the sense resistors' midpoint) and LGG (the load gates); stage and stage1 tie each pair.
  ota1_loop breaks each in turn, and ota_back_loop now simulates the real mdac cell through its
  new FBP/FBN pins instead of a copy of its devices.

### The old OTA's common-mode loops fail their new rows

**Symptom.** ota1_loop with the new breaks (tt, schematic, speed 1): output CMFB loop 43.3 deg at
20.2 MHz, first-stage common-mode loop 19.1 deg at 19.8 MHz, and the output common mode still
6.8 mV off 20 ns after a 64 mV summing-node step (1 mV allowed). **Cause.** The 300 kohm rhigh
pair into the 8 um load gates puts a pole near 13 MHz beside the first stage's own common-mode pole,
with 29 dB of loop gain; the two loops ring together (the 60-80 ns swing seen at ss_hot).
**Fix.** Not built yet: the replacement below is the candidate. The rows stand in
signoff/pending.

### OTA redesign, attempts not built yet

Two iterations were simulated on scratch copies of the cells (schematic, bias cell, real loads,
Middlebrook breaks), and the first was read by a reviewer (AR6-AR11 in the review table).

1. **Self-cascoded first-stage loads, replica common-mode sense, neutralisation.** The replica
   (M9/M10, single fingers of M5/M6 on d1/d2, a pMOS mirror into a load replica that drives the
   load gates) loads the first stage with nothing resistive. OTA gain 57-63 dB, but the loop
   gain stayed at 47.7-49.5 dB at ss_hot (k = 1) and 42-49 dB at k < 1, with 44-51 deg at k < 1.
   The review showed why it looked better than it was: the 22 fF neutralisation was about twice
   the pair's effective Cgd (positive feedback, up to 7 dB of the loop gain), the replica
   starved M5 at k < 1 so the CMFB devices carried the rest and the output common mode sat
   53-148 mV high, the first-stage break left the top load devices closed, and power (2.73 mW in
   six OTAs) and device count (+54 MOS) were over budget.
2. **Ratios fixed, cascoded second stage, 8 fF neutralisation.** M5's current set by ratio at
   every k (replica ratio 15 k2 / (5 k n5)), M7 back at l = 0.5 um, a cascode on M5/M6 (l = 0.3
   um) with a three-device bias, the top load device at l = 1 um, the second stage 1.25x at k = 1.
   Schematic figures over the four corners, both speeds and k = 1, 1/2, 1/4: OTA 66-76 dB, loop
   gain 53.2-62.5 dB at VCMI and +-30 mV (0.7-1.6 dB apart), phase margin 61.7-79.0 deg, output
   CMFB loop 81-99 deg; stage-1 residue within 0.11% at 20 ns at every corner; OTA 0.77 mW at
   k = 1, about 2.74 mW analog in all (an estimate). Open before it can be built: 26 MOS a cell
   (90 more in the converter, against a simulation cost that must not grow), a second operating
   point in the AC bench at ss_cold, speed 1, k = 1 (tail VSD 0.02 V), the CMFB devices left with
   1-6 uA at k = 1/4, speed 0, the summing-node step still 1.5-5.7 mV off at 20 ns at tt and
   ss_hot, a disturbed first conversion after start-up at ss_cold, and a review of the cascode.

Device sizes of the second iteration at k = 1 (w/l in um, fingers), for the next step:

| device | size | role |
|---|---|---|
| M0, M1/M2 | 40/0.5, 8 | tail, pair |
| XCN1/XCN2 | cap_cmim 2.31 um square (8 fF) | neutralisation, just under the pair's 10 fF effective Cgd |
| M3C/M4C over M3/M4 | 64/1, 8 over 4/1, 2 | self-cascoded loads, gates on lg |
| M9/M10, M9K | 1.1/1, 2.2/0.3 | half-finger sense of M5 at M5's VDS |
| M12/M13, M11C/M11 | 2.5/0.5, 11.4/1 over 0.71/1 | mirror, load replica at rho = 0.18 |
| M5/M6, M5K/M6K | 41.8/1 and 41.8/0.3, 19 | second stage 1.25x, cascode |
| M5C/M6C, M7/M8 | 6.25/0.5, 2; 87.5/0.5, 10 | CMFB devices, output sources (17.5 x 1.25 the reference) |
| MPB, MNB, MNB2 | 1/0.5, 0.36/0.3, 0.3/2.5 | cascode bias, M5K's VGS plus about 0.25 V |
| Rc, Cc | rppd 1 x 13.4 (3.5 kohm), 15.6 um square (0.37 pF) | compensation |

### Sub-DAC coding, ready outputs, resets and VCMO

Figures here are schematic runs at the four locked corners, from scratch decks of stage 1 and a
k = 1/4 stage on the bias cell, the clock generator and references through 50 ohm, unless the
note names a project bench.

**A plain inverter would read two decisions.** Symptom: the first ready inverters on AP/AN had
their trip at 0.52-0.57 V at every corner even when skewed 3:1, and in a transient both strongarm
nodes droop together to 0.52-0.55 V (ss_cold, ff_cold) before they part, so both ready outputs
could rise at once. Cause: the trip of a short-channel inverter does not go below about Vtn plus
a little. Fix: each ready pull-up is sourced from the opposite latch node, so it conducts only
once AP and AN are a threshold apart. The two outputs now overlap by at most 5 mV.

**Stronger reset gates cut the non-overlap gap.** Symptom: with sg13g2_nor2_2 for P1R and P2R the
gap fell to 0.28 ns at ff_cold, under the 0.3 ns the plan allows. Cause: their inputs load CLKB and
CLK, which sit in the path of every phase. Fix: sg13g2_nor2_1; the gaps and early phases are as
before (0.328 ns at ff_cold), and P1R falls 0.10-0.17 ns ahead of P1E.

**Plates took 3 ns to reach 1%.** Symptom: with the multiplexer and stage 1's switches into Cs
and the summing nodes held, the plates on the references reached 1% of their step 2.9-3.1 ns
after the last comparator was ready at ss_cold. Cause: the reference switches (4u nMOS, 8u pMOS)
gave a time constant of about 0.5 ns with the plate's own junctions and wells. Fix: twice the
width (8u and 16u at stage 1, scaled with cu in mdac): 1.64-1.85 ns at ss_cold, 0.90-1.02 ns at
ff_cold. In a converting stage the last millivolts then follow the amplifier's own settling.

**VCMO rippled by 10-16 mV.** Symptom: VCMO decoupled to VSS (3.75 pF) sat 8-11 mV off the
references' midpoint when P2 rose at tt and ff_cold, with peaks of -25 and +19 mV. Cause: each
phase's Cf plates and CMFB caps take their charge from VCMO, and 3.75 pF holds it poorly. Fix: two
7.35 pF caps from VCMO to VREFP and VREFN, which also make it follow the midpoint at power-up:
within -2.9 and +1.3 mV at tt.

**A bench start from .ic did not hold.** Symptom: in the scratch deck VREFN started at 1.08 V and
VCMO near 0 V although both had .ic values, and the first conversions were a start-up. Cause:
the kit's cap_cmim has an internal node behind 55 mohm, which uic starts at 0 V, so the first
step redistributes the charge of every decoupled node. Fix in the scratch decks: twelve warm-up
cycles. The project's benches that start from .ic behave the same way.

### Stage-1 layout and benches after the change

**The reset switch coupled the first-stage outputs.** Symptom: with the d1 and d2 stubs of the
reset switch side by side, extraction put 17.8 fF between d1 and d2. Cause: the stubs of one
finger run in parallel over its whole height. Fix: one finger each side of the axis beside the
loads, the d1 and d2 stubs at opposite ends with RST between them: 5.5 fF, and RST couples
0.76 fF to each output and 0.004 fF to SN.

**A conditional parameter stopped LVS.** Symptom: signoff's LVS of mdac1 could not size the
second-stage devices once ota.spice set k2 with a `? :` expression. Cause: the LVS reads device
sizes as plain arithmetic. Fix: a cell parameter s2 (1 by default, 1.5 from mdac1) multiplies
the second stage.

**The stage sequence read one conversion short.** Symptom: stage_codes.py found 26 conversions
from the first kept one, then, with the index moved, inputs that did not follow the sequence.
Cause: the deck set each level one cycle early, so the opening level was overwritten before it
was sampled. Fix: each level is set 10 ns into the amplify phase before its own sampling phase;
stage_codes.py checks every kept input against the sequence, which is how both slips showed.

**ss_cold settling got worse.** Symptom: mdac1_settle at ss_cold, stage 1 extracted, case A (a
39 mV residue) reads 0.351% (0.207% on the schematic), where the layout before this change read
0.051%; tt, ss_hot and ff_cold read 0.033, 0.221 and 0.017%. Cause: not isolated. The change
moved the start of the sub-DAC step (the multiplexer now waits for both comparators, and the
plates take about 3.6 ns to 1% at ss_cold in a converting stage) and widened the second stage.
Fix: centring stage 1's output common mode (the next note) took ss_cold to 0.224%
(extracted, with tt 0.036, ss_hot 0.221 and ff_cold 0.024%), so the common-mode offset of the
summing node in amplify was most of it; the margin at ss_hot and ss_cold is thin.

**The whole converter stopped 3.7 ns into ss_cold.** Symptom: the convert run at ss_cold (stage
1 extracted) stopped with "timestep too small" 3.7 ns after its uic start; tt, ss_hot and
ff_cold started. Cause: the kit's cap_cmim holds its charge on an inner node behind 55 mohm,
which uic starts at 0 V whatever the outer node's .ic says, so every decoupling cap started
discharged; with VCMO's new caps to VREFP and VREFN the first step pulled the references and
VCMO together hard enough to stall the solver at -40 C. Fix: the convert deck sets the inner
nodes of the reference, VCMO, VCMI and bias decoupling caps to their outer levels; the same run
then passed its first 60 ns.

**Stage 1's output common mode sat 30 mV low at ff_cold.** Symptom: cmfb (stage 1 extracted)
read -30.01 mV at ff_cold against the 30 mV row (tt +1.1, ss_hot +2.7, ss_cold -17.7 mV). Cause:
VCMO is now the references' midpoint, 0.6 V, where it was VDD/2 (0.63 V at ff_cold), and the
switched-capacitor CMFB leaves the output common mode off by however far M5C's gate must sit from
VBN to carry M7's surplus; with the outputs 30 mV lower, M7 carries more and M5C must pull harder.
Fix: stage 1's CMFB devices scale by 1.36 rather than the second stage's 1.5 (6.8 um): +6.3 (tt),
+10.7 (ss_hot), -7.9 (ss_cold) and -20.3 mV (ff_cold), extracted. The stage-1 residue at ss_cold
moved with it, from 0.351% to 0.224%.

**The whole converter stopped at ff_cold, 7.75 us in.** Symptom: a convert run at ff_cold (stage 1
extracted, with stage 1's CMFB devices still at 1.5x) stopped with "timestep too small" 7.75 us
into the run, in the capture (cycle 155 of 274), after 99 "time reversal" reports from the logic's
co-simulation; the ss_cold, ss_hot and sine runs of the same netlist went on. Cause: not found.
Gear integration had run every corner to the end on the netlists before the common-mode change,
and trapezoidal integration had stopped in the same way at ff_cold. Fix: none needed on the
final netlist: with stage 1's CMFB devices at 1.36x the ff_cold run went to the end (convert,
ff_cold, stage 1 extracted: ramp 0.502 LSB, beta1_err_pct 0.123, 199 time reversals, 14.3 s a
cycle beside eight other runs); the cause of the earlier stop was not found.

## Simulation cost of the tail

**The sign-off run no longer fitted in CI's two hours.** Symptom: the clean-clone CI of 377a400
was stopped at its 120-minute limit inside the sign-off run. Cause: the seven convert runs and
the sine fill the eight cores for 65-80 minutes (1213 MOS at 13-15 s a cycle with the cores
shared, 274 and 338 cycles), and every other run waits behind them in the order of the rows, the
project's rows last; that tail had grown to about 450 core-minutes (the model bench with 1e-4
tolerances, mdac1_settle twice as long with the code sequence and run by both configurations, a
20 ps step limit in stage_sample, back_codes), and a planted model fault adds four more model
runs after the spec check. Single runs at tt with seven to ten others on the machine:
mdac1_settle 619 s, model 720 s (stage runs 466 s and 499 s, comparators 242 s), cmfb 645 s,
stage_sample 653 s, back_codes 463 s, power5 808 s, comp_step 261 s, ota1_loop 93 s for both
speeds. Fix: each bench's step limit and tolerance set by a tolerance study of its own figures
(below), the stage-1 code sequence moved out of mdac1_settle into a bench of its own, the
project rows ordered longest first. Trapezoidal integration of the convert run, 25% cheaper a
cycle on older netlists, stopped with "timestep too small" 182 ns into the ss_cold run of this
netlist, so gear stays.

| bench | setting as set | halved | figures as set / halved / before | run time before / after (tt, shared machine) |
|---|---|---|---|---|
| model, stage runs at 20 MS/s | reltol 1e-3 (step limit 0.5 ns kept) | reltol 5e-4 | sndr_cal_20_db 48.830 / 48.825 / 48.816; W1-W3 equal; loop gains s1, k2, k4 37.72, 38.19, 39.50 / 37.73, 38.20, 39.49 / 37.72, 38.19, 39.46 dB | 466 / 323 s |
| model, stage runs at 5 MS/s | reltol 1e-3 (step limit 2 ns kept) | reltol 5e-4 | sndr_cal_5_db 48.596 / 48.591 / 48.584; W1-W3 equal; loop gains within 0.02 dB | 499 / 204 s |
| stage_sample | step limit 0.1 ns | 0.05 ns | worst_mv 0.0394 / 0.0399 / 0.0404 (20 ps) | 653 / 250 s |
| cmfb | step limit 0.5 ns | 0.25 ns | cm_err_mv 6.264 / 6.289 / 6.294 (0.2 ns); cm_err_k4_mv 10.961 / 11.005 / 11.010 | 645 / 410 s |
| comp_step (and the model's comparator run) | step limit 1 ns | 0.5 ns | every trip equal to the 0.2 ns run's (0.39 mV bisection steps) | 261 / 190 s |
| comp_offset | step limit 1 ns | (0.2 ns) | offset_mv 5.968 and -10.032 (seeds 1 and 2) and the latch delays equal to the 0.2 ns run's | 43-45 / 28-35 s |

mdac1_settle without the sequence reads the same residue error (0.0365% at tt) in 165 s on a
quiet machine; stage1_codes, the sequence on its own, took 600-657 s a corner beside eight to
twelve other runs and reads a spread between codes of 0.023-0.046% over the four corners
(project row stage1_code_spread, at most 0.2%).

The step limit of the model's stage runs is not loosened: at 1 ns it moved the k = 1/4 loop-gain
fit by 1.4 dB and the stage-1 settling time constant by 10%, and reltol 1e-3 with a 2 ns limit
moved W1 by 0.4 LSB.

**A planted fault for the model bench.** Symptom: the first faults tried either left the model
rows met or stopped the bench, and signoff counts a stopped bench as no catch. Removing the
pMOS halves of the back stages' plate shorts (the shorts then an nMOS alone) made the model's
stage fit refuse the k = 1/2 chain at ss_cold (one code's loop gain 25 times another's); the
same pMOS 10 or 4 times narrower moved model_sndr_20 at ss_cold by 0.24 dB only (47.99 against
48.23); the summing-node switches tied to VCMO in place of VCMI made the fit refuse at tt. Cause:
the shorts are either open or complete within the amplify phase, with little between, and a
summing node at 0.6 V leaves the pMOS pair no headroom. Fix: the planted fault is the comparator's
reference capacitor sized from crn in place of cin (tests/faults/model_comparator_reference.patch):
every threshold falls to 62.5%, the stage comparators stay inside the redundancy, the flash trips
move by about 75 mV, and the model reads 46.30 dB at tt (model bench, schematic), where the model
bench reads its comparator trips.

## Documents

**The output word behind the figures.** Symptom: the pin tables described DF1 and DF0 only as
two fractional bits below D0, and no results table said which word the ramp, sine and model
SNDR figures are computed on, so a receiver taking the 8 corrected bits D7..D0 alone would
expect the same figures. Cause: the 10-bit output X (review row R1) reached the logic and the
benches, which all read D7..D0 with DF1 and DF0, but not the documents. The back end resolves
about one LSB, so X already carries close to the 8-bit quantization noise (1/12 LSB²), and
rounding X down to whole LSB adds (1 - 1/16)/12 LSB² more, about 3 dB of SNDR. Near Nyquist
that takes the model's 48.2-48.9 dB at 20 MS/s (model bench, four corners, schematic) below
47 dB. Fix: the README, the datasheet's pin table and Performance section, and the row
descriptions that doc/plots.py writes into performance.md name the word X (D7..D0 DF1 DF0).

**Common-mode loop margins quoted from the schematic.** Symptom: signoff/pending, the README
and review row AR4 gave cmfb_loop_phase_margin, cm1_loop_phase_margin and cm_step from ota1_loop
runs on the schematic cell, while the rows are judged with stage 1 extracted. At 20 MS/s the
extracted cell reads lower: the output CMFB loop 23.7-44.7 deg over the corners against 34.8-50.8
(lower at each corner), and the first-stage loop a worst of 9.1 deg against 14.9. Cause: the
figures of the schematic runs made for the amplifier change stayed in the documents once the
rows were judged on the extracted cell. Fix: the rows quote ota1_loop with stage 1 extracted at
the four corners (`signoff sim signoff/sarvessa.toml ota1_loop --corner C`, one corner at a
time). The bench holds d = +1 in the amplify phase, so the other two codes' loops are not broken
there.

## Sign-off run time

**The sign-off run overran CI's two hours again.** Symptom: the clean-clone CI of 38833ad took
127.7 minutes on the eight-core machine (sign-off 7158 s, faults 466 s), over the 120 minutes
allowed, with only documents changed since a run of 115.5 minutes there. Cause: the run is bound
by processor time, so its end moves with the machine's speed on the day. The seven convert runs
(274 cycles each) and the sine (338 cycles) hold all eight of signoff's run slots for 75-97
minutes at 15.7-17.3 s a cycle, the block benches behind them come to about 16,500 core-seconds,
and the flow and power5, which the order of the rows starts about 80 minutes in, end last. A
profile of the convert deck (perf, four cycles at tt) puts 70% of the time in the kit's PSP
evaluation (psp103.osdi and its pow, log and exp), and three quarters of the 160-240 timepoints
of a cycle fall in the 3 ns after each clock edge, so neither the step limit nor the logic's
co-simulation is where a cycle's cost lies. Fix: less processor time for the same figures.

- The whole-converter decks (convert, sine, power5) and the model's stage runs use KLU. It takes
  exactly the steps of Sparse 1.3 on these netlists: 20 cycles of the convert deck at tt gave the
  same 17,351 Newton iterations, 4,309 timepoints and logic record, in 257 s against 305 and
  321 s (four runs on the machine). The full convert run at tt gave the same logic record,
  259,050 iterations and figures (ramp 0.5024 LSB, W1 61.339, beta1_err_pct 0.441) at 15.30 s a
  cycle against 16.87 s with Sparse 1.3 beside it, and the model bench at tt gave every figure
  equal, with its 20 MS/s stage run at 186 s against 208 s. The small block decks gain nothing from it
  (comp_step 233 s against 228 s), so they keep Sparse 1.3.
- Five block benches run at reltol 1e-3 in place of the configuration's 1e-4, each by a tolerance
  study at tt (below, with reltol and the step limit halved together). comp_step was tried the
  same way and stays as set: at 1e-3 two of its fourteen trips moved by one bisection step
  (0.39 mV) against the halved run, which equals the run as set.
- power5 stops with its last sample, because it reads only the supply: 28 cycles in place of 36,
  0.919 mW at tt over its 16 samples.
- The flow uses eight threads, so that its router takes the cores that free up at the end of the
  run. Beside two to four simulations it took 15.3 minutes with eight threads as with four, with
  the same slack (0.3601 ns slow, 0.0944 ns fast), no violation, 8691 cells.
- The bench time-outs are twice the times of the sign-off run of 38833ad (convert 170 minutes,
  sine 200).

| bench | set | halved | figures set / halved / reltol 1e-4 as before | run time before / after (tt, 10-20 simulations on the machine) |
|---|---|---|---|---|
| stage1_codes | reltol 1e-3, 0.5 ns | 5e-4, 0.25 ns | gain error 1.2625 / 1.2643 / 1.2670%, spread 0.0231 / 0.0237 / 0.0231% | 452-473 / 229 s |
| back_codes | reltol 1e-3, 0.2 ns | 5e-4, 0.1 ns | k2 1.2083 / 1.2064 / 1.2153%, k4 1.1026 / 1.1039 / 1.1091%, spreads within 0.001% | 541-593 / 372 s |
| mdac1_settle | reltol 1e-3, 0.2 ns | 5e-4, 0.1 ns | err_pct 0.03646 / 0.03572 / 0.03649 | 299-319 / 192 s |
| stage_sample | reltol 1e-3, 0.1 ns | 5e-4, 0.05 ns | worst_mv 0.0348 / 0.0372 / 0.0394 | 359-361 / 221 s |
| cmfb | reltol 1e-3, 0.5 ns | 5e-4, 0.25 ns | cm_err_mv 6.177 / 6.259 / 6.264, cm_err_k4_mv 10.865 / 10.975 / 10.961 | 603-604 / 279 s |

back_codes keeps its 0.2 ns step limit: at 0.5 ns (reltol 1e-3) k4 read 1.0834%, 0.02% from
every other run. mdac1_settle is run by both configurations, so the change counts twice.

What is left is the long runs themselves: about 2260 cycles of the whole converter, near 34,000
core-seconds (71 minutes of the eight cores) before any block bench, so the 75 minutes aimed at
for CI cannot be reached with these rows on this machine.
