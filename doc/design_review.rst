Design review
=============

The plan was reviewed before any circuit existed (DR1-DR12, then R1-R4), and again after the first
converter had run on transistors at every corner (CR1-CR9, cases found by simulating the netlists on
their real neighbours). The changes those cases brought to the plan (a 3 kohm reference chain,
25.4 pF of reference decoupling, the comparator's P1B port, switch wells on their plates, the
stage-1 MDAC's FBP/FBN pins) were read against the specification by a reviewer who had no part in
them, after they were built (RV1, RV2). BF1 is a fault of a bench found while chasing a circuit
result. The amplifier change after the corners (one common mode for every code, loop gain,
common-mode loops) was reviewed before it was built (AR1-AR5); the first OTA candidate was read
by a reviewer who had no part in it (AR6-AR11), LG1-LG6 are the cases that led to the change, LG7-LG8 the sign-off run time and the model fault that followed it, LG9 the run time again, and DC1 a fault of the documents. Each row gives the failing case, its severity, the fix or the reason for none,
and the run that covers it with what that run gave. A result marked open is also in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 20 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - DR1
     - correction summed the comparators' decisions, not the applied ones
     - high
     - applied decision (forced value when forced) used by correction and engine
     - logic bench case "comparator disagrees with force"; convert at tt
     - logic bench: 0 mismatches with a disagreeing comparator; the planted comparator-decision fault gives 84,831 (faults check); convert (schematic): calibrates at every corner and mismatch sample with W1 = 51.9-62.1 LSB (60.33 at tt)
   * - DR2
     - e/256 truncated at 10 fractional bits, W settles in a 0.25 LSB band
     - high
     - 18 fractional bits, seeded starts, 2048 updates a stage
     - logic bench case "known gains" (weight within 1/64 LSB of the exact mean)
     - logic bench, known gains: W1 +0.0031, W2 +0.0026, W3 -0.0015 LSB from the exact pair means (limit 1/64)
   * - DR3
     - cycle-exact replay could not give a calibrated ramp
     - high
     - record at the d_cosim boundary, replay in three segments
     - convert and sine fail on a force-output difference; replay test with a planted one-cycle offset
     - tests/test_replay.py catches a one-cycle offset; convert (schematic): force_mismatches = 0 in all seven convert records (replayed after the time-zero fix)
   * - DR4
     - no fixed level set reaches stage 3's interval
     - high
     - offered levels over the span, first 8 in-interval pairs kept, CALERR
     - convert prints pairs per stage; logic bench extremes case
     - logic bench extremes: stage 3 keeps 8 of 10-14 usable, stage 2 8 of 8-10; convert (schematic): 16/8/8 pairs and CALERR low at every corner and mismatch sample
   * - DR5
     - full-scale ramp clipped with +10 mV offset
     - medium
     - ramp over ±(Vref - 4 LSB), sine at -0.5 dBFS
     - convert prints offset_mv and clipped
     - convert (schematic): offset -1.7 mV at tt, -1.6 to -1.8 mV at the corners, 3.7/-7.1/-4.4 mV with mismatch; no ramp sample clipped
   * - DR6
     - VCMI ≠ VCMO with a shorted Cf
     - medium
     - Cf output plate and OTA outputs to VCMO, summing plates to VCMI
     - mdac1_settle prints vsum_cm_mv
     - mdac1_settle, tt, schematic: vsum_cm_mv = 293.8 (VCMI 300 mV); ota1_loop at ss_cold, schematic: pm_deg 72.9 / 67.4 (speed 1 / 0)
   * - DR7
     - asynchronous CAL put pairs across a level change
     - high
     - levels timed from BUSY, guard conversion per level
     - logic bench cases "level change early" and "late"
     - logic bench: level change one conversion early and late, 0 mismatches; a change outside the guard moves W1 by 3.5 LSB
   * - DR8
     - ramp budget left out stages 4-6 and flash offsets
     - medium
     - budget rebalanced; back-stage gain error ≤ 1% at 20 ns
     - ota_back_loop prints gain_err2_pct, gain_err3_pct
     - ota_back_loop, tt, schematic: gain_err2_pct 0.63, gain_err3_pct 0.74 at speed 1
   * - DR9
     - stage-1 settling with 200 MHz and 55° misses 0.25%
     - high
     - timing split; PM ≥ 65° and GBW ≥ 250 MHz targets
     - ota1_loop pm_deg, ugf_mhz; mdac1_settle err_pct
     - ota1_loop, schematic: pm_deg 67.9 and ugf_mhz 78.7 at tt, speed 1; worst pm_deg 60.5 (ff_cold, speed 0); mdac1_settle err_pct 0.034 at tt, worst 0.153 at ss_cold
   * - DR10
     - verification time of 1,600 PSP instances
     - high
     - ≤ 900 MOS, start from the operating point, measure s/cycle
     - convert prints s_per_cycle; README gives CI wall time
     - 986 MOS instances; the long runs start from initial conditions (uic) and warm up for 12 cycles, since the operating point does not converge; 17.3-18.3 s a 50 ns cycle at eight runs in parallel; clean-clone CI 102 minutes (README, Simulation cost)
   * - DR11
     - model SNDR budget mixed peak and rms
     - medium
     - rms budget at -0.5 dBFS
     - model bench: prints quantization, noise estimate and the rest in LSB rms beside each SNDR at -0.5 dBFS
     - covered by the model bench; the rest is 0.23 LSB rms at tt, 20 MS/s, over the 0.15 planned (model_sndr_20 open)
   * - DR12
     - "Cs and Cf each 0.4 pF" gives gain 1 non-flip-around
     - high
     - 0.4/0.2/0.1 pF is the unit; Cs = 2 units
     - mdac1_settle prints gain
     - mdac1_settle, tt, schematic: gain = 1.987
   * - R1
     - rounding X to whole LSB adds up to 0.5 LSB peak, 0.289 LSB rms
     - high
     - output carries two fractional bits below D0 (DF1, DF0); rows measured on all ten
     - logic bench clip case; convert and sine read the 10-bit word
     - logic bench over-range case clips to 0 and 1023; the rows read the 10-bit word
   * - R2
     - 16 levels give stage 3 at most 7 in-interval pairs
     - high
     - stage 3 offered 28 levels, 180 conversions a speed
     - logic bench extremes case (gains 1.9 and 2.0, offsets ±9 mV); convert pairs3
     - logic bench extremes keep 8 stage-3 pairs from 10-14 usable; convert (schematic): 8 stage-3 pairs kept at every corner and mismatch sample
   * - R3
     - settling compared with the end of its own 24 ns phase hides slow tails
     - medium
     - final value from a second amplify phase stretched to ≥ 200 ns
     - mdac1_settle err_pct
     - mdac1_settle err_pct 0.034 (tt) to 0.153 (ss_cold), schematic, against the stretched phase
   * - R4
     - a 1 us supply ramp can start a core whose start-up is inadequate
     - medium
     - second bias_start run from the zero-current state with VDD steady
     - bias_start prints t90_us for both runs
     - bias_start, schematic: t90_us 0.77 (ramp) and 0.002 (zero state) at tt; worst 0.92 at ss_cold
   * - CR1
     - CMFB refresh at ss_cold: the refresh pMOS with its well at VDD is about 500 kohm at 0.57 V, so the stage-1 output common mode sat 119-189 mV under VCMO (the k = 1/4 stage -152 mV)
     - high
     - refresh pMOS wells on VCMO and 2 um wide; the P2 transfer gates' pMOS wells on their capacitor plates and 1 um wide
     - cmfb (stage 1 and a k = 1/4 stage on the bias cell, every corner); convert prints each stage's residue common mode against VCMO
     - cmfb, ss_cold, schematic: -133.5 mV before, -2.8 mV after (k = 1/4: -109 to +5.5 mV); worst 15.1 mV (stage 1, ss_hot) and 22.1 mV (k = 1/4, ff_cold)
   * - CR2
     - The bias cell gives 7.59 uA at ss_cold against 10.34 at tt, and mdac1_settle on the bias cell read 0.63% there
     - medium
     - no change to the current: the earlier 0.63% took the final value after the next stage's early phase had kicked the residue (the bench now reads it 223 ns into the stretched phase); the remaining error at tt and ss_hot came from the reference decoupling's recovery, so the decoupling went from 50.8 to 25.4 pF
     - mdac1_settle on the bias cell, every corner
     - mdac1_settle, stage 1 extracted, CI run of the landed circuits: tt 0.105%, ss_cold 0.051%, ff_cold 0.099%; ss_hot 0.292% misses (open, signoff/pending); with 50.8 pF it read 0.361/0.725/0.292/0.275%
   * - CR3
     - VCMO and VCMI from unbuffered 25 kohm dividers drift under the switched-capacitor load; in the whole converter VCMO sat 100-180 mV high (0.70 V at tt, 0.75 V at ss_cold)
     - high
     - a 3 kohm rppd chain (0.15 mW at tt) in place of the 25 kohm rhigh chain
     - convert prints vcmo_err_mv and vcmi_err_mv over the capture and the ramp; bias_start prints the references 0.65 us after the supply ramp
     - convert, ss_cold, schematic, 25 kohm chain: vcmo_err_mv 191.6, vcmi_err_mv 99.3, ramp 7.29 LSB; with the 3 kohm chain and the other fixes (sign-off run, stage 1 extracted): vcmo_err_mv 7.1 (tt), 11.0 (ss_hot, just over the plan's 10 mV), 9.4 (ss_cold), 3.7 (ff_cold), and the ramp 0.917 LSB at ss_cold
   * - CR4
     - The stage 2-6 sampling gate is 10.9 kohm at 0.6 V at ss_cold (pMOS well at VDD), so stage 2 sampled 8-9 mV short of a 0.28 V residue
     - high
     - pMOS well on the capacitor side, 8/16 um at cu = 0.2 pF with widths following cu (1.86 kohm at ss_cold)
     - stage_sample (stage 2 sampling the stage-1 residue through the real switch), every corner
     - stage_sample, schematic: ss_cold -9.28/+7.96 mV before, +0.24/-0.70 mV after with the same start; with the CMFB control nodes started at VBN 0.65/-0.56 mV at ss_cold and 0.17/-0.20 mV at tt; with every node that has no DC path held for the operating point (stage 1 extracted, twelve cycles) worst_mv 0.060 (tt), 0.083 (ss_hot), 0.434 (ss_cold), 0.066 (ff_cold) against the project row stage_sample_error, at most 1 mV
   * - CR5
     - The comparator input switches were nMOS only (212 kohm at 0.65 V, 1.76 Mohm at 0.7 V at ss_cold), so a full-scale step left the trip point up to 100 mV off
     - high
     - transmission-gate input switches and bottom-plate short, with a P1B port from the parents; reference capacitors at 1.09 times the ratio
     - comp_step (full-scale steps from both ends to each threshold at the real common mode, every corner); comp_offset, 30 seeds
     - comp_step, schematic: worst trip error 4.9 mV (tt), 4.5 (ss_cold), 4.9 (ss_hot), 5.3 (ff_cold), against at least 99.8 mV before at ss_cold; comp_offset sigma 10.04 mV at tt (limit 15)
   * - CR6
     - mdac1_settle stepped a 40 mV residue only, so slewing was never judged
     - medium
     - cases C (+0.39 V, d = +1) and D (-0.39 V, d = -1) added; err_pct is the worst case
     - mdac1_settle, every corner
     - mdac1_settle, schematic: cases C and D at most 0.065% at every corner
   * - CR7
     - signoff/pending missed power_5 (no bench), the model's uncalibrated rows, and the rows still judged on the schematic
     - medium
     - power5 bench built (a 5 MS/s run of the whole converter); the missing rows listed
     - power5 at tt; signoff/pending
     - power5, tt, schematic: 0.733 mW (stretch limit 2.5 mW)
   * - CR8
     - tests repeated the mismatches and unknown_outputs figures that signoff judges; the CAL-hold replay test ignored vvp's exit code; offset, gain and clipping had no known-answer test
     - low
     - the two tests removed; the CAL-hold test checks vvp's exit; offset, gain and clipping moved into measure with known-answer tests
     - make test
     - tests/test_measure.py: offsets and gains in both signs, clipping at both ends, garbled inputs refused
   * - CR9
     - The README's converter figures came from records re-analysed after a fix, not from a run of the commit that landed
     - medium
     - the results table is taken from the clean-clone CI run of the commit that lands, each figure naming bench, corner and netlist
     - README, Results
     - README figures from the clean-clone sign-off run of commit 74be72a, whose circuits, benches and configurations are those that land (later commits change documents only); the run of c14416c before it gave the same figures
   * - RV1
     - With 25.4 pF of reference decoupling the residue_settling row holds only for reference sources of up to about 65 ohm a pin: at ss_hot, schematic, case A reads 0.133% at 50 ohm, 0.186% at 60 ohm and 0.370% at 75 ohm (a 12.7 pF decoupling read 0.138% and 0.114% at 50 and 75 ohm)
     - medium
     - the reference source impedance is stated as at most 50 ohm a pin (README, Pins), which the benches use; a single 12.7 pF unit, nearly independent of the source, is the alternative once comp_step and the back-stage gain error have been rerun with its deeper dip
     - mdac1_settle at 50 ohm, every corner; review runs at 60 and 75 ohm (scratch, not kept)
     - open: the maximum is stated; the 12.7 pF alternative is not built
   * - RV2
     - The bias cell with the 3 kohm reference chain takes 0.152 mW at tt and 0.181 mW at ff_cold against the plan's 0.1 mW line; no limit fails (power_20 is far under 5 mW)
     - low
     - the plan's bias line reads 0.15 mW at tt; a 6 kohm chain would halve it and, from the 1.6 mV shift measured on the blocks, still hold the references within 10 mV, which is not yet shown on the whole converter
     - bias_start prints power_mw; sine prints power_mw
     - bias_start, tt, schematic: 0.152 mW
   * - BF1
     - ota_back_loop's stage copies wired the low comparator's complementary output to LN, the net of the next stage's Cs plate, so a logic output held the plate and, through the closed sampling switch, the OTA output (35 uA out of OUTN in amplify at tt, 5 MS/s); the AC loop copies had the same clash. It read as a back-stage collapse at 5 MS/s (gain errors up to 68%, output common mode 0.05-0.17 V) and raised the phase margins by up to 13 deg
     - high
     - comparator outputs renamed CH, CHN, CL, CLN in the bench; no circuit change (the stage cell names its nets apart)
     - ota_back_loop, every corner, both speeds
     - schematic: pm2/pm3 at least 60.6/57.4 deg; gain errors 0.32-0.73% at 5 MS/s and 0.35-1.30% at 20 MS/s (ss_hot k = 1/4 above the plan's 1%); output common mode 0.54-0.58 V at 5 MS/s
   * - AR1
     - a 45 dB loop-gain floor leaves 0.56% static gain error; with only d = 0 neutral the codes differ by 0.16-0.23%
     - high
     - every code common-mode neutral (the unused pair's plates shorted through a gate with its pMOS well on a plate); loop gain at least 50 dB at every code
     - back_codes (per-code gain, spread), ota1_loop and ota_back_loop (loop gain at VCMI and +-30 mV)
     - codes agree: spread 0.003-0.19% (back_codes, four corners, schematic); loop gain still 36.5-42 dB with the summing nodes at VCMI and +-30 mV (ota1_loop, ota_back_loop, four corners, both speeds, schematic), so the gain row is open: the OTA redesign is not built (doc/design-notes.md)
   * - AR2
     - the zero code is neutral only at a 0.6 V sampled common mode; stages 2-6 sampled at VDD/2
     - high
     - VCMO from the references' midpoint (2 x 20 kohm rppd between VREFP and VREFN, split decoupling)
     - back_codes and mdac1_settle print the summing-node common mode per code; mdac1_settle, cmfb and bias_start print VCMO against the midpoint
     - summing-node common mode within 8.2 mV of VCMI for every code (back_codes, four corners, schematic); the sub-DAC designer's stage-1 runs read 7.4-13.2 mV 5 ns into amplify against 57-126 mV before
   * - AR3
     - the multiplexer applied the previous decision's pattern first (2.6 mV of residue per unit of the previous decision)
     - high
     - comparator ready outputs; the multiplexer enables its drivers only once both comparators have decided, forced decisions included
     - back_codes and mdac1_settle print the residue after each previous decision (memory_lsb); submux bench
     - memory at most 0.0021 LSB input-referred at every corner (back_codes, schematic); submux table met at four corners
   * - AR4
     - no row checked the common-mode loops; the 300 kohm first-stage loop rang with a 60-80 ns period
     - high
     - loop-break pins CMD/CMG and LGD/LGG on mdac and mdac1; AC breaks and a 65 mV summing-node step in ota1_loop as project rows
     - ota1_loop: cmfb_loop_phase_margin, cm1_loop_phase_margin, cm_step
     - open, figures in signoff/pending (ota1_loop at four corners, stage 1 extracted); the replacement first-stage sense is not built
   * - AR5
     - a 1.5x stage-1 second stage makes that OTA about 0.75 mW
     - low
     - the OTA's power line restated; analog at most 3.0 mW at 20 MS/s
     - sine prints power_mw
     - see the README results (sine, tt)
   * - AR6
     - first OTA candidate: the replica sense made M5's current scale with k while M7 scaled with sqrt(k), so the CMFB devices sank the rest and the output common mode sat 53-148 mV high at k < 1
     - high
     - second candidate sets M5's current by ratio at every k
     - candidate benches (scratch)
     - second candidate: CMFB control within -28 to +36 mV of VBN; not built
   * - AR7
     - first candidate: at ss_hot, k = 1/4, M7 out of saturation at +-0.2 V a side (VSD 0.197 V against VDSsat 0.218 V), the top load in triode
     - high
     - follows from AR6; second candidate
     - candidate benches (scratch)
     - second candidate: M5K 0.14 V against 0.18 V VDSsat on the low side at ss_hot; not built
   * - AR8
     - first candidate over-neutralised: 22 fF against the pair's 10-16 fF effective Cgd; up to 7 dB of its loop gain was positive feedback
     - medium
     - 8 fF, under-neutralised at every corner, cap corner and 2% mismatch
     - candidate benches (scratch)
     - second candidate: effective feedback factor stays under-neutralised in every case tried; not built
   * - AR9
     - the first candidate's first-stage loop break left the top load devices closed
     - medium
     - break at one node carrying every load gate (LGD/LGG pins)
     - ota1_loop cm1 break
     - built for the present OTA (its resistor midpoint against the load gates)
   * - AR10
     - first candidate: six OTAs 2.73 mW, analog about 3.43 mW at 20 MS/s, tt
     - high
     - second candidate 0.77 mW at k = 1
     - candidate benches (scratch)
     - second candidate about 2.74 mW analog (estimate); not built
   * - AR11
     - device count: +54 MOS for the first candidate, +90 for the second, beside +182 for the built sub-DAC, ready and reset changes (1213 MOS)
     - high
     - none yet: the simulation cost is measured and reported (README)
     - convert prints s_per_cycle
     - see the README's simulation cost
   * - LG1
     - stage gain depended on the code (3.1-3.9% low for d = 0, 1.4-2.2% for d = +-1 at ss_hot), which no weight corrects
     - high
     - AR1, AR2; the model fits a loop gain for each code
     - back_codes and stage1_codes (per-code gain; project rows back_stage_gain_k2/k4, stage1_code_spread); model prints loop_gain_*_n/z/p
     - per-code loop gains of stage 1 within 0.5 dB (model, tt and ss_hot, schematic); model_sndr_20 48.87 dB at tt and 48.64 dB at ss_hot (schematic)
   * - LG2
     - 0.5-0.7% of the previous residue reached the next conversion through the unreset first stage
     - high
     - first-stage outputs shorted in P1 (P1R), released before P1E
     - back_codes and stage1_codes memory figures
     - see AR3
   * - LG3
     - ota_back_loop converted d = +1 only, each input after itself, on a copy of the mdac's devices: it read 0.73% where the model's sequence gave 1.45%
     - medium
     - ota_back_loop simulates the real mdac cell (FBP/FBN pins); back_codes converts every code after every decision with unequal levels
     - back_codes (project rows back_stage_gain_k2/k4)
     - open: 1.03-1.83% at the four corners (schematic) against 0.5%, from the 36.5-42 dB loop gain
   * - LG4
     - the model read a compression at ss_cold that moved its SNDR to 45.0 dB
     - medium
     - none specific: rerun after the common-mode changes
     - model at ss_cold
     - see the README results
   * - LG5
     - signoff/mdac1.toml listed the environment cells without layout, so the row was judged on the schematic
     - medium
     - only the drawn mdac1 listed; mdac1_settle includes its environment from cells/
     - mdac1 configuration
     - the settling row is judged on the extracted cell
   * - LG6
     - make convert on a fresh clone stopped for want of the layout and would start the mismatch samples
     - medium
     - convert depends on the layout, runs one calibrated conversion at tt (--samples 0) and prints progress lines
     - tests/test_makefile.py (make -n convert on a clean tree)
     - test passes
   * - LG7
     - the clean-clone CI of 377a400 hit its 120-minute limit inside the sign-off run: the tail behind the eight long runs had grown to about 450 core-minutes
     - high
     - step limits and tolerances of the model's stage runs, stage_sample, cmfb, comp_step and comp_offset set by tolerance studies; the stage-1 code sequence moved from mdac1_settle (run by both configurations) into stage1_codes; project rows ordered longest first; the flow on four threads; trapezoidal integration tried and dropped (it stopped at ss_cold)
     - .ci/run on a clean clone (wall time in the README)
     - see the README's simulation cost
   * - LG8
     - no planted fault showed that the model rows can fail; the first candidates either left them met or made the model's stage fit refuse, which is no catch
     - medium
     - tests/faults/model_comparator_reference.patch (the comparator's reference cap sized from crn): model_sndr_20 46.30 dB at tt
     - faults check (spec:model_sndr_20)
     - caught at tt in a model run of the patched copy; the sign-off run's faults check
   * - LG9
     - the clean-clone CI of 38833ad took 127.7 minutes, over its 120, with only documents changed: the run is bound by processor time
     - high
     - KLU in the whole-converter decks and the model's stage runs; reltol 1e-3 in stage1_codes, back_codes, mdac1_settle, stage_sample and cmfb by tolerance studies; power5 stops at its last sample; the flow on eight threads
     - .ci/run on a clean clone; tolerance studies in doc/design-notes.md
     - convert at tt: same record and figures, 15.30 s a cycle against 16.87; block benches 31-54% shorter
   * - DC1
     - documents named no output word for the ramp and SNDR figures; the loop-margin rows quoted the schematic
     - medium
     - README, datasheet and doc/plots.py name the word X; the rows quote ota1_loop on stage 1 extracted
     - tests/test_plots.py
     - test passes; rows open
