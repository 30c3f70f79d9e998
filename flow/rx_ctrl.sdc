# CLOCKS
create_clock -name clk_187 -period 5.333 [get_ports clk_187]

# clk_94 is clk_187 divided by two in the deserialiser's TSPC divider, so its rising edge follows a
# clk_187 rising edge by the divider's clock-to-Q. The deser bench measures 151 to 247 ps over the
# four corners (div_delay_min_ps and div_delay_ps of `signoff sim signoff/lane.toml deser --corner C`,
# schematic), and a wider 0.1 to 1.0 ns is taken. The least delay is the source latency of clk_94,
# and the other 0.9 ns is uncertainty on the two crossings only: a latency range would also be
# applied between the clk_94 ports and registers, whose outside logic sees the same divider delay,
# and add 0.9 ns to each check. The divider is outside the block, so OpenSTA warns that clk_94 has
# no path from its master (STA-1062) and takes the latency given here.
create_generated_clock -name clk_94 -source [get_ports clk_187] -divide_by 2 [get_ports clk_94]
set_clock_latency -source 0.1 [get_clocks clk_94]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_uncertainty -from [get_clocks clk_94] -to [get_clocks clk_187] -setup 1.0
set_clock_uncertainty -from [get_clocks clk_187] -to [get_clocks clk_94] -hold 0.95

# DERATE
# Late paths are slowed and early paths sped up by 5%, on cells and nets of data and clock paths alike.
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk_187 clk_94}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# DESERIALISER WORD
# din is launched by the deserialiser's word register on its load clock, the inverse of clk187, so
# it changes after the falling edge of clk_187. The deser bench measures d0 to d15 changing 220 to
# 424 ps after that edge over the four corners (word_after_fall_min_ps and word_after_fall_ps,
# same command, schematic), and 0 to 1.0 ns is taken.
set_input_delay -clock clk_187 -clock_fall -max 1.0 [get_ports {din[*]}]
set_input_delay -clock clk_187 -clock_fall -min 0.0 [get_ports {din[*]}]

# APB PORTS
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set_input_delay -clock clk_94 -max 2.0 $apb_inputs
set_input_delay -clock clk_94 -min 0.1 $apb_inputs
set_output_delay -clock clk_94 -max 2.0 $apb_outputs
set_output_delay -clock clk_94 -min 0.0 $apb_outputs

# WORD, CODES AND STATUS
set lane_outputs [get_ports {word[*] trim_* h1_* shift[*] cal force_* train_done train_fail}]
set_output_delay -clock clk_94 -max 2.0 $lane_outputs
set_output_delay -clock clk_94 -min 0.0 $lane_outputs

# PHASE CODE
# ph moves on clk_187 through the ramp, so it is timed to that clock like the other codes to theirs.
set_output_delay -clock clk_187 -max 2.0 [get_ports {ph[*]}]
set_output_delay -clock clk_187 -min 0.0 [get_ports {ph[*]}]

# RESET
# rst_n asserts asynchronously and each domain releases through its own rst_sync, so the port's
# paths to the synchronisers are not timed. The synchronised resets are timed as recovery and removal.
set_false_path -from [get_ports rst_n]

# WORD STEP CROSSING
# pair loads on the clk_187 edge after each clk_94 edge and then holds for two clk_187 periods, so
# its hold check on word belongs one clk_187 period after the default one.
set_multicycle_path -hold 1 -start -from [get_pins {u_word_step.pair*/CLK}] -to [get_pins {u_word_step.word*/D}]
