# Spemux sequencer timing

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

proc names {objects} {
    set result {}
    foreach object $objects { lappend result [get_full_name $object] }
    return $result
}

proc worst {paths} {
    set result ""
    foreach path $paths {
        set slack [get_property $path slack]
        if {$result eq "" || $slack < $result} { set result $slack }
    }
    return $result
}

# Evaluate a Liberty function for the given pin values
proc evaluate {function values} {
    if {[regexp {[^A-Za-z0-9_!*+^&|() ]} $function] || [regexp {[A-Za-z0-9_)] +[A-Za-z0-9_(!]} $function]} {
        error "cannot evaluate the Liberty function '$function'"
    }
    set expression [string map {* " && " & " && " + " || " | " || " ^ " != "} $function]
    foreach {name value} $values {
        set expression [regsub -all "\\m$name\\M" $expression $value]
    }
    if {[regexp {[A-Za-z_]} $expression]} { error "the Liberty function '$function' has unknown pins" }
    return [expr $expression]
}

# Read the function of a cell's output pin
proc output_function {inst} {
    set outputs [get_pins -of_objects $inst -filter "direction == output"]
    if {[llength $outputs] != 1} { error "[get_full_name $inst] has [llength $outputs] outputs" }
    set library_cell [get_full_name [get_lib_cells -of_objects $inst]]
    set function [[get_lib_pins $library_cell/[get_property [lindex $outputs 0] lib_pin_name]] function]
    if {$function eq ""} { error "[get_full_name $inst] has no Liberty function" }
    return $function
}

# Count the inversions from the CLK port to a pin
proc clock_inversions {pin} {
    set inversions 0
    for {set level 0} {$level < 16} {incr level} {
        set net [get_nets -of_objects $pin]
        if {[llength [get_ports -quiet -of_objects $net]]} {
            if {[names [get_ports -of_objects $net]] ne "clk"} { error "[get_full_name $pin] is not clocked from CLK" }
            return $inversions
        }
        set driver [get_pins -of_objects $net -filter "direction == output"]
        set inst [get_cells -of_objects $driver]
        set inputs [get_pins -of_objects $inst -filter "direction == input"]
        if {[llength $inputs] != 1} { error "the clock of [get_full_name $pin] passes [get_full_name $inst]" }
        set function [output_function $inst]
        set input_name [get_property [lindex $inputs 0] lib_pin_name]
        if {[evaluate $function [list $input_name 0]] == [evaluate $function [list $input_name 1]]} {
            error "[get_full_name $inst] ($function) blocks CLK"
        }
        if {[evaluate $function [list $input_name 1]] == 0} { incr inversions }
        set pin [lindex $inputs 0]
    }
    error "the clock of [get_full_name $pin] passes more than 16 cells"
}

# Find the gates where CLK meets an enable
# OpenSTA infers no clock-gating check at these gates because the gated CLK
# reaches output ports and no register, so each gets data checks instead.
proc gating_gates {} {
    set registers [names [all_registers -cells]]
    set gates {}
    foreach inst [get_cells *] {
        if {[get_full_name $inst] in $registers} continue
        set clock_pins {}
        set enable_pins {}
        foreach pin [get_pins -of_objects $inst -filter "direction == input"] {
            if {[sta::is_clock $pin]} { lappend clock_pins $pin } else { lappend enable_pins $pin }
        }
        if {![llength $clock_pins] || ![llength $enable_pins]} continue
        if {[llength $clock_pins] != 1 || [llength $enable_pins] != 1} {
            error "[get_full_name $inst] mixes CLK with more than one other input"
        }
        lappend gates [list $inst [lindex $clock_pins 0] [lindex $enable_pins 0]]
    }
    return $gates
}

# Find the output ports that a gate drives through buffers
proc driven_ports {inst} {
    set ports {}
    set frontier [list $inst]
    for {set level 0} {$level < 4 && [llength $frontier]} {incr level} {
        set next {}
        foreach cell $frontier {
            foreach out [get_pins -of_objects $cell -filter "direction == output"] {
                set net [get_nets -of_objects $out]
                foreach port [get_ports -quiet -of_objects $net] { lappend ports [get_full_name $port] }
                foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
                    set load_cell [get_cells -of_objects $load]
                    if {[llength [get_pins -of_objects $load_cell -filter "direction == input"]] == 1} {
                        lappend next $load_cell
                    }
                }
            }
        }
        set frontier $next
    }
    return [lsort -unique $ports]
}

