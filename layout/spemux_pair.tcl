# Spemux cell pair layout

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir spemux_ota.tcl]
source [file join $layout_dir spemux_switches.tcl]

# Place a block with its origin at x y, mirrored left to right if asked
proc pair_place {cell name x y mirrored} {
    box values 0 0 0 0
    if {$mirrored} {
        getcell $cell h child 0 0 parent [ota_um $x]um [ota_um $y]um
    } else {
        getcell $cell child 0 0 parent [ota_um $x]um [ota_um $y]um
    }
    identify $name
    select clear
}

# Width of the tile, which four pairs repeat along the line
proc pair_width {} {
    return 120.0
}

# Mirror an x coordinate of cell 0 into cell 1
proc pair_x {cell x} {
    if {$cell == 0} {
        return $x
    }
    return [expr {[pair_width] - $x}]
}

# Vertical Metal2 wire, 0.3 um wide
proc pair_riser {x y1 y2} {
    ota_rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc spemux_pair_draw {} {
    set ota [spemux_ota_draw]
    set switches [spemux_cell_switches_draw]
    set caps [spemux_pair_caps_draw]

    load spemux_pair -silent
    units microns
    set width [pair_width]
    set ota_height [dict get $ota height]
    set joint 4.0
    set switch_y [expr {$ota_height + $joint}]
    set channel [expr {$switch_y + [dict get $switches height]}]
    set caps_x 1.36
    set buses [list vcm [expr {$channel + 5.9}] out [expr {$channel + 7.9}] \
        sample [expr {$channel + 9.9}] track [expr {$channel + 11.9}]]
    set caps_y [expr {$channel + 15.4}]

    # Place the amplifiers, switch blocks and capacitor row
    # Cell 1 is the mirror image of cell 0 about the middle of the pair.
    pair_place spemux_ota xota0 0 0 0
    pair_place spemux_ota xota1 $width 0 1
    pair_place spemux_cell_switches xswitches0 0 $switch_y 0
    pair_place spemux_cell_switches xswitches1 $width $switch_y 1
    pair_place spemux_pair_caps xcaps $caps_x $caps_y 0

    # Join the vdd rails of amplifiers and switch blocks across the joint
    ota_rect m1 0 [expr {$ota_height - 0.5}] $width [expr {$switch_y + 0.5}]

    # Join the vss rails of the switch blocks, and drop vss to the amplifiers
    set vss_y [expr {$channel - 1.0}]
    ota_rect m1 38.0 [expr {$channel - 2.0}] 82.0 $channel
    ota_rect m4 59.7 0.5 60.3 [expr {$vss_y + 0.3}]
    ota_stack 60.0 1.0 1 4
    ota_stack 60.0 $vss_y 1 4

    foreach cell {0 1} {

        # Join inn, vcm and aout from the switch block down to the amplifier
        # Each joint wire runs on Metal3 at its own height, and the order of
        # heights keeps every riser clear of the other joints' vias.
        set ota_pins [dict get $ota pins]
        foreach {switch_x ota_x rise} [list 3.59 [dict get $ota_pins inn] 1.0 \
                1.71 [dict get $ota_pins inp] 2.2 9.41 [dict get $ota_pins out] 3.4] {
            set y [expr {$ota_height + $rise}]
            set from [pair_x $cell $switch_x]
            set to [pair_x $cell $ota_x]
            pair_riser $from [expr {$y - 0.2}] [expr {$switch_y + 0.4}]
            pair_riser $to [expr {$ota_height - 0.3}] [expr {$y + 0.2}]
            ota_stack $from $y 2 3
            ota_stack $to $y 2 3
            ota_rect m3 [expr {min($from, $to)}] [expr {$y - 0.25}] \
                [expr {max($from, $to)}] [expr {$y + 0.25}]
        }

        # Carry in, read and flip from the bottom edge up the middle on Metal4
        # The wire that turns furthest left turns highest, so no turn crosses
        # a rising wire. IN stays at the far side of the block from the
        # summing stub.
        foreach {name stub_x rise_x turn} {in 37.8 53.5 0.8 read 29.6 55.5 2.4 flip 12.3 57.5 4.0} {
            set stub [pair_x $cell $stub_x]
            set rise [pair_x $cell $rise_x]
            set y [expr {$channel + $turn}]
            pair_riser $stub [expr {$channel - 0.3}] [expr {$y + 0.2}]
            ota_stack $stub $y 2 4
            ota_rect m4 [expr {min($stub, $rise) - 0.3}] [expr {$y - 0.3}] \
                [expr {max($stub, $rise) + 0.3}] [expr {$y + 0.3}]
            ota_rect m4 [expr {$rise - 0.3}] 0 [expr {$rise + 0.3}] [expr {$y + 0.3}]
        }

        # Lift vcm, out, sample and track to their buses
        foreach {name stub_x} {vcm 6.2 out 10.09 sample 5.6 track 32.5} {
            set stub [pair_x $cell $stub_x]
            set y [dict get $buses $name]
            pair_riser $stub [expr {$channel - 0.3}] [expr {$y + 0.2}]
            ota_stack $stub $y 2 3
        }

        # Bring the signal plate across to its pad
        set stub [pair_x $cell 35.45]
        set pad [pair_x $cell [expr {$caps_x + 4.0}]]
        set jog [expr {$channel + 13.9}]
        pair_riser $stub [expr {$channel - 0.3}] [expr {$jog + 0.2}]
        ota_rect m2 [expr {min($stub, $pad) - 0.2}] [expr {$jog - 0.2}] \
            [expr {max($stub, $pad) + 0.2}] [expr {$jog + 0.2}]
        pair_riser $pad [expr {$jog - 0.2}] [expr {$caps_y + 0.8}]
        ota_stack $pad [expr {$caps_y + 0.6}] 2 3

        # Bring the summing stub straight up to its pad
        set stub [pair_x $cell 1.0]
        set pad [pair_x $cell [expr {$caps_x + 1.0}]]
        pair_riser $stub [expr {$channel - 0.3}] [expr {$caps_y + 0.8}]
        ota_rect m2 [expr {min($stub, $pad) - 0.2}] [expr {$caps_y + 0.4}] \
            [expr {max($stub, $pad) + 0.2}] [expr {$caps_y + 0.8}]
        ota_stack $pad [expr {$caps_y + 0.6}] 2 3
    }

    # Shield the summing risers from the neighbouring tiles
    # Each strip is tied down to the vss rail of its switch block.
    foreach x [list 0.25 [expr {$width - 0.25}]] {
        ota_rect m2 [expr {$x - 0.25}] [expr {$channel - 1.5}] [expr {$x + 0.25}] \
            [expr {$caps_y + 3.0}]
        ota_pad via1 $x [expr {$channel - 1.0}] 0.1
    }

    # Draw the buses across the whole pair, so four pairs tile along the line
    foreach {name y} $buses {
        ota_rect m3 0 [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }

    # Label the ports in the schematic's order
    set ports {}
    foreach {name layer x half y2} {in m4 53.5 0.3 1.0 read m4 55.5 0.3 1.0 flip m4 57.5 0.3 1.0 ibias m2 1.5 0.2 2.0} {
        foreach cell {0 1} {
            set centre [pair_x $cell $x]
            dict set ports $name$cell [list $layer [expr {$centre - $half}] 0 [expr {$centre + $half}] $y2]
        }
    }
    dict for {name y} $buses {
        dict set ports $name [list m3 0 [expr {$y - 0.5}] 2.0 [expr {$y + 0.5}]]
    }
    dict set ports vdd [list m1 0 [expr {$ota_height - 0.5}] 2.0 [expr {$switch_y + 0.5}]]
    dict set ports vss [list m1 38.0 [expr {$channel - 2.0}] 40.0 $channel]
    set index 1
    foreach name {in0 in1 vcm out sample track read0 flip0 read1 flip1 ibias0 ibias1 vdd vss} {
        ota_pin $name $index {*}[dict get $ports $name]
        incr index
    }

    # Set the outline, which Magic reads in internal units of 5 nm
    set height [expr {$caps_y + [dict get $caps height]}]
    units internal
    property FIXED_BBOX [list 0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]]
    units microns
    select clear
    return [dict create width $width height $height buses $buses \
        vss [list 0.3 1.7 [expr {$channel - 1.8}] [expr {$channel - 0.2}]] \
        vdd [list [expr {$ota_height + 0.5}] [expr {$switch_y - 0.5}]]]
}
