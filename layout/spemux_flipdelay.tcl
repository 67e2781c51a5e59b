# Spemux flip delay layout

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir spemux_buffer.tcl]

proc spemux_flipdelay_draw {} {
    logic_drawn spemux_flipdelay

    ota_miller spemux_flipdelay_ramp 15.0

    load spemux_flipdelay -silent
    set saved_units [units]
    units microns

    set row [logic_row]
    set width 19.0
    set height [dict get $row height]
    set nmos_y [dict get $row nmos]

    # Set the columns: sink, read switch, late copy, the NAND's late and
    # read halves, output
    set sink_x 1.8
    set switch_x 4.0
    set late_x 5.1
    set second_x 6.2
    set first_x 7.3
    set out_x 8.6

    # Set the heights of the channel wires
    set ramp_y 4.0
    set late_y 5.0
    set nand_y 6.0
    set read_y 7.0
    set flip_y 9.0
    set ibias_y 10.0
    set cap_y 12.0

    # Place the devices
    logic_column xsink "" $sink_x 8 0 2 0
    logic_column xgate xrampp $switch_x 1 1 0.13 0.13
    logic_column xlaten xlatep $late_x 0.5 1 0.13 0.13
    logic_column xnandb xnandd $second_x 1 1 0.13 0.13
    logic_column xnanda xnandc $first_x 1 1 0.13 0.13
    logic_column xoutn xoutp $out_x 1 2 0.13 0.13

    # Tie the sources to the rails
    logic_down [logic_contact $sink_x 2 -1] 1
    logic_up [logic_contact $switch_x 0.13 -1] 1
    foreach {x wn wp} [list $late_x 0.5 1 $out_x 1 2] {
        logic_down [logic_contact $x 0.13 -1] $wn
        logic_up [logic_contact $x 0.13 -1] $wp
    }
    logic_down [logic_contact $second_x 0.13 -1] 1
    logic_up [logic_contact $second_x 0.13 -1] 1
    logic_up [logic_contact $first_x 0.13 1] 1

    # Feed the read switch from the sink's drain
    set tap [logic_contact $sink_x 2 1]
    logic_track [expr {$nmos_y + 0.4}] [expr {$tap - 0.13}] \
        [expr {[logic_contact $switch_x 0.13 -1] + 0.13}]

    # Contact the sink's gate above it
    set gate_top [expr {$nmos_y + 8.0}]
    ota_rect poly [expr {$sink_x - 0.45}] $gate_top [expr {$sink_x - 0.15}] $ibias_y
    logic_gate [expr {$sink_x - 0.3}] $ibias_y [expr {$sink_x - 0.3}] 0.15

    # Join the ramp drains and drive the late copy
    set ramp [logic_contact $switch_x 0.13 1]
    logic_drain $ramp 1 1
    logic_gate [expr {$late_x - 0.45}] $ramp_y $late_x 0.065
    logic_track $ramp_y [expr {$ramp - 0.13}] [expr {$late_x - 0.45}]

    # Drive the NAND's late half
    set late [logic_contact $late_x 0.13 1]
    logic_drain $late 0.5 1
    logic_gate [expr {$second_x - 0.45}] $late_y $second_x 0.065
    logic_track $late_y [expr {$late - 0.13}] [expr {$second_x - 0.45}]

    # Join the NMOS stack and the PMOS drains between the halves
    set inner_left [logic_contact $second_x 0.13 1]
    set inner_right [logic_contact $first_x 0.13 -1]
    set middle [expr {($second_x + $first_x) / 2.0}]
    logic_track [expr {$nmos_y + 0.5}] [expr {$inner_left - 0.13}] [expr {$inner_right + 0.13}]
    ota_rect m1 [expr {$inner_left - 0.13}] 15.07 [expr {$inner_right + 0.13}] 15.93

    # Bring the NAND output from both sides to the output gate
    set nand_n [logic_contact $first_x 0.13 1]
    logic_wire $nand_n [expr {$nmos_y + 0.5}] [expr {$nand_y + 0.155}]
    logic_wire $middle [expr {$nand_y - 0.155}] 15.5
    logic_gate [expr {$out_x - 0.45}] $nand_y $out_x 0.065
    logic_track $nand_y [expr {$middle - 0.13}] [expr {$out_x - 0.45}]

    # Join the output drains
    set flip [logic_contact $out_x 0.13 1]
    logic_drain $flip 1 2

    # Contact the read gates and join them on Metal2
    # The read half's pad sits right of its gate, above the NAND wire.
    set read_left [expr {$switch_x - 0.45}]
    set read_right [expr {$first_x + 0.45}]
    logic_gate $read_left $read_y $switch_x 0.065
    logic_gate $read_right $read_y $first_x 0.065
    ota_stack $read_left $read_y 1 2
    ota_stack $read_right $read_y 1 2

    logic_wells $width

    # Place the ramp capacitor over the devices
    # The ramp rises on Metal3 to a stack right of the MIM, which reaches
    # the top plate through TopMetal1. The bottom plate drops to vss through
    # a Metal5 tab at the same place. Both stacks keep Via4 and TopVia1 far
    # enough from the MIM.
    set cap_x 8.5
    set cap_mid [expr {$height / 2.0}]
    set stack_x 17.8
    box values 0 0 0 0
    getcell spemux_flipdelay_ramp child 0 0 parent [ota_um $cap_x]um [ota_um $cap_mid]um
    identify xramp
    select clear
    ota_stack $ramp $cap_y 1 3
    ota_rect m3 [expr {$ramp - 0.2}] [expr {$cap_y - 0.2}] \
        [expr {$stack_x + 0.2}] [expr {$cap_y + 0.2}]
    ota_stack $stack_x $cap_y 3 6
    ota_rect m6 [expr {$cap_x + 6.5}] [expr {$cap_y - 0.82}] \
        [expr {$stack_x + 0.82}] [expr {$cap_y + 0.82}]
    ota_rect m5 [expr {$cap_x + 7.5}] 0.2 [expr {$stack_x + 0.31}] 0.8
    ota_stack $stack_x 0.5 1 5

    # Label the ports
    # ibias runs down to the bottom edge, which is the top of the column
    # once the leaf is turned over.
    set ibias_x [expr {$sink_x - 0.3}]
    ota_stack $ibias_x $ibias_y 1 2
    ota_stack $flip $flip_y 1 2
    set pins [dict create]
    dict set pins read [logic_shape m2 [expr {$read_left - 0.15}] [expr {$read_y - 0.15}] \
        [expr {$read_right + 0.15}] [expr {$read_y + 0.15}]]
    dict set pins flip [logic_shape m2 [expr {$flip - 0.15}] [expr {$flip_y - 0.5}] \
        [expr {$flip + 0.15}] [expr {$flip_y + 0.5}]]
    dict set pins ibias [logic_shape m2 [expr {$ibias_x - 0.2}] 0 \
        [expr {$ibias_x + 0.2}] [expr {$ibias_y + 0.2}]]
    set index 1
    foreach name {read flip ibias} {
        ota_pin $name $index {*}[dict get $pins $name]
        incr index
    }
    set pins [dict merge $pins [logic_rails $width 4 5]]

    return [logic_finish spemux_flipdelay $width $height $pins $saved_units]
}
