* Non-overlapping two-phase clock from kit standard cells
.subckt clkgen VDD VSS CLK P1 P1E P2 P2E P1B P2B P1R P2R

XI0 CLKB CLK VDD VSS sg13g2_inv_1

* phase 1: enabled by CLK high once P2 has fallen
XN1 N1 CLKB P2 VDD VSS sg13g2_nor2_1
XD1 D1 N1 VDD VSS sg13g2_buf_1
* 46 fF slows the copy so P1E leads by 0.2 ns even at ff
XCD1 D1 VSS cap_cmim w=5.5u l=5.5u
* P1 stays high until the delayed copy falls, so P1E leads it on the fall
XX1 X1 N1 D1 VDD VSS sg13g2_nor2_2
XB1 XB1 X1 VDD VSS sg13g2_inv_4
XO1 P1 XB1 VDD VSS sg13g2_buf_16
XO1B P1B XB1 VDD VSS sg13g2_inv_16
* early phase: rises through the same two stages as P1, falls with N1
XE1 E1B N1 XB1 VDD VSS sg13g2_nand2_1
XO1E P1E E1B VDD VSS sg13g2_inv_8

* phase 2: enabled by CLK low once P1 has fallen
XN2 N2 CLK P1 VDD VSS sg13g2_nor2_1
XD2 D2 N2 VDD VSS sg13g2_buf_1
XCD2 D2 VSS cap_cmim w=5.5u l=5.5u
XX2 X2 N2 D2 VDD VSS sg13g2_nor2_2
XB2 XB2 X2 VDD VSS sg13g2_inv_4
XO2 P2 XB2 VDD VSS sg13g2_buf_16
XO2B P2B XB2 VDD VSS sg13g2_inv_16
XE2 E2B N2 XB2 VDD VSS sg13g2_nand2_1
XO2E P2E E2B VDD VSS sg13g2_inv_8

* amplifier resets: the logic of N1 and N2 in their own gates. P1R falls two gates after CLK,
* ahead of P1E (four), and rises only once P2 itself has fallen
XR1 P1R CLKB P2 VDD VSS sg13g2_nor2_1
XR2 P2R CLK P1 VDD VSS sg13g2_nor2_1

* wire loads
XCP1 N1 VSS cparasitic c=2f
XCP2 N2 VSS cparasitic c=2f
XCP3 XB1 VSS cparasitic c=3f
XCP4 XB2 VSS cparasitic c=3f
.ends clkgen
