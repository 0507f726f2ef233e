# Sarvessa logic, 20 MS/s
set clk_period 50.0

# clock
# The logic runs on the sampling phase P1 from clkgen, high for the 25 ns half period less the
# non-overlap gap, so its falling edge is placed at 24 ns for the negative-edge registers.
create_clock -name clk -period $clk_period -waveform {0 24} [get_ports clk]

# The non-overlap gap of 0.3-0.8 ns moves P1's edges against CLK, so setup takes its 0.5 ns
# spread. Hold keeps 0.1 ns for the bench clock's jitter.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derate, 5% early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
# A buf_1 stands in for the comparators' weak hold latches and for the system's drivers. The
# clock is taken from a buf_4, weaker than the buf_16 that drives P1 in clkgen. Each force line
# drives the gates of one sub-DAC multiplexer.
set data_inputs [get_ports {rst_n cal speed h[*] l[*] flash[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

# comparator decisions
# Stages 1, 3, 5 and the flash latch on P2, which rises 0.3-0.8 ns after P1 falls. A decision
# settles 1.5 ns after its latch edge, so 3 ns after P1 falls holds it with 0.7 ns to spare. It
# cannot move before P2 rises, 0.3 ns after P1 falls.
set odd_decisions [get_ports {h[1] l[1] h[3] l[3] h[5] l[5] flash[*]}]
set_input_delay -max 3.0 -clock clk -clock_fall $odd_decisions
set_input_delay -min 0.3 -clock clk -clock_fall $odd_decisions

# Stages 2, 4 and 6 latch on P1 itself, the logic clock, and are read on its falling edge.
# Their minimum is the latch's own delay after P1 rises.
set even_decisions [get_ports {h[2] l[2] h[4] l[4] h[6] l[6]}]
set_input_delay -max 3.0 -clock clk $even_decisions
set_input_delay -min 0.2 -clock clk $even_decisions

# reset and control
# RST_N is released from a register on the same clock edge, at least one clock-to-output
# delay (0.2 ns) after it and within 10 ns.
set_input_delay -max 10.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.2 -clock clk [get_ports rst_n]

# CAL and SPEED are asynchronous and enter two-register synchronisers, so only the wire to the
# first register is bounded, and no hold check applies.
set_input_delay 0 -clock clk [get_ports {cal speed}]
set_max_delay 5.0 -from [get_ports {cal speed}]
set_false_path -hold -from [get_ports {cal speed}]

# force lines
# Stages 1 and 3 amplify in P2, so their force lines, launched as P1 rises, must be settled at
# the sub-DAC multiplexers 2 ns before P1 falls (multiplexer gates and wire). The multiplexer
# only uses them while P2 is high, so any change after P1 falls is safe (min 0).
set force_p2 [get_ports {force_en[1] force_val[1] force_en[3] force_val[3]}]
set_output_delay -max 2.0 -clock clk -clock_fall $force_p2
set_output_delay -min 0.0 -clock clk -clock_fall $force_p2

# Stage 2 amplifies in P1, so its force lines, launched as P1 falls, must be settled 2 ns
# before P1 rises again.
set force_p1 [get_ports {force_en[2] force_val[2]}]
set_output_delay -max 2.0 -clock clk $force_p1
set_output_delay -min 0.0 -clock clk $force_p1

# code and status
# The system reads DOUT, BUSY and CALERR with a register on the next rising edge and leaves
# 10 ns of the period to the wires out of the macro and its own setup.
set system_outputs [get_ports {dout[*] busy calerr}]
set_output_delay -max 10.0 -clock clk $system_outputs
set_output_delay -min 0.0 -clock clk $system_outputs
