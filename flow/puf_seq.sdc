current_design puf_seq

# CLOCK
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATE
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# INPUTS
# The testbench moves row_addr 2 ns after the rising edge, and the sequencer samples
# it on the falling edge. We allow a chip driver up to 4 ns.
set_input_delay -clock clk -max 4.0 [get_ports {row_addr[*]}]
set_input_delay -clock clk -min 2.0 [get_ports {row_addr[*]}]

# enroll, tilt and rst_n are asynchronous and reach only their own two-stage synchronisers.
set asynchronous_inputs [get_ports {enroll tilt[*] rst_n}]
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_false_path -from $asynchronous_inputs

set_input_transition 0.15 [all_inputs]

# OUTPUTS
# rd_en and addr_q leave on the falling edge and feed the row decoder, whose
# predecode must be settled when clk rises. We reserve 2 ns before that edge:
# 1.2 ns for the predecoder, bounded by the clk to word line budget at ss because
# its two gates drive less than a word line, and 0.8 ns for the buffer and wire
# to the macro. done leaves on the same edge and gets the same budget.
set read_outputs [get_ports {rd_en addr_q[*] done}]
set_output_delay -clock clk -max 2.0 $read_outputs
set_output_delay -clock clk -min 0.0 $read_outputs

# The other controls leave on the rising edge. The analog blocks act on them over
# whole cycles, and holding them to half a cycle keeps their edges clear of the
# falling edge, where the read controls move.
set phase_outputs [get_ports {wake bias_en eq pch step[*] foot_on standby hold_bl hold_blb}]
set_output_delay -clock clk -max 10.0 $phase_outputs
set_output_delay -clock clk -min 0.0 $phase_outputs

set_load 0.01 [all_outputs]
