* Stages 2-6: transmission-gate sampling, mdac, two comparators, sub-DAC multiplexer
.subckt stage VDD VSS INP INN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBN P1 P1E P1B P2 P1R FEN FVAL H L
+ cu=0.1p k=0.25

* input sampling onto the Cs bottom plates; switch width follows cu
XSWP VDD VSS P1 P1B INP BPP tgswitch s={cu/0.2p}
XSWN VDD VSS P1 P1B INN BPN tgswitch s={cu/0.2p}

XMDAC VDD VSS BPP BPN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBN P1 P1E P2
+ SAP SAN SA0 SBP SBN SB0 OUTP OUTN P1R CMF CMF LG LG mdac cu={cu} k={k}

* thresholds +Vref/4 and -Vref/4; the lower one sees the input swapped,
* since the top plates reset to the VREFN pin
XCMPH VDD VSS INP INN VREFP VREFN P1 P1B P1E P2 H HN UH UL comparator ratio=0.25
XCMPL VDD VSS INN INP VREFP VREFN P1 P1B P1E P2 L LN LH LL comparator ratio=0.25

* the multiplexer reads the latches' ready outputs, so it waits for this conversion's decisions
XMUX VDD VSS UH UL LH LL FEN FVAL P2 SAP SAN SA0 SBP SBN SB0 submux

* wire loads
XWBP BPP VSS cparasitic c=8f
XWBN BPN VSS cparasitic c=8f
XWH H VSS cparasitic c=5f
XWL L VSS cparasitic c=5f
XWUH UH VSS cparasitic c=3f
XWUL UL VSS cparasitic c=3f
XWLH LH VSS cparasitic c=3f
XWLL LL VSS cparasitic c=3f
.ends stage
