# Spemux sequencer constraints

set clk_period 400
set half_period [expr {$clk_period / 2.0}]

# Slot count, 8 unless the flow is run for 16
set slots 8
if {[info exists ::env(SEQUENCER_SLOTS)]} { set slots $::env(SEQUENCER_SLOTS) }
if {$slots != 8 && $slots != 16} { error "the sequencer has 8 or 16 slots, not $slots" }

# A frame takes at most three periods and the slots, and HOLD follows at
# least 400 ns of tracking (3.2 us for 8 slots, 4.8 us for 16)
set hold_period [expr {(4 + $slots / 2) * $clk_period}]

# Each output must follow its clock edge within this time, which leaves the
# output buffer its share of the 3 ns from CLK to the switches
set edge_budget 2.0

# Bound of every asynchronous crossing
set crossing_bound 5.0

# Clocks
# CLK is used on both edges and also gates the read enables as data.
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name hold -period $hold_period [get_ports hold]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads of the analog neighbours
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Keep the kit's fanout limit
set_max_fanout 8 [current_design]

# Reset input
set_input_delay -clock clk -max 1.0 [get_ports reset]
set_input_delay -clock clk -min 0.0 [get_ports reset]

# Read and boost enables
# An output delay of half a period less the edge budget holds every enable
# to the budget after whichever CLK edge launched it.
set slot_ports [get_ports {read[*] boost[*] first}]
set_output_delay -clock clk -max [expr {$half_period - $edge_budget}] $slot_ports
set_output_delay -clock clk -min 0.0 $slot_ports
set_output_delay -clock clk -clock_fall -add_delay -max [expr {$half_period - $edge_budget}] $slot_ports
set_output_delay -clock clk -clock_fall -add_delay -min 0.0 $slot_ports

# Sample and busy
# HOLD lowers sample and raises busy through held, within the edge budget.
set sample_port [get_ports sample]
set busy_port [get_ports busy]
set_output_delay -clock hold -fall -max [expr {$hold_period - $edge_budget}] $sample_port
set_output_delay -clock hold -fall -min 0.0 $sample_port
set_output_delay -clock hold -rise -max [expr {$hold_period - $edge_budget}] $busy_port
set_output_delay -clock hold -rise -min 0.0 $busy_port

# The CLK edge that ends the last slot returns both through frame_clear and
# held's clear arc, which the timer follows only when preset and clear arcs
# are enabled, as the flow's timing script does. The return is held to the
# crossing bound, not the edge budget, because it passes the frame clear
# and the cells then track for at least 400 ns before the next HOLD edge.
foreach {edge port} [list -rise $sample_port -fall $busy_port] {
    set_output_delay -clock clk $edge -add_delay -max [expr {$half_period - $crossing_bound}] $port
    set_output_delay -clock clk $edge -add_delay -min 0.0 $port
    set_output_delay -clock clk -clock_fall $edge -add_delay -max [expr {$half_period - $crossing_bound}] $port
    set_output_delay -clock clk -clock_fall $edge -add_delay -min 0.0 $port
}

# A HOLD edge never raises sample or lowers busy
set_false_path -from [get_clocks hold] -rise_to $sample_port
set_false_path -from [get_clocks hold] -fall_to $busy_port

# done_fall only releases the frame clear. It falls half a period after
# done_rise, so it never asserts the clear, and no path from it through
# held's clear arc reaches sample or busy.
set done_fall_flop [get_cells done_fall*]
if {![llength $done_fall_flop]} { error "the netlist has lost done_fall" }
set_false_path -from $done_fall_flop -to [list $sample_port $busy_port]

# Find the ends of the crossings
set held_flop [all_registers -clock hold]
set held_clear [all_registers -clock hold -async_pins]
set sync_input [get_pins sync_stage1*/D]
if {![llength $held_flop] || ![llength $held_clear] || ![llength $sync_input]} {
    error "the netlist has lost the held flop or the synchroniser"
}

# RESET is asynchronous to both clocks. The bound keeps its recovery paths
# short against the 200 ns half period.
set_max_delay $crossing_bound -ignore_clock_latency -from [get_ports reset]

# While RESET is asserted, every CLK flop has its reset value at D, so a
# release near a CLK edge leaves them all at 0 and removal does not apply.
# RESET is released between frames, away from any HOLD edge, so held needs
# no removal check either.
set_false_path -hold -from [get_ports reset]

# held changes with HOLD, which has no phase relation to CLK, and
# sync_stage1 is the first stage of its synchroniser. The bound keeps the
# start of the frame two to three periods after HOLD.
set_max_delay $crossing_bound -ignore_clock_latency -from $held_flop -to $sync_input

# The synchroniser takes held at any phase, so hold does not apply there
set_false_path -hold -from $held_flop -to $sync_input

# frame_clear comes from CLK flops and clears held, whose clock is HOLD. The
# bound keeps the release, on the falling edge after the last slot, well
# inside the 400 ns of tracking that come before the next HOLD.
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk] -to $held_clear

# No HOLD edge meets the release in that time, so removal does not apply
set_false_path -hold -from [get_clocks clk] -to $held_clear
