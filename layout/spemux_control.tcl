# Spemux control column and shared control layout

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir spemux_buffer.tcl]
source [file join $layout_dir spemux_delay.tcl]
source [file join $layout_dir spemux_flipdelay.tcl]

# Place a leaf upside down with its lower left corner at x 0
# Turned over, a leaf has vss along the top, where the pair's amplifier
# above a column has its own vss rail, so the two rails can abut.
proc logic_place {cell name x} {
    set height [dict get [logic_row] height]
    box values 0 0 0 0
    getcell $cell v child 0 0 parent [ota_um $x]um [ota_um $height]um
    identify $name
    select clear
}

# Give a leaf's pin shape as placed at x, turned over
proc logic_placed {leaf name x} {
    set height [dict get [logic_row] height]
    lassign [dict get $leaf pins $name] layer x1 y1 x2 y2
    return [list $layer [expr {$x + $x1}] [expr {$height - $y2}] \
        [expr {$x + $x2}] [expr {$height - $y1}]]
}

# Find the centre of a placed pin
proc logic_centre {shape} {
    lassign $shape layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Draw the n-well across a composite cell, over the gaps between leaves
proc logic_composite {width} {
    set row [logic_row]
    set height [dict get $row height]
    ota_rect nwell 0 0 $width [expr {$height - [dict get $row well]}]
}

# Draw a vertical Metal2 wire, 0.3 um wide
proc logic_riser {x y1 y2} {
    ota_rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] \
        [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# Label the rails of a composite, vss along the top
proc logic_turned_rails {width vdd_index vss_index} {
    set row [logic_row]
    set height [dict get $row height]
    set rail [dict get $row rail]
    set rails [list vdd [logic_shape m1 0 0 $width $rail] \
        vss [logic_shape m1 0 [expr {$height - $rail}] $width $height]]
    ota_pin vdd $vdd_index {*}[dict get $rails vdd]
    ota_pin vss $vss_index {*}[dict get $rails vss]
    return $rails
}

# Label a composite's ports in the order given, on shapes from a dict
proc logic_label {shapes order} {
    set index 1
    foreach name $order {
        ota_pin $name $index {*}[dict get $shapes $name]
        incr index
    }
}

proc spemux_column_draw {} {
    logic_drawn spemux_column

    set buffer [spemux_buffer_draw]
    set flipdelay [spemux_flipdelay_draw]

    load spemux_column -silent
    set saved_units [units]
    units microns

    set width 60.0
    set height [dict get $buffer height]
    set read_logic_x 20.0
    set boost_logic_x 24.0
    set read_top 55.5
    set flip_top 57.5
    set boost_top 30.0
    set bias_top 1.5

    # Place the flip delay on the left and the buffers over their inputs
    set in_offset [lindex [logic_centre [logic_placed $buffer in 0]] 0]
    set read_buffer [expr {$read_logic_x - $in_offset}]
    set boost_buffer [expr {$boost_logic_x - $in_offset}]
    logic_place spemux_flipdelay xflip 0
    logic_place spemux_buffer xread $read_buffer
    logic_place spemux_buffer xboost $boost_buffer
    logic_composite $width

    # Bring the logic inputs up from the bottom edge
    set shapes [dict create]
    foreach {net x origin} [list read_logic $read_logic_x $read_buffer \
            boost_logic $boost_logic_x $boost_buffer] {
        set in_top [lindex [logic_placed $buffer in $origin] 4]
        dict set shapes $net [logic_shape m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $in_top]
    }

    # Run read from its buffer to the flip delay and on to the top edge
    # The Metal3 run lies on the flip delay's read pin.
    lassign [logic_centre [logic_placed $buffer out $read_buffer]] read_out out_y
    set read_pin [logic_placed $flipdelay read 0]
    set read_y [lindex [logic_centre $read_pin] 1]
    set read_tap 5.6
    logic_riser $read_out $out_y [expr {$read_y + 0.2}]
    ota_stack $read_out $read_y 2 3
    ota_stack $read_tap $read_y 2 3
    ota_rect m3 [expr {$read_tap - 0.2}] [expr {$read_y - 0.2}] \
        [expr {$read_top + 0.3}] [expr {$read_y + 0.2}]
    ota_stack $read_top $read_y 3 4
    dict set shapes read [logic_shape m4 [expr {$read_top - 0.3}] [expr {$read_y - 0.3}] \
        [expr {$read_top + 0.3}] $height]

    # Run flip from the flip delay to the top edge
    lassign [logic_centre [logic_placed $flipdelay flip 0]] flip_out flip_y
    ota_stack $flip_out $flip_y 2 3
    ota_rect m3 [expr {$flip_out - 0.2}] [expr {$flip_y - 0.2}] \
        [expr {$flip_top + 0.3}] [expr {$flip_y + 0.2}]
    ota_stack $flip_top $flip_y 3 4
    dict set shapes flip [logic_shape m4 [expr {$flip_top - 0.3}] [expr {$flip_y - 0.3}] \
        [expr {$flip_top + 0.3}] $height]

    # Run boost from its buffer to the top edge
    lassign [logic_centre [logic_placed $buffer out $boost_buffer]] boost_out out_y
    ota_rect m2 [expr {$boost_out - 0.15}] [expr {$out_y - 0.15}] \
        [expr {$boost_top + 0.15}] [expr {$out_y + 0.15}]
    dict set shapes boost [logic_shape m2 [expr {$boost_top - 0.15}] [expr {$out_y - 0.15}] \
        [expr {$boost_top + 0.15}] $height]

    # Take bias from the flip delay's own pin, which reaches the top edge
    set bias [logic_placed $flipdelay ibias 0]
    if {abs([lindex [logic_centre $bias] 0] - $bias_top) > 0.001} {
        error "spemux_column: the flip delay's ibias pin is not at x = $bias_top"
    }
    dict set shapes bias [logic_shape {*}$bias]

    logic_label $shapes {read_logic boost_logic read boost flip bias}
    set shapes [dict merge $shapes [logic_turned_rails $width 7 8]]

    return [logic_finish spemux_column $width $height $shapes $saved_units]
}

proc spemux_control_draw {} {
    logic_drawn spemux_control

    set buffer [spemux_buffer_draw]
    set delay [spemux_delay_draw]

    load spemux_control -silent
    set saved_units [units]
    units microns

    set width 36.6
    set height [dict get $buffer height]

    # Place the buffers on a 4 um pitch, then the delay and the track buffer
    # The buffer pins then fall between the odd-micron bottom pins, so the
    # Metal2 risers of the two never meet.
    set origins [dict create]
    set x 1.75
    foreach name {xclk xhold xreset xbusy xfirst xsample} {
        logic_place spemux_buffer $name $x
        dict set origins $name $x
        set x [expr {$x + 4.0}]
    }
    set delay_x 25.0
    set track_x 33.5
    logic_place spemux_delay xdelay $delay_x
    logic_place spemux_buffer xtrack $track_x
    logic_composite $width

    # List each bottom pin with the buffer pin it joins
    set nets {
        clk xclk in hold xhold in reset xreset in busy xbusy out first xfirst out
        clk_logic xclk out hold_logic xhold out reset_logic xreset out
        sample_logic xsample in busy_logic xbusy in first_logic xfirst in
    }

    # Join each pin to its buffer through a Metal3 run of its own height
    set shapes [dict create]
    set order {}
    set k 0
    foreach {net name port} $nets {
        set pin_x [expr {1.0 + 2.0 * $k}]
        set run_y [expr {1.6 + 0.7 * $k}]
        lassign [logic_centre [logic_placed $buffer $port [dict get $origins $name]]] \
            buffer_x buffer_y
        logic_riser $pin_x 0 [expr {$run_y + 0.2}]
        logic_riser $buffer_x [expr {$run_y - 0.2}] $buffer_y
        ota_stack $pin_x $run_y 2 3
        ota_stack $buffer_x $run_y 2 3
        ota_rect m3 [expr {min($pin_x, $buffer_x) - 0.2}] [expr {$run_y - 0.15}] \
            [expr {max($pin_x, $buffer_x) + 0.2}] [expr {$run_y + 0.15}]
        dict set shapes $net [logic_shape m2 [expr {$pin_x - 0.15}] 0 \
            [expr {$pin_x + 0.15}] [expr {$run_y + 0.2}]]
        lappend order $net
        incr k
    }

    # Join the sample buffer to the delay input and bring sample to the top
    set sample_out [logic_placed $buffer out [dict get $origins xsample]]
    lassign [logic_placed $delay in $delay_x] layer in_left in_bottom in_right in_top
    ota_rect m2 [lindex $sample_out 1] [expr {$in_bottom - 0.15}] \
        [expr {$in_left + 0.3}] $in_top
    set sample_top [expr {$delay_x + 3.0}]
    dict set shapes sample [logic_shape m2 [expr {$sample_top - 0.2}] $in_bottom \
        [expr {$sample_top + 0.2}] $height]

    # Join the delay output to the track buffer and bring track to the top
    lassign [logic_placed $delay out $delay_x] layer out_left out_bottom
    lassign [logic_placed $buffer in $track_x] layer in_left in_bottom in_right
    ota_rect m2 $out_left $out_bottom $in_right [expr {$out_bottom + 0.4}]
    lassign [logic_placed $buffer out $track_x] layer x1 track_bottom x2
    set track_out [expr {($x1 + $x2) / 2.0}]
    dict set shapes track [logic_shape m2 [expr {$track_out - 0.2}] $track_bottom \
        [expr {$track_out + 0.2}] $height]
    lappend order sample track

    logic_label $shapes $order
    set count [llength $order]
    set shapes [dict merge $shapes \
        [logic_turned_rails $width [expr {$count + 1}] [expr {$count + 2}]]]

    return [logic_finish spemux_control $width $height $shapes $saved_units]
}
