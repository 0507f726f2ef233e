* Sarvessa: 8-bit pipelined ADC macro, six 1.5-bit stages, 2-bit flash, calibration logic
.subckt sarvessa VDD VSS VINP VINN VREFP VREFN CLK SPEED CAL RST_N BUSY CALERR
+ D7 D6 D5 D4 D3 D2 D1 D0 DF1 DF0

XBIAS VDD VSS SPEED VREFP VREFN VBP VBN VCMI VCMO bias
XCLK VDD VSS CLK P1 P1E P2 P2E P1B P2B P1R P2R clkgen

* reference decoupling, 2 x 12.7 pF
* Kept small on purpose: behind 2 x 50 ohm the sub-DAC dip recovers with 2.5 ns, while
* 50.8 pF (5 ns) still left 116 uV at 20 ns into amplify at ss_hot.
XCREF1 VREFP VREFN cap_cmim w=92u l=92u
XCREF2 VREFP VREFN cap_cmim w=92u l=92u

* pipeline; even stages run on swapped phases
XS1 VDD VSS VINP VINN R1P R1N VREFP VREFN VCMI VCMO VBP VBN P1 P1E P1B P2 P1R FEN1 FVAL1 H1 L1 stage1
XS2 VDD VSS R1P R1N R2P R2N VREFP VREFN VCMI VCMO VBP VBN P2 P2E P2B P1 P2R FEN2 FVAL2 H2 L2 stage cu=0.2p k=0.5
XS3 VDD VSS R2P R2N R3P R3N VREFP VREFN VCMI VCMO VBP VBN P1 P1E P1B P2 P1R FEN3 FVAL3 H3 L3 stage cu=0.1p k=0.25
XS4 VDD VSS R3P R3N R4P R4N VREFP VREFN VCMI VCMO VBP VBN P2 P2E P2B P1 P2R VSS VSS H4 L4 stage cu=0.1p k=0.25
XS5 VDD VSS R4P R4N R5P R5N VREFP VREFN VCMI VCMO VBP VBN P1 P1E P1B P2 P1R VSS VSS H5 L5 stage cu=0.1p k=0.25
XS6 VDD VSS R5P R5N R6P R6N VREFP VREFN VCMI VCMO VBP VBN P2 P2E P2B P1 P2R VSS VSS H6 L6 stage cu=0.1p k=0.25
XFL VDD VSS R6P R6N VREFP VREFN P1 P1B P1E P2 FL2 FL1 FL0 flash

* calibration and correction logic, clocked by P1
XLOGIC VDD VSS P1 RST_N CAL SPEED H1 L1 H2 L2 H3 L3 H4 L4 H5 L5 H6 L6 FL2 FL1 FL0
+ FEN1 FVAL1 FEN2 FVAL2 FEN3 FVAL3 BUSY CALERR D7 D6 D5 D4 D3 D2 D1 D0 DF1 DF0 logic vdd={vdd}

* inter-stage wire loads
XWR1P R1P VSS cparasitic c=20f
XWR1N R1N VSS cparasitic c=20f
XWR2P R2P VSS cparasitic c=15f
XWR2N R2N VSS cparasitic c=15f
XWR3P R3P VSS cparasitic c=10f
XWR3N R3N VSS cparasitic c=10f
XWR4P R4P VSS cparasitic c=10f
XWR4N R4N VSS cparasitic c=10f
XWR5P R5P VSS cparasitic c=10f
XWR5N R5N VSS cparasitic c=10f
XWR6P R6P VSS cparasitic c=10f
XWR6N R6N VSS cparasitic c=10f
XWVCMI VCMI VSS cparasitic c=50f
XWVCMO VCMO VSS cparasitic c=50f
XWP1R P1R VSS cparasitic c=30f
XWP2R P2R VSS cparasitic c=30f
.ends sarvessa
