# Design notes: logic, co-simulation boundary, replay

Each entry is a failure met while building the logic and its tools, with its cause and fix.

| symptom | cause | fix |
|---|---|---|
| Logic bench reported unknown force outputs at the first clock edge | the bench declared RST_N low at time zero, which is no edge, so the negedge-clocked stage-2 force register stayed unknown until the first falling clock | benches start RST_N high and pull it low after 1 ns; the reset test also checks the outputs right after the asynchronous reset, before any clock edge |
| Icarus stopped with an elaboration assertion in the sample descriptor function | a loop indexing a `[3:1]` struct field with the loop variable inside a function | the force enable and value vectors are written as whole-vector expressions of the calibrated stage |
| Logic bench could not open its stimulus file | the `+stim` path was read into a 32-character register | paths are read into a `string` |
| A record whose CAL fell just after the last capture conversion replayed with the engine fed by held inputs | the last conversion's flash decision reaches the pins four cycles after its sample and is aligned two cycles later; a record cut before that leaves the capture incomplete | the replay checks that the capture segment ends with the logic past its capture (state CHECK or ENGINE) and fails otherwise; CAL must stay high until cycle c0 + 188 (`CAL_HOLD` in the schedule module), shown by a replay test on both sides of the limit |
| A d_cosim run whose compiled logic was missing went on to the end with the logic outputs frozen | ngspice prints "Unable to open input file" for the `.vvp` and does not stop | the replay fails when the record is missing, empty or garbled, so a bench that replays cannot pass without the logic having run; `rtl/rtl.mk` builds the `.vvp` before any deck needs it |
| Comparator-only decisions in the engine (planted as a test bug) gave about 78,000 mismatches in the logic bench | the correction and engine must use the applied decision, as the forced stage's comparators still see the real input | applied decisions go through the alignment delay with the sample's force descriptor; `tests/faults/logic_comparator_decision.patch` keeps the case |

## Changes against the first plan
- dout carries two fractional bits below D0 (10 bits), so the back end does not add a second 0.5 LSB rounding error.
- Stage 3 is offered 28 levels (60 levels, 180 conversions a speed), because its valid input window is only 15-16.6 mV wide at the ADC input and 16 levels 2.5 mV apart hold at most 7 usable pairs.
- Icarus prints "constant selects in always_* processes are not fully supported" for this RTL. The warning only widens a sensitivity list and is filtered in `rtl/rtl.mk`.
- ngspice prints "XSPICE time is behind vtime" from the d_cosim instance at every clock edge. The record and the replay agree edge for edge, so the message is left alone.
