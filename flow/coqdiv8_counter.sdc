# CLOCKS
set ref_period 40.0
set cnt_period 5.0  ;# divide-by-8 output at the 1.6 GHz stretch input
set port_share 0.2

create_clock -name REF_CLK -period $ref_period [get_ports ref_clk]
create_clock -name CNT_CLK -period $cnt_period [get_ports cnt_clk]

# The window reaches CNT_CLK through a two-stage synchroniser, and REF_CLK samples
# the count two of its periods after the window has closed, when the count is static.
set_clock_groups -asynchronous -group [get_clocks REF_CLK] -group [get_clocks CNT_CLK]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# TEST
# TEST changes at any time. A delay against each clock lets recovery bound its reset
# tree within either period. Removal is not checked, because when TEST rises only the
# first stage of each reset synchroniser can change, and every other register is held
# clear until its synchroniser releases it.
set_input_delay -clock REF_CLK [expr {$port_share * $ref_period}] [get_ports test]
set_input_delay -clock CNT_CLK -add_delay [expr {$port_share * $cnt_period}] [get_ports test]
set_false_path -hold -from [get_ports test]

# OUTPUTS
set_output_delay -clock REF_CLK -max [expr {$port_share * $ref_period}] [get_ports {pass count[*]}]
set_output_delay -clock REF_CLK -min 0.0 [get_ports {pass count[*]}]
