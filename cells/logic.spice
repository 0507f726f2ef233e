* Sarvessa logic: sarvessa_digital in Icarus through d_cosim, with kit cells at its pins
.subckt logic VDD VSS CLK RST_N CAL SPEED H1 L1 H2 L2 H3 L3 H4 L4 H5 L5 H6 L6 FL2 FL1 FL0
+ FEN1 FVAL1 FEN2 FVAL2 FEN3 FVAL3 BUSY CALERR D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 vdd=1.2

* input inverters: inv_1, the smallest load on the comparator latches and the clock tree
Xin0 clk_n CLK VDD VSS sg13g2_inv_1
Xin1 rst_n_n RST_N VDD VSS sg13g2_inv_1
Xin2 cal_n CAL VDD VSS sg13g2_inv_1
Xin3 speed_n SPEED VDD VSS sg13g2_inv_1
Xin4 h1_n H1 VDD VSS sg13g2_inv_1
Xin5 l1_n L1 VDD VSS sg13g2_inv_1
Xin6 h2_n H2 VDD VSS sg13g2_inv_1
Xin7 l2_n L2 VDD VSS sg13g2_inv_1
Xin8 h3_n H3 VDD VSS sg13g2_inv_1
Xin9 l3_n L3 VDD VSS sg13g2_inv_1
Xin10 h4_n H4 VDD VSS sg13g2_inv_1
Xin11 l4_n L4 VDD VSS sg13g2_inv_1
Xin12 h5_n H5 VDD VSS sg13g2_inv_1
Xin13 l5_n L5 VDD VSS sg13g2_inv_1
Xin14 h6_n H6 VDD VSS sg13g2_inv_1
Xin15 l6_n L6 VDD VSS sg13g2_inv_1
Xin16 fl2_n FL2 VDD VSS sg13g2_inv_1
Xin17 fl1_n FL1 VDD VSS sg13g2_inv_1
Xin18 fl0_n FL0 VDD VSS sg13g2_inv_1

* analog to digital at mid-supply, no unknown band
Ain [clk_n rst_n_n cal_n speed_n h1_n l1_n h2_n l2_n h3_n l3_n h4_n l4_n h5_n l5_n h6_n l6_n
+ fl2_n fl1_n fl0_n] [dclk_n drst_n dcal_n dspeed_n dh1_n dl1_n dh2_n dl2_n dh3_n dl3_n dh4_n
+ dl4_n dh5_n dl5_n dh6_n dl6_n dfl2_n dfl1_n dfl0_n] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

Acore [dclk_n drst_n dcal_n dspeed_n dh1_n dl1_n dh2_n dl2_n dh3_n dl3_n dh4_n dl4_n dh5_n
+ dl5_n dh6_n dl6_n dfl2_n dfl1_n dfl0_n] [dfen1 dfval1 dfen2 dfval2 dfen3 dfval3 dbusy
+ dcalerr dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sarvessa_cosim.vvp"]
+ delay=10p

* digital to analog; force lines through buf_1, each drives one sub-DAC multiplexer input
Aout [dfen1 dfval1 dfen2 dfval2 dfen3 dfval3 dbusy dcalerr dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2
+ dd1 dd0] [fen1_i fval1_i fen2_i fval2_i fen3_i fval3_i BUSY CALERR D9 D8 D7 D6 D5 D4 D3 D2
+ D1 D0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p)
Xout0 FEN1 fen1_i VDD VSS sg13g2_buf_1
Xout1 FVAL1 fval1_i VDD VSS sg13g2_buf_1
Xout2 FEN2 fen2_i VDD VSS sg13g2_buf_1
Xout3 FVAL2 fval2_i VDD VSS sg13g2_buf_1
Xout4 FEN3 fen3_i VDD VSS sg13g2_buf_1
Xout5 FVAL3 fval3_i VDD VSS sg13g2_buf_1
.ends logic
