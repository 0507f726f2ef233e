# Sarvessa

Sarvessa is an 8-bit pipelined ADC hard macro for IHP SG13G2 (sg13_lv devices, 1.14-1.26 V,
-40 to 85 C). It converts at 20 MS/s or 5 MS/s in the receive path of an Ethernet-class PHY.
Six 1.5-bit stages and a 2-bit flash feed a digital correction whose stage weights are found at
power-up by a foreground two-mode calibration: a constant input is converted with a stage's
decision forced to +1 and then to 0 (multiply-by-two), and an LMS engine moves the stage's weight
until both conversions give one output. Stages 3, 2 and 1 are calibrated in that order, one
weight set per speed. The technique follows "A 10-Bit 100-MSample/s Pipelined Analog-to-Digital
Converter Using Digital Calibration Technique" (T. Moosazadeh, M. Yavari), section 3.

Every analog block is a hand-written ngspice subcircuit on the kit's devices (cells/), the logic
is synthesisable SystemVerilog (rtl/), and the whole converter runs as transistors in ngspice
with the logic co-simulated in Icarus through d_cosim.

## Block diagram

```
              VREFP VREFN (50 ohm, 25 pF cap_cmim decap)          CLK      SPEED
                 |                                                  |         |
VINP/VINN --+--[bootstrap x2]--[mdac1]--+--[stage 2]--...--[stage 6]--[flash]   [bias]  [clkgen]
   50 ohm   |                           |    tgswitch, mdac k=1/2,        3 comp  VBP VBN  P1 P1E P2 P2E
            +--[comparator +-Vref/4]-+  |    comparators, submux                  VCMI VCMO P1R P2R
                                     |  |
                                  [submux] <- FEN1/FVAL1        H/L of stages 1-6, flash thermometer
                                                                       |
                            +------------------------------------------+
                            |  sarvessa_digital (sg13g2_stdcell): CAL synchroniser, capture
                            |  sequencer, pair store, LMS engine, correction, two weight sets
                            +--> FEN1..3 FVAL1..3 (force), BUSY, CALERR, D7..D0, DF1 DF0
```

Stage k amplifies its input by two and subtracts d·Vref (d = -1, 0, +1 from two comparators at
±Vref/4). Odd stages sample while CLK is high, even stages while it is low. The output word is
X = Σ d_k·W_k + F + 126, with W_k the calibrated weights of stages 1-3 and nominal weights
after. D7..D0 carry X rounded down to whole LSB from a quarter-LSB word, and DF1, DF0 are the
two quarter-LSB bits below D0.

In the amplify phase each of a stage's two Cs pairs either sits on the references (p plate on
VREFP or VREFN, n plate on the other) or has its two plates shorted, so every code leaves the
plates at the references' midpoint or at the sampled common mode: d = +1 puts Csa on the
references and shorts Csb, d = -1 the reverse, and d = 0 puts both on the references with
opposite signs. VCMO, at which stages 2-6 sample, is taken from the references' midpoint, so the
summing nodes stay within about 12 mV of VCMI for every code. The sub-DAC multiplexer applies a
code only once both of the stage's comparators have decided (forced codes wait the same way),
and each OTA's first-stage outputs are shorted while P1R (or P2R) is high, released ahead of the
sampling edge, so no conversion carries the previous one's residue or decision.

## Pins

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.14-1.26 V |
| VINP, VINN | in | 0.8 V peak-to-peak differential, common mode 0.6 V |
| VREFP, VREFN | in | 0.8 V and 0.4 V (Vref = 0.4 V differential), from sources of at most 50 ohm each; 25.4 pF of cap_cmim decoupling on chip |
| CLK | in | 20 MHz (SPEED=1) or 5 MHz (SPEED=0), 50% duty |
| SPEED | in | 1: full amplifier currents, 20 MS/s; 0: currents ÷4, 5 MS/s |
| CAL | in | high: conversion stops, the capture schedule runs, then the engine |
| RST_N | in | active-low reset of the logic |
| BUSY | out | high from the start of a calibration until the speed's weights are stored |
| CALERR | out | a stage kept fewer than 8 usable code pairs |
| D7..D0 | out | corrected code, offset binary |
| DF1, DF0 | out | two fractional bits below D0 |

## Calibration

