# encoder constraints
current_design encoder

# converter clock
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# The arbiters' output NAND latches (2 um devices) drive t about as a buf_2 does.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {t[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
# d drives a few register inputs of the buck controller over a short wire.
set_load 0.010 [get_ports {d[*]}]

# port budgets
# Budgets count from the registers' mean clock arrival once the tree is built, so the tree's own
# latency (about 0.35 ns at slow) earns t no margin.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# T settles 0.30 ns before the sampling edge at the latest, the bound that the converter's timing
# rows hold. It moves no earlier than CLKS, which rises 1.4 ns or more after the clk rise (fast).
set_input_delay {*}$outside -max [expr {$clk_period - 0.30}] [get_ports {t[*]}]
set_input_delay {*}$outside -min 1.0 [get_ports {t[*]}]

# rst_n is taken to come from a register on clk elsewhere in the converter: half the period for its
# path, and at least a register's clock-to-output in hold.
set_input_delay {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.1 [get_ports rst_n]

# The controller is taken to sample d on the next clk rise: half the period for its wiring and setup.
set_output_delay {*}$outside -max 2.0 [get_ports {d[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {d[*]}]
