# neuron_logic at 10 MHz

current_design neuron_logic

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, late and early, on cell and net delays of data and clock paths alike
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Port drivers and loads
# start, trim_write and trim_data come from registers of the test controller
# beside the block, and spike from the one-shot through a buf_1 (as in the
# testmode bench). rst_n comes from a reset synchroniser beside the block. The
# outputs feed registers beside the block and the buf_1 cells on test_en and
# leak_trim.
set inputs [get_ports {start spike rst_n trim_write trim_data[*]}]
set outputs [get_ports {test_en busy done count[*] leak_trim[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_load 0.005 $outputs

# Port budgets
# Counted from the mean clock arrival at the block's registers, because the
# neighbouring registers hang on the same tree. An input arrives 1.0 ns late
# and 0.2 ns early, a dfxtp_1 clock-to-output at the slow and fast corner plus
# a short wire. An output leaves 1.0 ns for the capturing register's setup and
# its wire, and 0 ns for its hold. leak_trim is captured by no register, since
# it sets the leak OTA's switches, but it is held to the same budget.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 1.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 1.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# spike is asynchronous to clk and is sampled only by the synchroniser's first
# register, so it has no hold check. Its setup budget still bounds the wire.
set_false_path -hold -from [get_ports spike]
