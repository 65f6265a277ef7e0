# Sequencer constraints

# Clock
create_clock -name clk -period 37.037 [get_ports clk]

# Drive and load
# Inputs are driven like a small buffer in the tuner's core or the bias block. Every output
# feeds one gate-driver inverter (1 um and 2 um devices, about 6 fF) at an analog block over a
# few hundred microns of wire, so 25 fF is set.
set inputs [get_ports {pd ok code[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.025 $outputs

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets at the mean clock arrival
# code comes from a register of the tuner's core on the same clock. Its clock-to-output and the
# route across the die are given 10 ns, and the minimum of 0 leaves it no hold credit.
# pd and ok reach only asynchronous resets. They get the same 10 ns so that the reset tree stays
# bounded. Outputs have 10 ns for the wire to the core that samples ready.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Skip removal checks on pd and ok, which are asynchronous to clk. A late release is harmless,
# because each register that they free is a synchroniser stage or waits for a synchronised
# enable that stays low for two more edges.
set_false_path -hold -from [get_ports {pd ok}]
