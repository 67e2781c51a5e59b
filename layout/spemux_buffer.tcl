# Spemux control buffer layout

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir spemux_ota.tcl]

# Give the heights of the control row
# Every control cell shares this row, so cells abut with their rails and
# wells lined up. It is as tall as the flip delay's MIM plate.
proc logic_row {} {
    return {height 17.4 rail 1.0 nmos 1.4 pmos 16.0 well 11.0}
}

# Find the contact column of a device, on its left (-1) or right (+1)
proc logic_contact {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.19)}]
}

# Place an NMOS on the vss side and a PMOS on the vdd side, gates joined
# An empty PMOS name leaves the NMOS on its own.
proc logic_column {nmos pmos x wn wp ln lp} {
    set row [logic_row]
    set bottom [dict get $row nmos]
    set top [dict get $row pmos]
    set flags {nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    ota_device $nmos sg13_lv_nmos $x [expr {$bottom + $wn / 2.0}] "" \
        w $wn l $ln {*}$flags
    if {$pmos eq ""} {
        return
    }
    ota_device $pmos sg13_lv_pmos $x [expr {$top - $wp / 2.0}] "" \
        w $wp l $lp {*}$flags
    set half [expr {min($ln, $lp) / 2.0}]
    ota_rect poly [expr {$x - $half}] [expr {$bottom + $wn}] \
        [expr {$x + $half}] [expr {$top - $wp}]
}

# Draw a vertical Metal1 wire as wide as a contact column, or a horizontal
# one as tall as a gate pad
proc logic_wire {x y1 y2} {
    ota_rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc logic_track {y x1 x2} {
    ota_rect m1 $x1 [expr {$y - 0.155}] $x2 [expr {$y + 0.155}]
}

# Give a rectangle as a pin entry, rounded to the grid
proc logic_shape {layer x1 y1 x2 y2} {
    return [list $layer [ota_um $x1] [ota_um $y1] [ota_um $x2] [ota_um $y2]]
}

# Strap a contact column down to vss from an NMOS, or up to vdd from a PMOS
proc logic_down {x w} {
    set row [logic_row]
    logic_wire $x [expr {[dict get $row rail] - 0.1}] \
        [expr {[dict get $row nmos] + $w / 2.0}]
}

proc logic_up {x w} {
    set row [logic_row]
    logic_wire $x [expr {[dict get $row pmos] - $w / 2.0}] \
        [expr {[dict get $row height] - [dict get $row rail] + 0.1}]
}

# Join the drains of a column across the channel
proc logic_drain {x wn wp} {
    set row [logic_row]
    logic_wire $x [expr {[dict get $row nmos] + $wn / 2.0}] \
        [expr {[dict get $row pmos] - $wp / 2.0}]
}

# Contact a gate from a poly pad at x y, bridged to the gate line at gate
proc logic_gate {x y gate half} {
    ota_rect poly [expr {min($x - 0.15, $gate - $half)}] [expr {$y - 0.15}] \
        [expr {max($x + 0.15, $gate + $half)}] [expr {$y + 0.15}]
    ota_pad pc $x $y 0.08
    ota_rect m1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
}

# Draw the n-well and the substrate and well ties under the rails
proc logic_wells {width} {
    set row [logic_row]
    set height [dict get $row height]
    ota_rect nwell 0 [dict get $row well] $width $height
    ota_tap psd psc 0.3 [expr {$width - 0.3}] 0.5
    ota_tap nsd nsc 0.3 [expr {$width - 0.3}] [expr {$height - 0.5}]
}

# Label the rails as the last two ports
proc logic_rails {width vdd_index vss_index} {
    set row [logic_row]
    set height [dict get $row height]
    set rail [dict get $row rail]
    ota_pin vdd $vdd_index m1 0 [expr {$height - $rail}] $width $height
    ota_pin vss $vss_index m1 0 0 $width $rail
    return [list vdd [logic_shape m1 0 [expr {$height - $rail}] $width $height] \
        vss [logic_shape m1 0 0 $width $rail]]
}

# Set the outline, which Magic reads in internal units of 5 nm
proc logic_outline {width height} {
    set saved_units [units]
    units internal
    property FIXED_BBOX [list 0 0 [expr {round($width * 200)}] \
        [expr {round($height * 200)}]]
    units {*}$saved_units
}

# Return from the calling draw procedure with its cell, if this session has
# drawn it already
# The composites ask for the same leaves, and a second draw would place every
# device twice.
proc logic_drawn {name} {
    global logic_cells
    if {[info exists logic_cells($name)]} {
        return -level 2 $logic_cells($name)
    }
}

# Close a drawn cell and keep its outline and pins for the session
proc logic_finish {name width height pins saved_units} {
    global logic_cells
    logic_outline $width $height
    units {*}$saved_units
    select clear
    set logic_cells($name) [list width $width height $height pins $pins]
    return $logic_cells($name)
}

proc spemux_buffer_draw {} {
    logic_drawn spemux_buffer

    load spemux_buffer -silent
    set saved_units [units]
    units microns

    set row [logic_row]
    set width 2.7
    set height [dict get $row height]
    set first 0.8
    set second 1.9
    set gate_y 9.5
    set out_y 10.5
    set stages [list 1 $first 0.5 1 2 $second 2 4]

    # Place the input and output stages
    foreach {stage x wn wp} $stages {
        logic_column xn$stage xp$stage $x $wn $wp 0.13 0.13
    }

    # Tie each stage's left column to the rails and join its drains
    foreach {stage x wn wp} $stages {
        set source [logic_contact $x 0.13 -1]
        logic_down $source $wn
        logic_up $source $wp
        logic_drain [logic_contact $x 0.13 1] $wn $wp
    }

    # Contact both gates on their left and drive the second from the first
    set in_x [expr {$first - 0.45}]
    set mid_x [expr {$second - 0.45}]
    set out_x [logic_contact $second 0.13 1]
    logic_gate $in_x $gate_y $first 0.065
    logic_gate $mid_x $gate_y $second 0.065
    logic_track $gate_y [expr {[logic_contact $first 0.13 1] - 0.13}] $mid_x

    logic_wells $width

    # Bring in and out up to Metal2 and label the ports
    ota_stack $in_x $gate_y 1 2
    ota_stack $out_x $out_y 1 2
    set pins [dict create]
    dict set pins in [logic_shape m2 [expr {$in_x - 0.15}] [expr {$gate_y - 0.5}] \
        [expr {$in_x + 0.15}] [expr {$gate_y + 0.5}]]
    dict set pins out [logic_shape m2 [expr {$out_x - 0.15}] [expr {$out_y - 0.5}] \
        [expr {$out_x + 0.15}] [expr {$out_y + 0.5}]]
    ota_pin in 1 {*}[dict get $pins in]
    ota_pin out 2 {*}[dict get $pins out]
    set pins [dict merge $pins [logic_rails $width 3 4]]

    return [logic_finish spemux_buffer $width $height $pins $saved_units]
}
