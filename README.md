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
            +--[comparator +-Vref/4]-+  |    comparators, submux                  VCMI VCMO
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

Every figure below is from the schematic netlists (estimated wire loads, no layout drawn yet),
run by `signoff` at the corners of the locked limits: tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C),
ss_cold (1.14 V, -40 C) and ff_cold (1.26 V, -40 C). The whole-converter figures are from the
convert and sine benches of the clean-clone CI run, whose records were replayed through the
same analysis after the replay's time-zero fix (doc/design-notes.md). Rows that the
specification wants extracted are met here on the schematic only; signoff/pending lists what
is open.

| row | limit | result | bench, corner, netlist | status |
|---|---|---|---|---|
| ramp_linearity | ≤ 1.5 LSB | 0.94 (tt), 1.07 (ss_hot), 0.81 (ff_cold), **7.29 (ss_cold)** | convert, every corner, schematic | open |
| ramp_linearity_mismatch | ≤ 1.5 LSB, 3 seeds | 1.02, 0.90, 0.90 | convert, tt, schematic with mismatch | met |
| sine_sndr | ≥ 44 dB | 47.9 dB (uncorrected for noise: ngspice transients are noiseless) | sine, tt, schematic | met |
| power_20 | ≤ 5 mW | 2.30 mW (logic estimate not included) | sine, tt, schematic | met |
| ota1_phase_margin | ≥ 55° | 67.9 / 61.5 at tt (speed 1 / 0); worst 60.5 (ff_cold, speed 0) | ota1_loop, every corner, schematic | met on schematic |
| residue_settling | ≤ 0.25% | 0.034 (tt); worst 0.153 (ss_cold) | mdac1_settle, every corner, schematic | met on schematic |
| comparator_offset | σ ≤ 15 mV | 11.2 mV over 30 seeds | comp_offset, tt, schematic | met |
| ota2_phase_margin | ≥ 55° | worst 63.0 (ff_cold, speed 0) | ota_back_loop, every corner, schematic | met |
| ota3_phase_margin | ≥ 55° | worst 60.4 (ff_cold, speed 0) | ota_back_loop, every corner, schematic | met |
| cmfb_settling | ≤ 30 mV | 0.9 (tt); worst 27.8 (ss_cold) | cmfb, every corner, schematic | met |
| bias_startup | ≤ 2 us | 0.77 (tt), worst 0.92 (ss_cold) from the supply ramp; ≤ 0.004 from the zero-current state | bias_start, every corner, schematic | met |
| logic_bench | 0 | 0 mismatches over 26 checks | logic, Icarus | met |
| logic_reset | 0 | 0 unknown outputs | logic_reset, Icarus | met |
| bootstrap_sfdr (stretch) | ≥ 60 dB | 77.7 dB | bootstrap, tt, schematic | met |
| beta1_agreement, model_sndr_20/5 | | model not built | | open |
| flow_slack_slow/fast, flow_route_violations | | flow not built | | open |
| power_5 (stretch) | ≤ 2.5 mW | bench not built | | open |

Calibration at tt (convert, schematic): W1 = 60.33, W2 = 30.49, W3 = 15.63 LSB; 16, 8 and 8
pairs kept; CALERR low; the replayed force outputs equal the live ones; input-referred offset
-1.7 mV; no ramp sample clipped. With mismatch the offset is 3.7, -7.1 and -4.4 mV.

## Simulation cost

The whole converter is 986 MOS instances, kit cells included (comparators 345, sub-DAC
multiplexers 222, MDACs with their OTAs and CMFB 252). PSP costs about 12 us per device and
Newton iteration here, so ngspice needs 17.6 s per 50 ns cycle at tt (17.3-18.3 s over the
eight runs of the CI) with trapezoidal integration at reltol 1e-3, against 46 s with gear at
1e-4. A convert run is 274 cycles and a sine run 338, so these benches take about 80 and 101
minutes. `signoff run` starts the seven convert runs and the sine run together on eight cores,
and the clean-clone CI run took 102 minutes: under the 120 allowed, with little margin, and far
over the 30 minutes aimed at. The per-device cost of PSP and about 700 timepoints a cycle
(fifteen regenerating comparators, six sub-DAC multiplexers and the clock edges) dominate. On a
two-core machine the same CI would need about four times as long.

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
make convert   # calibrate and convert at typical: ramp deviation and weights
make check     # the tests (pytest), the layout, then signoff run on every configuration in signoff/
```

`signoff` is the project's sign-off tool and must be installed (`signoff help`). Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which `make check` prints.

Longer studies are make targets outside CI: `make tolerance` runs the simulator-settings study
(convert at tt as set and with every tolerance halved), and `make crossings` runs each block's
shortest bench at the corner crossings (crossings/crossings.toml).
