* 2-bit flash: thresholds +Vref/2, 0, -Vref/2 (input swapped), thermometer out; ready outputs unused
.subckt flash VDD VSS INP INN VREFP VREFN P1 P1B P1E P2 FL2 FL1 FL0

XCMP2 VDD VSS INP INN VREFP VREFN P1 P1B P1E P2 FL2 FL2N FL2R FL2RN comparator ratio=0.5
XCMP1 VDD VSS INP INN VREFP VREFN P1 P1B P1E P2 FL1 FL1N FL1R FL1RN comparator ratio=0
XCMP0 VDD VSS INN INP VREFP VREFN P1 P1B P1E P2 FL0N FL0 FL0RN FL0R comparator ratio=0.5

* wire loads
XW2 FL2 VSS cparasitic c=5f
XW1 FL1 VSS cparasitic c=5f
XW0 FL0 VSS cparasitic c=5f
.ends flash