# Check the enable of each gate against both CLK edges at that gate
# The enable must settle before CLK opens the gate and must hold until CLK
# has closed it, or the read enable glitches and splits a slot. A data
# check is zero-cycle in OpenSTA. For an enable launched by the edge that
# closes the gate, as designed, the multicycle paths move its setup to the
# next opening edge and its hold to that closing edge. An enable launched
# by the opening edge keeps the zero-cycle setup against that edge and fails.
proc add_gating_checks {} {
    set enables {}
    set ports {}
    foreach gate [gating_gates] {
        lassign $gate inst clock_pin enable_pin
        set function [output_function $inst]
        set clock_name [get_property $clock_pin lib_pin_name]
        set enable_name [get_property $enable_pin lib_pin_name]

        # Find the CLK level that lets the enable through
        set open_levels {}
        foreach level {0 1} {
            if {[evaluate $function [list $clock_name $level $enable_name 0]]
                != [evaluate $function [list $clock_name $level $enable_name 1]]} {
                lappend open_levels $level
            }
        }
        if {[llength $open_levels] != 1} {
            error "[get_full_name $inst] ($function) does not gate CLK"
        }
        if {$open_levels == 1} {
            set open_edge -rise_from
            set close_edge -fall_from
        } else {
            set open_edge -fall_from
            set close_edge -rise_from
        }
        set launch_edge [expr {([clock_inversions $clock_pin] % 2) ? $open_edge : $close_edge}]

        # OpenSTA warns that the enable is no endpoint, but the multicycle
        # paths apply to its data checks.
        set_data_check $open_edge $clock_pin -to $enable_pin -setup 0.0
        set_data_check $close_edge $clock_pin -to $enable_pin -hold 0.0
        suppress_message STA 1551
        set_multicycle_path -setup 1 $launch_edge [get_clocks clk] -to $enable_pin
        set_multicycle_path -hold -1 $launch_edge [get_clocks clk] -to $enable_pin
        unsuppress_message STA 1551
        lappend enables $enable_pin

        set gate_ports [driven_ports $inst]
        if {![llength $gate_ports]} { error "[get_full_name $inst] gates CLK but drives no output port" }
        lappend ports {*}$gate_ports
        puts "timing: gating check at [get_full_name $inst] ($function), open at CLK $open_levels, driving $gate_ports"
    }

    # Refuse a netlist where some read enable escaped the search
    set slots 8
    if {[info exists ::env(SEQUENCER_SLOTS)]} { set slots $::env(SEQUENCER_SLOTS) }
    if {[llength [get_ports read*]] != $slots} {
        error "the block has [llength [get_ports read*]] read ports, not $slots"
    }
    for {set index 0} {$index < $slots} {incr index} {
        if {"read\[$index\]" ni $ports} { error "no gating check reaches read\[$index\]" }
    }
    return $enables
}

# Refuse an incomplete constraint set
if {![check_setup -verbose]} { error "check_setup found unconstrained or unclocked points" }

set enables [add_gating_checks]

# Report the worst paths
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded \
    > $::env(TIMING_REPORT)
set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} { error "no constrained path was found" }

# Report the gating checks
set gating_setup [worst [find_timing_paths -to $enables -path_delay max -group_path_count 100 -endpoint_path_count 1]]
set gating_hold [worst [find_timing_paths -to $enables -path_delay min -group_path_count 100 -endpoint_path_count 1]]
if {$gating_setup eq "" || $gating_hold eq ""} { error "the gating checks found no path" }
report_checks -to $enables -path_delay min_max -group_path_count 100 -endpoint_path_count 1 \
    -format full_clock_expanded > $::env(TIMING_REPORT).gating

# Time the end-of-frame clear
# OpenSTA follows clear arcs only when told to. With them, the CLK edge that
# ends the last slot reaches sample and busy through frame_clear and held.
set sta_preset_clear_arcs_enabled 1
set clk_flops [all_registers -clock clk]
set hold_ports [get_ports {sample busy}]
set clear_setup [worst [find_timing_paths -from $clk_flops -to $hold_ports -path_delay max -group_path_count 10]]
set clear_hold [worst [find_timing_paths -from $clk_flops -to $hold_ports -path_delay min -group_path_count 10]]
if {$clear_setup eq "" || $clear_hold eq ""} { error "no clear arc from CLK to sample or busy was found" }
report_checks -from $clk_flops -to $hold_ports -path_delay min_max -group_path_count 10 \
    -format full_clock_expanded > $::env(TIMING_REPORT).clear
set sta_preset_clear_arcs_enabled 0

# Print the worst of every check, then each kind of its own
set setup [expr {min($setup, $clear_setup)}]
set hold [expr {min($hold, $clear_hold)}]
foreach {name value} [list setup $setup hold $hold gating_setup $gating_setup gating_hold $gating_hold \
                          clear_setup $clear_setup clear_hold $clear_hold] {
    puts [format "timing: %s %.4f" $name $value]
}

# Note slew, capacitance and fanout beyond their limits
set electrical $::env(TIMING_REPORT).electrical
report_check_types -max_slew -max_capacitance -max_fanout -violators > $electrical
set file [open $electrical]
puts "timing: electrical violations [regexp -all {VIOLATED} [read $file]]"
close $file

# Count the cells, leaving out fill
set count 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER" || [string match {sg13g2_fill_*} [$master getName]]} continue
    incr count
}
puts "timing: cells $count"

# Report the routed block's outline in um
set die [[ord::get_db_block] getDieArea]
set unit [[ord::get_db_block] getDbUnitsPerMicron]
puts [format "timing: die %.2f %.2f" [expr {double([$die dx]) / $unit}] [expr {double([$die dy]) / $unit}]]
