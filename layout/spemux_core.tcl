# Spemux analog core layout

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir spemux_pair.tcl]
source [file join $layout_dir spemux_bias.tcl]
source [file join $layout_dir spemux_control.tcl]

# West margin, which holds the analog pins and the supply straps
proc core_margin {} {
    return 12.0
}

# x of a point of cell k's column, given as drawn for cell 0 of a tile
proc core_x {cell x} {
    set tile [expr {[core_margin] + [pair_width] * ($cell / 2)}]
    if {$cell % 2 == 0} {
        return [expr {$tile + $x}]
    }
    return [expr {$tile + [pair_width] - $x}]
}

# Vertical wire on one metal, centred on x
proc core_riser {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    ota_rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Label a drawn shape with a net name, for probes and the extracted netlist
proc core_label {name layer x1 y1 x2 y2} {
    ota_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select clear
}

# y range of a block's rail
proc core_rails {block supply} {
    lassign [dict get $block pins $supply] layer x1 y1 x2 y2
    return [list $y1 $y2]
}

# Pin rectangle of a block, moved to where the block is placed
proc core_block_pin {block name x y mirrored} {
    lassign [dict get $block pins $name] layer x1 y1 x2 y2
    if {$mirrored} {
        return [list $layer [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
    }
    return [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Draw a core of a number of pair tiles over the bias strip that feeds them
# The strip's cell is drawn by the procedure of its name with _draw added,
# which must place output k under cell k.
proc spemux_core_draw {{name spemux_core} {tiles 4} {bias_cell spemux_bias}} {
    set pair [spemux_pair_draw]
    set bias [${bias_cell}_draw]
    set column [spemux_column_draw]
    set control [spemux_control_draw]

    load $name -silent
    units microns
    set margin [core_margin]
    set tile [pair_width]
    set cells [expr {2 * $tiles}]
    set row_end [expr {$margin + $tiles * $tile}]
    set pitch 1.3

    # Stack the rows from the logic edge up
    # The columns face the sequencer, the bias strip feeds the cells from
    # below, and the input channel runs under the pairs.
    set column_top [dict get $column height]
    set bias_y [expr {$column_top + 3.0}]
    set bias_top [expr {$bias_y + [dict get $bias height]}]
    set input_y [expr {$bias_top + 2.5}]
    set pair_y [expr {$input_y + 1.6 + $pitch * $cells}]
    set pair_top [expr {$pair_y + [dict get $pair height]}]
    set control_x [expr {$row_end + 2.0}]
    set control_end [expr {$control_x + [dict get $control width]}]

    # Place the pairs, the bias strip, the columns and the shared logic
    for {set index 0} {$index < $tiles} {incr index} {
        pair_place spemux_pair xpair$index [expr {$margin + $index * $tile}] $pair_y 0
    }
    pair_place $bias_cell xbias $margin $bias_y 0
    for {set cell 0} {$cell < $cells} {incr cell} {
        pair_place spemux_column xcolumn$cell [core_x $cell 0] 0 [expr {$cell % 2}]
    }
    pair_place spemux_control xcontrol $control_x 0 0

    # Join each column to the bias strip and the bias strip to its cell
    # The bias riser passes the input channel on Metal2, under the inputs'
    # Metal3 tracks.
    for {set cell 0} {$cell < $cells} {incr cell} {
        core_riser m2 [core_x $cell 30.0] [expr {$column_top - 0.5}] [expr {$bias_y + 0.5}] 0.3
        core_riser m2 [core_x $cell 1.5] [expr {$column_top - 0.5}] [expr {$pair_y + 1.0}] 0.4
        core_label boost$cell m2 {*}[lrange [core_block_pin $bias boost$cell $margin $bias_y 0] 1 end]
        set bias_x [core_x $cell 1.5]
        core_label bias$cell m2 [expr {$bias_x - 0.2}] [expr {$bias_top}] [expr {$bias_x + 0.2}] [expr {$bias_top + 1.0}]
    }

    # Carry read and flip from each column up to its cell on Metal4
    # They cross the bias strip, which has no Metal4, and the input channel.
    for {set cell 0} {$cell < $cells} {incr cell} {
        foreach {name x} {read 55.5 flip 57.5} {
            core_riser m4 [core_x $cell $x] [expr {$column_top - 0.5}] [expr {$pair_y + 0.5}] 0.6
            set centre [core_x $cell $x]
            core_label $name$cell m4 [expr {$centre - 0.3}] [expr {$input_y - 1.5}] \
                [expr {$centre + 0.3}] [expr {$input_y - 0.5}]
        }
    }

    # Run each input along the channel from the west edge and up to its cell
    # Every track runs the whole row between two vss shields, so each input
    # carries the same wiring whichever cell it feeds. Inputs take one Metal3
    # track each, cell 0 lowest, and a riser crosses only the tracks above it.
    set inputs {}
    for {set track 0} {$track <= $cells} {incr track} {
        set y [expr {$input_y + 0.5 + $pitch * $track}]
        ota_rect m3 2.0 [expr {$y - 0.15}] $row_end [expr {$y + 0.15}]
        ota_stack 3.0 $y 3 4
    }
    for {set cell 0} {$cell < $cells} {incr cell} {
        set y [expr {$input_y + 0.5 + $pitch * ($cell + 0.5)}]
        set x [core_x $cell 53.5]
        ota_rect m3 0 [expr {$y - 0.2}] $row_end [expr {$y + 0.2}]
        ota_stack $x $y 3 4
        core_riser m4 $x [expr {$y - 0.3}] [expr {$pair_y + 0.5}] 0.6
        dict set inputs in$cell [list m3 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]]
    }

    # Bring vcm and out to the west edge on their own buses
    set buses [dict get $pair buses]
    foreach name {vcm out} {
        set y [expr {$pair_y + [dict get $buses $name]}]
        ota_rect m3 0 [expr {$y - 0.5}] $margin [expr {$y + 0.5}]
    }

    # Bring ibias from the bias strip to the west edge
    lassign [core_block_pin $bias ibias $margin $bias_y 0] ibias_layer ibias_x1 ibias_y1 ibias_x2 ibias_y2
    ota_rect $ibias_layer 0 $ibias_y1 [expr {$ibias_x1 + 0.1}] $ibias_y2

    # Drive sample and track along the row from the shared logic
    foreach name {sample track} {
        lassign [core_block_pin $control $name $control_x 0 0] layer x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {$pair_y + [dict get $buses $name]}]
        core_riser m2 $x [expr {$y2 - 0.5}] [expr {$y + 0.2}] 0.4
        ota_stack $x $y 2 3
        ota_rect m3 [expr {$row_end - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.2}] [expr {$y + 0.5}]
        core_label $name m3 [expr {$row_end - 0.5}] [expr {$y - 0.5}] $row_end [expr {$y + 0.5}]
    }

    # Strap the supplies at both ends of the rows
    # Each strap is Metal4 and meets every Metal1 rail of its supply through
    # a via stack at the rail.
    set straps [list vss 3.0 vdd 7.0 vss [expr {$control_end + 3.0}] vdd [expr {$control_end + 7.0}]]
    set rails [dict create vss {} vdd {}]
    foreach supply {vss vdd} {
        foreach {y1 y2} [dict get $pair $supply] {
            dict lappend rails $supply [list [expr {$pair_y + $y1}] [expr {$pair_y + $y2}] $margin $row_end]
        }
        lassign [core_rails $bias $supply] y1 y2
        dict lappend rails $supply [list [expr {$bias_y + $y1}] [expr {$bias_y + $y2}] $margin $row_end]
        lassign [core_rails $column $supply] y1 y2
        dict lappend rails $supply [list $y1 $y2 $margin $control_end]
    }
    foreach {supply x} $straps {
        set top 0.0
        foreach rail [dict get $rails $supply] {
            lassign $rail y1 y2 left right
            set y [expr {($y1 + $y2) / 2.0}]
            if {$x < $left} {
                ota_rect m1 [expr {$x - 0.3}] $y1 $left $y2
            } else {
                ota_rect m1 $right $y1 [expr {$x + 0.3}] $y2
            }
            ota_stack $x $y 1 4
            set top [expr {max($top, $y + 0.3)}]
        }
        core_riser m4 $x 0 $top 2.0
    }
    foreach supply {vss vdd} {
        lassign [core_rails $column $supply] y1 y2
        ota_rect m1 $row_end $y1 $control_x $y2
    }

    # Label the ports in the schematic's order
    # Analog pins sit on the west edge and logic pins on the south edge,
    # which faces the sequencer.
    set ports $inputs
    foreach name {vcm out} {
        set y [expr {$pair_y + [dict get $buses $name]}]
        dict set ports $name [list m3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]]
    }
    dict set ports ibias [list $ibias_layer 0 $ibias_y1 1.0 $ibias_y2]
    foreach name {clk hold reset busy first clk_logic hold_logic reset_logic sample_logic busy_logic first_logic} {
        lassign [core_block_pin $control $name $control_x 0 0] layer x1 y1 x2 y2
        dict set ports $name [list $layer $x1 0 $x2 [expr {min($y2, 0.6)}]]
    }
    for {set cell 0} {$cell < $cells} {incr cell} {
        foreach name {read_logic boost_logic} {
            lassign [core_block_pin $column $name [core_x $cell 0] 0 [expr {$cell % 2}]] layer x1 y1 x2 y2
            dict set ports $name$cell [list $layer $x1 0 $x2 [expr {min($y2, 0.6)}]]
        }
    }
    dict set ports vdd [list m4 6.0 0 8.0 2.0]
    dict set ports vss [list m4 2.0 0 4.0 2.0]
    set order {}
    for {set cell 0} {$cell < $cells} {incr cell} {
        lappend order in$cell
    }
    lappend order vcm ibias out clk hold reset busy first \
        clk_logic hold_logic reset_logic sample_logic busy_logic first_logic
    foreach name {read_logic boost_logic} {
        for {set cell 0} {$cell < $cells} {incr cell} {
            lappend order $name$cell
        }
    }
    lappend order vdd vss
    set index 1
    foreach name $order {
        ota_pin $name $index {*}[dict get $ports $name]
        incr index
    }

    # Set the outline, which Magic reads in internal units of 5 nm
    set width [expr {$control_end + 8.0}]
    units internal
    property FIXED_BBOX [list 0 0 [expr {round($width * 200)}] [expr {round($pair_top * 200)}]]
    units microns
    select clear
    return [dict create width $width height $pair_top]
}

# Report Magic's own rule check of a cell
# The kit's KLayout deck judges the GDS; this is printed for the designer.
proc core_magic_drc {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set errors [drc listall why]
    puts "$cell: [expr {[llength $errors] / 2}] of Magic's own rules reported"
    foreach {why boxes} $errors {
        foreach area $boxes {
            puts "  $why at $area um"
        }
    }
}

# Draw a core and write its GDS and LEF into the working folder
# Only one GDS is written, because Magic leaves the pSD out of the rppd cell
# in every later GDS of the session.
proc core_write {name tiles bias_cell} {
    set core [spemux_core_draw $name $tiles $bias_cell]
    puts "$name: [dict get $core width] um by [dict get $core height] um"
    core_magic_drc spemux_pair
    load $name
    gds write $name.gds
    puts "$name: wrote $name.gds"
    select top cell
    lef write $name -hide -toplayer
    puts "$name: wrote $name.lef"
}

# Draw the eight-channel core, unless a larger core's script reads this one
if {![info exists core_procedures_only]} {
    core_write spemux_core 4 spemux_bias
    quit -noprompt
}
