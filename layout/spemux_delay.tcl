# Spemux track delay layout

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir spemux_buffer.tcl]

proc spemux_delay_draw {} {
    logic_drawn spemux_delay

    ota_miller spemux_delay_ramp 4.0

    load spemux_delay -silent
    set saved_units [units]
    units microns

    set row [logic_row]
    set width 8.0
    set height [dict get $row height]

    # Set the columns: ramp, late copy, the NOR's late and input halves, output
    set ramp_x 1.2
    set late_x 2.8
    set second_x 3.9
    set first_x 5.0
    set out_x 6.1

    # Set the heights of the channel wires
    set ramp_y 4.0
    set late_y 5.0
    set nor_y 7.0
    set cap_y 8.7
    set out_y 9.0
    set in_y 10.0

    # Place the devices
    logic_column xrampn xrampp $ramp_x 1 0.3 0.13 1
    logic_column xlaten xlatep $late_x 0.5 1 0.13 0.13
    logic_column xnorb xnord $second_x 0.5 2 0.13 0.13
    logic_column xnora xnorc $first_x 0.5 2 0.13 0.13
    logic_column xoutn xoutp $out_x 1 2 0.13 0.13

    # Tie the sources to the rails
    logic_down [logic_contact $ramp_x 0.13 -1] 1
    logic_up [logic_contact $ramp_x 1 -1] 0.3
    foreach {x wn wp} [list $late_x 0.5 1 $out_x 1 2] {
        logic_down [logic_contact $x 0.13 -1] $wn
        logic_up [logic_contact $x 0.13 -1] $wp
    }
    logic_down [logic_contact $second_x 0.13 -1] 0.5
    logic_down [logic_contact $first_x 0.13 1] 0.5
    logic_up [logic_contact $first_x 0.13 1] 2

    # Join the ramp drains
    # The long PMOS puts its drain column 0.435 um right of the NMOS's, so
    # the strap steps across under the PMOS.
    set ramp [logic_contact $ramp_x 0.13 1]
    set ramp_p [logic_contact $ramp_x 1 1]
    set step_y 15.2
    logic_wire $ramp 1.9 [expr {$step_y + 0.155}]
    logic_track $step_y [expr {$ramp - 0.13}] [expr {$ramp_p + 0.13}]
    logic_wire $ramp_p [expr {$step_y - 0.155}] 15.85

    # Drive the late copy from the ramp
    set late [logic_contact $late_x 0.13 1]
    logic_gate [expr {$late_x - 0.45}] $ramp_y $late_x 0.065
    logic_track $ramp_y [expr {$ramp - 0.13}] [expr {$late_x - 0.45}]
    logic_drain $late 0.5 1

    # Drive the NOR's late half
    logic_gate [expr {$second_x - 0.45}] $late_y $second_x 0.065
    logic_track $late_y [expr {$late - 0.13}] [expr {$second_x - 0.45}]

    # Join the parallel NMOS drains and the series PMOS between the halves
    set inner_left [logic_contact $second_x 0.13 1]
    set inner_right [logic_contact $first_x 0.13 -1]
    set middle [expr {($second_x + $first_x) / 2.0}]
    ota_rect m1 [expr {$inner_left - 0.13}] 1.47 [expr {$inner_right + 0.13}] 1.83
    logic_track 15.0 [expr {$inner_left - 0.13}] [expr {$inner_right + 0.13}]

    # Bring the NOR output from both sides to the output gate
    set nor_p [logic_contact $second_x 0.13 -1]
    logic_wire $middle 1.65 [expr {$nor_y + 0.155}]
    logic_wire $nor_p [expr {$nor_y - 0.155}] 15.0
    logic_gate [expr {$out_x - 0.45}] $nor_y $out_x 0.065
    logic_track $nor_y [expr {$nor_p - 0.13}] [expr {$out_x - 0.45}]

    # Join the output drains
    set out [logic_contact $out_x 0.13 1]
    logic_drain $out 1 2

    # Contact the input gates and join them on Metal2
    set in_left [expr {$ramp_x - 0.45}]
    set in_right [expr {$first_x - 0.45}]
    logic_gate $in_left $in_y $ramp_x 0.065
    logic_gate $in_right $in_y $first_x 0.065
    ota_stack $in_left $in_y 1 2
    ota_stack $in_right $in_y 1 2

    logic_wells $width

    # Place the ramp capacitor right of the ramp strap
    # The stack on the strap reaches the top plate through TopMetal1, and
    # the bottom plate drops to vss through a Metal5 tab, each far enough
    # from the MIM for Via4 and TopVia1.
    set cap_x 5.0
    box values 0 0 0 0
    getcell spemux_delay_ramp child 0 0 parent [ota_um $cap_x]um [ota_um $cap_y]um
    identify xramp
    select clear
    ota_stack $ramp $cap_y 1 6
    ota_rect m6 [expr {$ramp - 0.82}] [expr {$cap_y - 0.82}] \
        [expr {$cap_x - 1.0}] [expr {$cap_y + 0.82}]
    ota_rect m5 [expr {$cap_x - 0.3}] 0.2 [expr {$cap_x + 0.3}] [expr {$cap_y - 2.4}]
    ota_stack $cap_x 0.5 1 5

    # Label the ports
    ota_stack $out $out_y 1 2
    set pins [dict create]
    dict set pins in [logic_shape m2 [expr {$in_left - 0.15}] [expr {$in_y - 0.15}] \
        [expr {$in_right + 0.15}] [expr {$in_y + 0.15}]]
    dict set pins out [logic_shape m2 [expr {$out - 0.15}] [expr {$out_y - 0.5}] \
        [expr {$out + 0.15}] [expr {$out_y + 0.5}]]
    ota_pin in 1 {*}[dict get $pins in]
    ota_pin out 2 {*}[dict get $pins out]
    set pins [dict merge $pins [logic_rails $width 3 4]]

    return [logic_finish spemux_delay $width $height $pins $saved_units]
}