At power-up (CAL high) the macro stops converting and runs a fixed capture schedule, then the
LMS engine. The system that drives VIN during CAL must follow the schedule below; every time is
counted in conversions from the rising edge of BUSY, which comes three clock cycles after CAL is
first seen high. Each level is held for three conversions: a guard (discarded, it covers the
level change), one with the calibrated stage forced to +1, and one in multiply-by-two.

| stage calibrated | levels | span at the ADC input (differential) | conversions |
|---|---|---|---|
| 3 | 28 | 21.0-58.9 mV | 0-83 |
| 2 | 16 | 51.0-103.7 mV | 84-131 |
| 1 | 16 | 120-180 mV | 132-179 |

Each level sits at the centre of its part of the span (sarvessa/schedule.py holds the table).
Stages before the calibrated one are held in multiply-by-two. Stage 1 keeps all 16 pairs;
stages 2 and 3 keep the first 8 pairs whose multiply-by-two code puts the stage's input inside
[3Vref/10, 9Vref/20], and CALERR rises if fewer remain. The engine then makes 2048 updates a
stage, W(n+1) = W(n) + e(n)/256 with e the multiply-by-two output minus the forced output,
starting stage k from twice the calibrated weight of stage k+1. CAL must stay high until BUSY
falls; CAL dropped earlier leaves the stored weights of that speed as they were.

The output latency is six clock cycles from the sampling phase to D7..D0.

## Results

Every figure below comes from the clean-clone sign-off run (`bash .ci/run` with an empty HOME,
which runs `make check`) of commit 89701d2. Later commits changed documents, the datasheet
generator, and the model bench's extra ramp file for the transfer plot (no printed figure). The
transistor figures equal those of the earlier sign-off runs of 74be72a and c14416c, whose
circuits and benches are the same. The corners are the locked ones:
tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold (1.14 V, -40 C) and ff_cold (1.26 V, -40 C).
Stage 1's MDAC is the extracted layout in every run that contains it (convert, sine, power5,
ota1_loop, mdac1_settle, stage_sample, cmfb); signoff's own tables call these runs "schematic"
because the other cells are; the other cells are schematics with estimated wire loads.
signoff/pending lists what is open. That run ended SIGNOFF OPEN for both configurations, sarvessa
and mdac1.

| row | limit | result | bench, netlist | status |
|---|---|---|---|---|
| ramp_linearity | ≤ 1.5 LSB | 0.935 (tt), 1.109 (ss_hot), 0.917 (ss_cold), 0.861 (ff_cold) | convert, stage 1 extracted | met |
| ramp_linearity_mismatch | ≤ 1.5 LSB, 3 seeds | 0.862, 0.971, 1.006 | convert at tt with mismatch, stage 1 extracted | met |
| sine_sndr | ≥ 44 dB | 48.59 dB (noiseless transient) | sine, tt, stage 1 extracted | met |
| power_20 | ≤ 5 mW | 2.444 mW (logic not included; the flow estimates 2.53 mW for the logic, typical Liberty, default activity) | sine, tt, stage 1 extracted; flow | met |
| ota1_phase_margin | ≥ 55° | speed 0 / 1: 56.5 / 61.4 (tt), 57.2 / 62.3 (ss_hot), 56.1 / 60.2 (ss_cold), 55.7 / 60.6 (ff_cold) | ota1_loop on the mdac1 cell, extracted | met |
| residue_settling | ≤ 0.25% | 0.105 (tt), **0.292 (ss_hot)**, 0.051 (ss_cold), 0.099 (ff_cold) | mdac1_settle, stage 1 extracted | open at ss_hot |
| comparator_offset | σ ≤ 15 mV | 10.0 mV over 30 seeds | comp_offset, tt, schematic | met |
| comparator_step_trip (project row) | ≤ 10 mV | 4.88 (tt), 4.88 (ss_hot), 4.49 (ss_cold), 5.27 (ff_cold) | comp_step, schematic | met |
| stage_sample_error (project row) | ≤ 1 mV | 0.060 (tt), 0.083 (ss_hot), 0.434 (ss_cold), 0.066 (ff_cold) | stage_sample, stage 1 extracted | met |
| ota2_phase_margin | ≥ 55° | worst 60.6 (ss_cold, speed 0); 61.5 / 65.4 at tt, speed 0 / 1 | ota_back_loop, schematic | met |
| ota3_phase_margin | ≥ 55° | worst 57.4 (ff_cold, speed 0); 58.5 / 61.0 at tt, speed 0 / 1 | ota_back_loop, schematic | met |
| cmfb_settling | ≤ 30 mV | 2.6 (tt), 6.9 (ss_hot), 16.8 (ss_cold), 5.7 (ff_cold) | cmfb, stage 1 extracted | met |
| bias_startup | ≤ 2 us | 0.77 (tt), 0.85 (ss_hot), 0.92 (ss_cold), 0.71 (ff_cold) from the supply ramp | bias_start, schematic | met |
| logic_bench | 0 | 0 mismatches over 26 checks | logic, Icarus | met |
| logic_reset | 0 | 0 unknown outputs | logic_reset, Icarus | met |
| power_5 (stretch) | ≤ 2.5 mW | 0.845 mW | power5, tt, stage 1 extracted | met |
| bootstrap_sfdr (stretch) | ≥ 60 dB | 77.7 dB | bootstrap, tt, schematic | met |
| beta1_agreement | ≤ 1% | 0.312 (tt), 0.428 (ss_hot), 0.485 (ss_cold), 0.786 (ff_cold); W1 model / transistors 59.92 / 60.11 at tt | convert, the model from its own block runs in the same run, stage 1 extracted | met |
| model_sndr_20 | ≥ 47 dB | **46.875 (tt), 44.512 (ss_hot), 44.890 (ss_cold)**, 47.209 (ff_cold) | model, stage 1 extracted, noise an estimate from .noise | open |
| model_sndr_5 | ≥ 47 dB | 47.075 (tt), **46.702 (ss_hot), 46.981 (ss_cold)**, 47.482 (ff_cold) | model, stage 1 extracted | open |
| model_sndr_uncal_20 / _5 (stretch) | printed | 45.36 / 46.75 (tt), 43.67 / 46.08 (ss_hot), 46.83 / 47.29 (ss_cold), 46.26 / 47.25 (ff_cold) | model | printed |
| flow_slack_slow, flow_slack_fast | ≥ 0 ns | 0.360 (slow), 0.094 (fast), both hold; setup 5.08 / 4.78 | flow, routed logic, 5% derate | met |
| flow_route_violations | 0 | 0 | flow | met |

