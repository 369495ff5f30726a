# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n cmpp cmpn}]
# Each output carries its analog gates at about 1.3 fF per um of width plus 10 fF of
# routing. The largest DAC control reaches 14 um of gate and DRIVE reaches 45 um.
set_load 0.03 [all_outputs]
set_load 0.07 [get_ports drive]

# The comparator and the CDAC count from the strobe as it reaches them, so once the
# tree is built their budgets refer to the clock's arrival at cmpclk. cmpclk itself
# has no output delay, because it is that reference.
set strobe {}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set strobe [list -reference_pin [get_ports cmpclk]]
}

# COMPARATOR
# The decision settles within 2 ns of the strobe, and the SR latch behind the
# StrongARM holds it until the next strobe.
set decisions [get_ports {cmpp cmpn}]
set_input_delay -clock clk {*}$strobe -max 2.0 $decisions
set_input_delay -clock clk {*}$strobe -min 0.0 $decisions

# DAC CONTROLS
# The slowest CDAC bit settles to 0.1 LSB in 4.3 ns at slow_cold, so a control
# must reach the drivers 5 ns ahead of the next strobe.
set controls [get_ports {pos[*] neg[*]}]
set_output_delay -clock clk {*}$strobe -max 5.0 $controls
set_output_delay -clock clk {*}$strobe -min 0.0 $controls

# PHASES AND CODE
# Phases that share a node are half a slot apart, so every line must switch
# within a quarter slot of the CLK edge that starts it, whichever edge that is.
set phases [get_ports {pht sample drive ph1 ph2 ph3 ph4 ph5 dvalid dout[*]}]
set_output_delay -clock clk -max 5.0 $phases
set_output_delay -clock clk -clock_fall -max 5.0 -add_delay $phases
set_output_delay -clock clk -min 0.0 $phases
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $phases

# RESET
# RST_N is asynchronous. Its release must reach every register, clock gate and
# the strobe gate within half a slot, and it has no hold requirement.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
