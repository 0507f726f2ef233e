# Design review table

The plan was reviewed twice before any circuit existed. The first round found DR1-DR12; the
second found R1-R4. Each line names the test or run that shows the finding handled and what it
gave. A result of "open" means the run exists but the figure is not yet met, or the part is not
built yet; such items are also in signoff/pending.

| ID | failing case (short) | severity | fix | shown by | result |
|---|---|---|---|---|---|
| DR1 | correction summed the comparators' decisions, not the applied ones | high | applied decision (forced value when forced) used by correction and engine | logic bench case "comparator disagrees with force"; convert at tt | logic bench: 0 mismatches with a disagreeing comparator; the planted comparator-decision fault gives 84,831 (faults check); convert (schematic): calibrates at every corner and mismatch sample with W1 = 51.9-62.1 LSB (60.33 at tt) |
| DR2 | e/256 truncated at 10 fractional bits, W settles in a 0.25 LSB band | high | 18 fractional bits, seeded starts, 2048 updates a stage | logic bench case "known gains" (weight within 1/64 LSB of the exact mean) | logic bench, known gains: W1 +0.0031, W2 +0.0026, W3 -0.0015 LSB from the exact pair means (limit 1/64) |
| DR3 | cycle-exact replay could not give a calibrated ramp | high | record at the d_cosim boundary, replay in three segments | convert and sine fail on a force-output difference; replay test with a planted one-cycle offset | tests/test_replay.py catches a one-cycle offset; convert (schematic): force_mismatches = 0 in all seven convert records (replayed after the time-zero fix) |
| DR4 | no fixed level set reaches stage 3's interval | high | offered levels over the span, first 8 in-interval pairs kept, CALERR | convert prints pairs per stage; logic bench extremes case | logic bench extremes: stage 3 keeps 8 of 10-14 usable, stage 2 8 of 8-10; convert (schematic): 16/8/8 pairs and CALERR low at every corner and mismatch sample |
| DR5 | full-scale ramp clipped with +10 mV offset | medium | ramp over ±(Vref - 4 LSB), sine at -0.5 dBFS | convert prints offset_mv and clipped | convert (schematic): offset -1.7 mV at tt, -1.6 to -1.8 mV at the corners, 3.7/-7.1/-4.4 mV with mismatch; no ramp sample clipped |
| DR6 | VCMI ≠ VCMO with a shorted Cf | medium | Cf output plate and OTA outputs to VCMO, summing plates to VCMI | mdac1_settle prints vsum_cm_mv | mdac1_settle, tt, schematic: vsum_cm_mv = 293.8 (VCMI 300 mV); ota1_loop at ss_cold, schematic: pm_deg 72.9 / 67.4 (speed 1 / 0) |
| DR7 | asynchronous CAL put pairs across a level change | high | levels timed from BUSY, guard conversion per level | logic bench cases "level change early" and "late" | logic bench: level change one conversion early and late, 0 mismatches; a change outside the guard moves W1 by 3.5 LSB |
| DR8 | ramp budget left out stages 4-6 and flash offsets | medium | budget rebalanced; back-stage gain error ≤ 1% at 20 ns | ota_back_loop prints gain_err2_pct, gain_err3_pct | ota_back_loop, tt, schematic: gain_err2_pct 0.63, gain_err3_pct 0.74 at speed 1 |
| DR9 | stage-1 settling with 200 MHz and 55° misses 0.25% | high | timing split; PM ≥ 65° and GBW ≥ 250 MHz targets | ota1_loop pm_deg, ugf_mhz; mdac1_settle err_pct | ota1_loop, schematic: pm_deg 67.9 and ugf_mhz 78.7 at tt, speed 1; worst pm_deg 60.5 (ff_cold, speed 0); mdac1_settle err_pct 0.034 at tt, worst 0.153 at ss_cold |
| DR10 | verification time of 1,600 PSP instances | high | ≤ 900 MOS, start from the operating point, measure s/cycle | convert prints s_per_cycle; README gives CI wall time | 986 MOS instances; the long runs start from initial conditions (uic) and warm up for 12 cycles, since the operating point does not converge; 17.3-18.3 s a 50 ns cycle at eight runs in parallel; clean-clone CI 102 minutes (README, Simulation cost) |
| DR11 | model SNDR budget mixed peak and rms | medium | rms budget at -0.5 dBFS | model (not built yet) | open: model not built |
| DR12 | "Cs and Cf each 0.4 pF" gives gain 1 non-flip-around | high | 0.4/0.2/0.1 pF is the unit; Cs = 2 units | mdac1_settle prints gain | mdac1_settle, tt, schematic: gain = 1.987 |
| R1 | rounding X to whole LSB adds up to 0.5 LSB peak, 0.289 LSB rms | high | output carries two fractional bits below D0 (DF1, DF0); rows measured on all ten | logic bench clip case; convert and sine read the 10-bit word | logic bench over-range case clips to 0 and 1023; the rows read the 10-bit word |
| R2 | 16 levels give stage 3 at most 7 in-interval pairs | high | stage 3 offered 28 levels, 180 conversions a speed | logic bench extremes case (gains 1.9 and 2.0, offsets ±9 mV); convert pairs3 | logic bench extremes keep 8 stage-3 pairs from 10-14 usable; convert (schematic): 8 stage-3 pairs kept at every corner and mismatch sample |
| R3 | settling compared with the end of its own 24 ns phase hides slow tails | medium | final value from a second amplify phase stretched to ≥ 200 ns | mdac1_settle err_pct | mdac1_settle err_pct 0.034 (tt) to 0.153 (ss_cold), schematic, against the stretched phase |
| R4 | a 1 us supply ramp can start a core whose start-up is inadequate | medium | second bias_start run from the zero-current state with VDD steady | bias_start prints t90_us for both runs | bias_start, schematic: t90_us 0.77 (ramp) and 0.002 (zero state) at tt; worst 0.92 at ss_cold |