The model (sarvessa/model.py, bench `model`) takes every stage's parameters from its own short
block runs at the corner: stage 1 extracted, a k = 1/2 and a k = 1/4 stage with their real
switches, comparators, sub-DAC multiplexers and next-stage loads on the bias cell, the
comparator step deck, and a `.noise` run for the noise estimate. Its calibration is the logic's
own arithmetic on the pairs it converts through the capture schedule. It misses 47 dB at
20 MS/s at tt, ss_hot and ss_cold: the back stages settle to a gain of 1.93-1.96 at 20 MS/s,
stages 4-6 keep their nominal weights, and what the stages' errors add beside quantization and
the noise estimate (0.11-0.14 LSB rms) is 0.21-0.39 LSB rms against the 0.15 planned
(doc/design-notes.md). The flow's power estimate for the logic, 2.53 mW, is far over the 0.3 mW
planned: every one of its 1,148 registers is clocked each cycle.

The calibration at tt (convert, stage 1 extracted) gave W1 = 60.11, W2 = 30.48 and W3 = 15.62 LSB
with 16, 8 and 8 pairs kept and CALERR low, and the replayed force outputs equal the live ones in
every run. W1 is 58.47 at ss_hot, 60.42 at ss_cold and 61.01 at ff_cold, and 60.00, 59.91 and 60.70
with mismatch. The logic's co-simulation reported "time reversal" 176 times at ff_cold and once in
the first mismatch sample (the analog step backed up behind a time the logic had reached); the
replayed force outputs equal the live ones in those runs too. The input-referred offset
is -1.4 to -1.5 mV at the corners and 2.3, -4.2 and -3.2 mV with mismatch, and no ramp sample
clipped. The convert bench also reads the common-mode references: VCMO stays within 7.1 mV of VDD/2
at tt, 9.4 at ss_cold, 11.0 at ss_hot and 3.7 at ff_cold over the capture and the ramp, against
116-192 mV with the former 25 kohm divider.

At 20 MS/s the k = 1/4 stage's gain error is 1.30% at ss_hot (ota_back_loop, schematic) against
the plan's 1% for the uncalibrated stages 4-6; the ramp row is met there regardless. At 5 MS/s
the back stages' gain errors are 0.32-0.73% at the four corners (doc/design-notes.md; an earlier
collapse at 5 MS/s was a name clash in that bench, review item BF1).

