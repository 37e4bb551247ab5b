# pa_ctrl at its fastest clk
set period 31.25
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host register interface
# code and rst_n come from host registers on the same clk, and settled goes back to one.
# A third of the period is left on each side of the block, so code to settled, which is
# combinational, keeps a third for its own logic.
set host_inputs [list [get_ports code*] [get_ports rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_input_delay -clock clk -max [expr {$period / 3}] $host_inputs
set_input_delay -clock clk -min 1.0 $host_inputs
set_output_delay -clock clk -max [expr {$period / 3}] [get_ports settled]
set_output_delay -clock clk -min 0.0 [get_ports settled]
set_load 0.01 [get_ports settled]

# Enable lines
# Each EN pin drives up to 0.25 pF of line along the array, whose cells take the enables
# at their own 990 MHz phase edges, unrelated to clk. The output delay only bounds clk to EN,
# so that a step is complete on every line within two thirds of a clk period.
set_output_delay -clock clk -max [expr {$period / 3}] [get_ports en*]
set_output_delay -clock clk -min 0.0 [get_ports en*]
set_load 0.25 [get_ports en*]

# The array was simulated with a buf_8 on each EN pin, which gives 0.58 ns (20 % to 80 %)
# into 0.25 pF at the slow corner. The limit keeps the flow from leaving a weaker buffer there.
set_max_transition 0.6 [get_ports en*]
