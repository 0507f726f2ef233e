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
| DF1, DF0 | out | two fractional bits below D0 and part of the output word X. The linearity and SNDR figures need them, and on D7..D0 alone the calibrated SNDR near Nyquist falls below 47 dB |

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

The sub-DAC coding, the comparators' ready outputs, the resets, VCMO and the stage-1 OTA changed
after the last sign-off run, so the figures below come from the runs made on this design with
`signoff sim` (one bench at a time, the netlist named in each row); a row that was not run on it
says so. The corners are the locked ones: tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C), ss_cold
(1.14 V, -40 C) and ff_cold (1.26 V, -40 C). signoff/pending lists what is open.
The ramp, sine and model SNDR figures are computed on the 10-bit word X (D7..D0 DF1 DF0),
not on D7..D0 alone.

| row | limit | result | bench, netlist | status |
|---|---|---|---|---|
| ramp_linearity (word X) | ≤ 1.5 LSB | 0.547 (tt, schematic), 0.657 (ss_hot), 0.598 (ss_cold); ff_cold stopped (below) | convert, stage 1 extracted at ss_hot and ss_cold with its CMFB devices at 1.5x | met where run |
| beta1_agreement | ≤ 1% | 0.01% (tt, W1 model 61.149, transistors 61.155), **2.225% (ss_hot**, 61.025 / 59.696), 0.211% (ss_cold) | convert, as above | open at ss_hot |
| sine_sndr (word X) | ≥ 44 dB | 49.035 dB (noiseless transient; the model reads 49.39 dB on the same record) | sine, tt, stage 1 extracted, CMFB devices at 1.5x | met |
| power_20 | ≤ 5 mW | 2.689 mW analog (the logic's own estimate is not in it) | sine, tt, as above | met |
| ota1_phase_margin | ≥ 55° | speed 0 / 1: 63.6 / 67.7 (tt), 63.9 / 67.8 (ss_hot), 63.6 / 66.8 (ss_cold), 62.8 / 67.0 (ff_cold), the worst of the summing nodes at VCMI and ±30 mV; 58.9 / 62.2 at ff_cold with stage 1 extracted | ota1_loop, schematic; extracted at ff_cold | met |
| residue_settling | ≤ 0.25% | 0.036 (tt), 0.221 (ss_hot), 0.224 (ss_cold), 0.024 (ff_cold) | mdac1_settle, stage 1 extracted | met |
| comparator_offset | σ ≤ 15 mV | 10.13 mV over 30 seeds | comp_offset, tt, schematic | met |
| comparator_step_trip (project row) | ≤ 10 mV | 4.88 (tt), 4.49 (ss_cold) | comp_step, schematic | met where run |
| ota2_phase_margin | ≥ 55° | worst 59.8 (ff_cold, speed 0) | ota_back_loop on the mdac cell, schematic | met |
| ota3_phase_margin | ≥ 55° | worst 56.6 (ff_cold, speed 0) | ota_back_loop on the mdac cell, schematic | met |
| cmfb_settling | ≤ 30 mV | 6.2 (tt), 10.7 (ss_hot), 7.9 (ss_cold), 20.3 (ff_cold) | cmfb, stage 1 extracted | met |
| stage_sample_error (project row) | ≤ 1 mV | 0.115 (tt), 0.215 (ss_hot), 0.290 (ss_cold), 0.365 (ff_cold), with stage 1's CMFB devices at 1.5x (now 1.36x) | stage_sample, stage 1 extracted | met |
| bias_startup | ≤ 2 us | 0.77 (tt) | bias_start, schematic | met at tt |
| model_sndr_20 (word X) | ≥ 47 dB | 48.865 (tt), 48.643 (ss_hot), 48.233 (ss_cold), 48.682 (ff_cold) | model, schematic, noise an estimate from .noise | met |
| model_sndr_5 (word X) | ≥ 47 dB | 48.279 (tt), 48.735 (ss_hot), 47.844 (ss_cold), 48.070 (ff_cold) | model, schematic | met |
| model_sndr_uncal_20 / _5 (stretch, word X) | printed | 45.34 / 46.46 (tt), 44.89 / 45.66 (ss_hot), 46.36 / 47.14 (ss_cold), 46.00 / 46.98 (ff_cold) | model, schematic | printed |
| back_stage_gain_k2 (project row) | ≤ 0.5% | 1.21 (tt), 1.46 (ss_hot), 1.26 (ss_cold), 1.06 (ff_cold) | back_codes, schematic | open |
| back_stage_gain_k4 (project row) | ≤ 0.5% | 1.10 (tt), 1.83 (ss_hot), 1.43 (ss_cold), 1.03 (ff_cold) | back_codes, schematic | open |
| cmfb_loop_phase_margin (project row) | ≥ 55° | speed 1: 35.4 (tt), 44.7 (ss_hot), 26.7 (ss_cold), 23.7 (ff_cold); speed 0 73-97 | ota1_loop, stage 1 extracted, d = +1 held | open |
| cm1_loop_phase_margin (project row) | ≥ 55° | speed 1: 14.0 (tt), 18.1 (ss_hot), 11.0 (ss_cold), 9.1 (ff_cold); speed 0 24-36 | ota1_loop, stage 1 extracted, d = +1 held | open |
| cm_step (project row) | ≤ 1 mV | 8.3 (tt), 16.1 (ss_hot), 23.2 (ss_cold), 6.5 (ff_cold) after a 54-66 mV step | ota1_loop, stage 1 extracted, d = +1 held | open |

Not run to the end on this design before the sign-off run: ramp_linearity with mismatch, power_5, bootstrap_sfdr, the logic benches and
the flow (the logic did not change). A convert run at ff_cold of the netlist before the last
change (stage 1's CMFB devices at 1.5x) stopped with "timestep too small" 7.75 us in
(doc/design-notes.md).

What the change bought: every code now has the same stage gain and there is no memory. In
back_codes the three codes agree within 0.003-0.19% and the residue moves by at most 0.0021 LSB
(input-referred) with the previous decision, and the summing nodes sit within 8.2 mV of VCMI for
every code; mdac1_settle reads 0.02-0.10% between codes and 0.001 LSB of memory for stage 1. The
stages' output common modes in the whole converter at tt sit 4.7-10.8 mV from VCMO (19-40 mV
before). The model, whose fit now gives each code its own loop gain (stage 1 within 0.5 dB of
each other at tt and ss_hot), meets 47 dB at both speeds and every corner, and on the transistor
sine's own 128-sample record it reads 49.39 dB at tt. What remains is the loop gain itself: 36.5-42
dB, so each back stage is 1.0-1.8% low at 20 MS/s against the 0.5% row, and the 300 kohm
first-stage common-mode sense leaves both common-mode loops under 55°. The OTA that removes both
(53-62 dB loop gain, common-mode loops at 81-99°) has been simulated in two iterations and
reviewed, and is not built yet (doc/design-notes.md, "Loop gain for every code").

## Simulation cost

The whole converter is 1213 MOS instances, kit cells included (comparators 450, sub-DAC
multiplexers 294, MDACs with their OTAs and CMFB 294), and the extracted stage 1 brings its
layout's fingers and dummies (170 MOS). The long runs use gear integration at reltol 1e-3, xtrtol
7 and a 2 ns step limit, with the KLU solver, which takes exactly the steps of Sparse 1.3 on this
netlist in 9-16% less time. A convert run at tt (stage 1 extracted, beside one other long run and
several block benches) took 15.30 s a 50 ns cycle, about 945 Newton iterations and 235
timepoints a cycle. About 70% of that time is the evaluation of the kit's PSP model (a profile of
the convert deck), and three quarters of the timepoints fall in the 3 ns after each clock edge, so
the cost follows the transistor count and the Newton iterations. Trapezoidal integration stopped
with "timestep too small" at ss_cold and ff_cold on earlier netlists, so gear stays.

The sign-off run is bound by processor time. The seven convert runs (274 cycles each, at the four
corners and for three mismatch samples) and the sine (338 cycles) are about 2260 cycles, near
34,000 core-seconds or 71 minutes of eight cores, before any block bench, so CI cannot reach the
75 minutes aimed at with these rows. The clean-clone CI of 38833ad took 127.7 minutes on the
eight-core machine (sign-off 7158 s, faults 466 s), over the 120 minutes allowed. Since then the
long decks use KLU, five block benches run at reltol 1e-3 after tolerance studies, power5 stops
with its last sample and the flow has eight threads (doc/design-notes.md, "Sign-off run time");
at tt, side by side with the settings before, these runs took 9-54% less time for the same
figures within the studies' spread. The clean-clone CI of 7106532, which made those changes,
took 113.0 minutes (sign-off 6347 s, faults 397 s): convert 15.7-17.1 s a cycle (about 79
minutes a run), the sine 16.6 s (94 minutes), power5 23.2 s a 200 ns cycle (11 minutes), and the
flow 17.9 minutes from a start 88 minutes in. That leaves 7 minutes under the limit, so the
next cut has to come from the long runs (doc/design-notes.md, "Sign-off run time").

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