## Simulation cost

The whole converter is 1031 MOS instances, kit cells included (comparators 390, sub-DAC
multiplexers 222, MDACs with their OTAs and CMFB 252). The long runs use gear integration at
reltol 1e-3, xtrtol 7 and a 2 ns step limit. In the sign-off run above, with the eight long runs,
the model bench, the flow and the short benches sharing the eight cores, convert took
11.46-12.35 s a 50 ns cycle (11.63 s at tt; about 870 Newton iterations and 216 timepoints a
cycle), so each convert run of 274 cycles took 52-56 minutes after the model's block runs that
it makes first (about 5 minutes), the sine run (338 cycles at 12.83 s) 72 minutes, and the
whole clean-clone CI took 99.0 minutes (the flow, 21 minutes alone, started after the long runs), under the 120 allowed but over the 60 aimed at;
s_per_cycle stays above the 8 s aimed at. The run of 74be72a (no model or flow bench, other jobs
on the machine at the lowest priority) took 71.4 minutes at 12.20 s a cycle at tt, and that of
c14416c 82.7 minutes at 13.90 s. Runs made to
find the cost (doc/design-notes.md) showed that the matrix solver (KLU saved 7%) and the logic's
co-simulation (2.4% of the iterations) are not where the time goes: it is about 750-870 Newton
iterations a cycle on about 1,000 PSP transistors. Trapezoidal integration, run on the present
netlists, took about 25% less time a cycle and gave at tt the figures of the halved gear run, but
stopped with "timestep too small" at ss_cold, 3.98 us into the run; damped (xmu 0.45) it ran
through tt, ss_hot and ss_cold but stopped at ff_cold, 9.50 us into the run, so gear stays.

The settings were checked by a tolerance study under gear (`make tolerance`: convert at tt with
every tolerance and the step limit halved): the ramp moved by 0.025 LSB and W2, W3 not at all,
but W1 moved by 0.125 LSB (60.110 against 59.985), over the 0.05 LSB the study allows. That
criterion is finer than one decision: one captured conversion whose flash code comes out one
LSB the other way moves W1 by 0.061-0.064 LSB and W2 or W3 by 0.12-0.13 LSB (sarvessa/tolerance.py
on the tt record of the sign-off run), so any tolerance change that tips one of the 64 captured
conversions fails it. `make tolerance` now ends by printing, for each stage, how many captured
conversions differ between the two runs beside the W difference (doc/design-notes.md).

## Stage-1 layout

The stage-1 MDAC (OTA, CMFB, switches and capacitors) is drawn by one KLayout script,
layout/mdac1.py, from the kit's SG13_dev PCells (`make layout` writes build/layout/mdac1.gds).
Csa, Csb and Cf of each half are a 3 x 2 common-centroid array of 0.2 pF cap_cmim units inside a
dummy ring, the input pair and its loads are interleaved with dummies at the ends, and the p and
n halves mirror each other about the array's axis with the summing nodes between supply
shields. signoff/mdac1.toml judges its DRC, LVS and extraction and the settling row on the
extracted cell, and signoff/sarvessa.toml simulates stage 1 extracted in every whole-converter
run. doc/mdac1_layout.png shows it.

## Using it

Two commands do all set-up on a fresh machine:

```
make convert   # build the layout, calibrate and convert once at typical (progress lines
               # every 2 minutes): ramp deviation and weights
make check     # the tests (pytest), the layout, then signoff run on every configuration in signoff/
```

`signoff` is the project's sign-off tool and must be installed (`signoff help`). Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which `make check` prints.

Longer studies are make targets outside CI: `make tolerance` runs the simulator-settings study
(convert at tt as set and with every tolerance halved), and `make crossings` runs each block's
shortest bench at the corner crossings (crossings/crossings.toml). `make flow` runs the logic
through the stock OpenROAD flow scripts for ihp-sg13g2 (flow/, $FLOW_HOME, Yosys with read_slang
built in; build/flow/), as the sign-off's flow bench does, and `make datasheet` draws the
datasheet's plots and tables (doc/datasheet.md, doc/performance.md) from a sign-off run folder
(`SIGNOFF_RUN=...`, by default build/signoff/sarvessa).
