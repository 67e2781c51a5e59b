# Spemux bias distribution layout

source [file join [file dirname [file normalize [info script]]] spemux_ota.tcl]

# Paint a rectangle given two corners in any order
proc bias_rect {layer x1 y1 x2 y2} {
    ota_rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Join a contact strip at x to a Metal3 track
# The via lands on the strip as near the track as its ends allow, and a
# Metal2 stub covers the rest.
proc bias_strip_to_track {x bottom top track} {
    set y [expr {max($bottom + 0.2, min($top - 0.2, $track))}]
    ota_stack $x $y 1 2
    bias_rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track
    ota_stack $x $track 2 3
}

# List a pin's layer and corners, rounded to the grid
proc bias_shape {layer x1 y1 x2 y2} {
    return [list $layer [ota_um $x1] [ota_um $y1] [ota_um $x2] [ota_um $y2]]
}

# Drop a Metal2 wire from a via1 at y up to a Metal3 track
proc bias_drop {x y track} {
    ota_pad via1 $x $y 0.1
    bias_rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $track
    ota_stack $x $track 2 3
}

# Draw a horizontal Metal3 track over a list of x positions
proc bias_track {y xs} {
    set xs [lsort -real $xs]
    ota_rect m3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.15}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.15}]
}

# Rows and tracks of the strip, bottom to top, as diffusion edges and heights
proc bias_rows {} {
    set height 30.0
    set rows [dict create height $height]
    dict set rows vss_rail {0.3 1.5}
    dict set rows vdd_rail [list [expr {$height - 1.5}] [expr {$height - 0.3}]]
    dict set rows nmos_top 6.3
    dict set rows well_bottom 6.9
    set cluster_bottom 7.4
    set cluster_top [expr {$cluster_bottom + 4.0}]
    dict set rows cluster_bottom $cluster_bottom
    dict set rows cluster_top $cluster_top
    dict set rows cascode_y [expr {$cluster_top + 0.35}]
    dict set rows ref_line_y 9.0
    dict set rows vdd_line_y 12.4
    dict set rows cancel_bottom 13.4
    dict set rows cancel_top 17.4
    dict set rows vdd_bus {18.1 18.9}
    dict set rows mirror_bottom 19.1
    dict set rows mirror_top 23.1
    dict set rows ref_bus {23.24 24.16}
    dict set rows idle_bottom 24.3
    dict set rows idle_top 28.3
    dict set rows wire_y 4.3

    # Set the Metal3 tracks, one per output on each matched row
    for {set k 0} {$k < 8} {incr k} {
        dict lappend rows boost_tracks [expr {13.7 + 0.6 * $k}]
        dict lappend rows full_tracks [expr {19.25 + 0.6 * $k}]
        dict lappend rows mid_tracks [expr {24.8 + 0.6 * $k}]
    }
    dict set rows refmid_track [expr {19.25 + 0.6 * 8}]
    return $rows
}

# Draw the matched rows, reference branch and outputs of eight cells
# The half starts at x0 and feeds outputs first to first + 7. Its reference
# cascode sits at x0 + 20 with its drain on the ref line, which runs east
# to the matched rows. Instance names take the suffix. The result lists the
# risers, boost pins, and the x of the reference cascode's drain and of the
# cascode gate's via.
proc bias_half_draw {x0 first suffix ref_name} {
    set rows [bias_rows]
    dict with rows {}
    set pmos_args {guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0}
    set nmos_args {guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0}

    # Set the risers and boost pins of the eight outputs
    for {set k 0} {$k < 8} {incr k} {
        set pair [expr {$k / 2}]
        if {$k % 2 == 0} {
            lappend risers [expr {$x0 + 120.0 * $pair + 1.5}]
            lappend boost_pins [expr {$x0 + 120.0 * $pair + 30.0}]
        } else {
            lappend risers [expr {$x0 + 120.0 * $pair + 118.5}]
            lappend boost_pins [expr {$x0 + 120.0 * $pair + 90.0}]
        }
    }

    # Place the full mirror row, with the reference's two fingers in the middle
    # Each unit is a drain strip between two fingers. The three units of
    # every output sit at offsets from the middle that sum to zero, and
    # output 7 - k takes the mirror image of output k's offsets.
    set unit_order {3 0 7 2 4 1 5 6 4 5 6 7 ref 0 1 2 3 1 2 6 3 5 0 7 4}
    set pitch 2.38
    set mirror_centre [expr {$x0 + 242.38}]
    set mirror_fingers 50
    set mirror_first [expr {$mirror_centre - ($mirror_fingers / 2) * $pitch}]
    set mirror_left [expr {$mirror_first - 0.15}]
    set mirror_right [expr {$mirror_left + $mirror_fingers * $pitch + 0.3}]
    set mirror_y [expr {($mirror_bottom + $mirror_top) / 2.0 + 0.095}]
    ota_device mirror$suffix sg13_lv_pmos [expr {($mirror_left + $mirror_right) / 2.0}] $mirror_y "" \
        {*}$pmos_args w 4 l 2 nf $mirror_fingers topc 1 botc 0
    set strip_bottom [expr {$mirror_bottom + 0.07}]
    set strip_top [expr {$mirror_top - 0.07}]
    for {set strip 0} {$strip <= $mirror_fingers} {incr strip} {
        set x [expr {$mirror_first + $strip * $pitch}]
        if {$strip % 2 == 0} {
            ota_rect m1 [expr {$x - 0.13}] [lindex $vdd_bus 1] [expr {$x + 0.13}] \
                [expr {$strip_bottom + 0.1}]
            continue
        }
        set owner [lindex $unit_order [expr {$strip / 2}]]
        if {$owner eq "ref"} {
            bias_strip_to_track $x $strip_bottom $strip_top $refmid_track
            set refmid_x $x
        } else {
            bias_strip_to_track $x $strip_bottom $strip_top [lindex $full_tracks $owner]
            lappend full_xs($owner) $x
        }
    }

    # Place a dummy finger at each end of the mirror row
    # Dummies keep their gate on the ref bus and tie both strips to vdd, so
    # LVS drops them as shorted devices.
    set dummy_width [expr {$pitch + 0.3}]
    foreach left [list [expr {$mirror_left - 0.3 - $dummy_width}] [expr {$mirror_right + 0.3}]] \
            name [list mirror_dummy0$suffix mirror_dummy1$suffix] {
        ota_device $name sg13_lv_pmos [expr {$left + $dummy_width / 2.0}] $mirror_y "" \
            {*}$pmos_args w 4 l 2 nf 1 topc 1 botc 0
        foreach x [list [expr {$left + 0.15}] [expr {$left + 0.15 + $pitch}]] {
            ota_rect m1 [expr {$x - 0.13}] [lindex $vdd_bus 1] [expr {$x + 0.13}] \
                [expr {$strip_bottom + 0.1}]
        }
    }
    set array_left [expr {$mirror_left - 0.3 - $dummy_width}]
    set array_right [expr {$mirror_right + 0.3 + $dummy_width}]

    # Place the idle row as single fingers about x = 240, dummies at the ends
    # Each finger's source faces the middle, so the two risers that cross
    # the row there pass over gates and meet no drain via.
    set idle_order {dummy 0 1 2 3 4 5 6 7 dummy}
    set idle_pitch 8.38
    set idle_width [expr {$idle_pitch + 0.3}]
    set idle_y [expr {($idle_bottom + $idle_top) / 2.0 - 0.095}]
    set strip_bottom [expr {$idle_bottom + 0.07}]
    set strip_top [expr {$idle_top - 0.07}]
    foreach owner $idle_order index {0 1 2 3 4 5 6 7 8 9} {
        set left [expr {$x0 + 240.15 + ($index - 5) * ($idle_width + 0.3)}]
        ota_device idle$index$suffix sg13_lv_pmos [expr {$left + $idle_width / 2.0}] $idle_y "" \
            {*}$pmos_args w 4 l 8 nf 1 topc 0 botc 1
        set strips [list [expr {$left + 0.15}] [expr {$left + 0.15 + $idle_pitch}]]
        if {$index >= 5} {
            set strips [lreverse $strips]
        }
        lassign $strips drain source
        if {$owner eq "dummy"} {
            set sources $strips
        } else {
            set sources [list $source]
            bias_strip_to_track $drain $strip_bottom $strip_top [lindex $mid_tracks $owner]
            set idle_x($owner) $drain
        }
        foreach x $sources {
            ota_rect m1 [expr {$x - 0.13}] [expr {$strip_top - 0.1}] [expr {$x + 0.13}] \
                [lindex $vdd_rail 0]
        }
    }

    # Place the cancel row as single fingers, outputs 0 to 7 and back
    set cancel_order {dummy 0 1 2 3 4 5 6 7 7 6 5 4 3 2 1 0 dummy}
    set cancel_left [expr {$x0 + 180.0 - (18 * ($dummy_width + 0.3) - 0.3) / 2.0}]
    set cancel_y [expr {($cancel_bottom + $cancel_top) / 2.0 - 0.095}]
    set strip_bottom [expr {$cancel_bottom + 0.07}]
    set strip_top [expr {$cancel_top - 0.07}]
    set index 0
    foreach owner $cancel_order {
        set left [expr {$cancel_left + $index * ($dummy_width + 0.3)}]
        ota_device cancel$index$suffix sg13_lv_pmos [expr {$left + $dummy_width / 2.0}] $cancel_y "" \
            {*}$pmos_args w 4 l 2 nf 1 topc 0 botc 1
        set x1 [expr {$left + 0.15}]
        set x2 [expr {$x1 + $pitch}]
        if {$owner eq "dummy"} {
            foreach x [list $x1 $x2] {
                ota_rect m1 [expr {$x - 0.13}] [expr {$strip_top - 0.1}] [expr {$x + 0.13}] \
                    [lindex $vdd_bus 0]
            }
        } else {
            foreach x [list $x1 $x2] {
                ota_rect m1 [expr {$x - 0.13}] [expr {$strip_top - 0.1}] [expr {$x + 0.13}] \
                    [expr {$cancel_top + 0.2}]
            }
            ota_rect m1 [expr {$x1 - 0.13}] [expr {$cancel_top + 0.14}] [expr {$x2 + 0.13}] \
                [expr {$cancel_top + 0.44}]
            bias_strip_to_track $x1 $strip_bottom $strip_top [lindex $boost_tracks $owner]
            lappend cancel_xs($owner) $x1
        }
        incr index
    }
    set cancel_right [expr {$cancel_left + 18 * ($dummy_width + 0.3) - 0.3}]

    # Join the gates of the matched rows on the ref buses
    set ref_x [expr {$x0 + 152.0}]
    ota_rect m1 [expr {$ref_x - 0.2}] [lindex $ref_bus 0] [expr {$array_right - 0.1}] \
        [lindex $ref_bus 1]
    ota_rect m1 [expr {$ref_x - 0.2}] [expr {$cancel_bottom - 0.35}] \
        [expr {$cancel_right - 0.1}] [expr {$cancel_bottom - 0.14}]
    ota_stack $ref_x [expr {([lindex $ref_bus 0] + [lindex $ref_bus 1]) / 2.0}] 1 2
    ota_stack $ref_x [expr {$cancel_bottom - 0.25}] 1 2
    ota_stack $ref_x $ref_line_y 2 3
    ota_rect m2 [expr {$ref_x - 0.15}] $ref_line_y [expr {$ref_x + 0.15}] \
        [expr {([lindex $ref_bus 0] + [lindex $ref_bus 1]) / 2.0}]

    # Draw the vdd bus under the mirror row and tie it up to the rail
    ota_rect m1 [expr {$cancel_left - 0.2}] [lindex $vdd_bus 0] [expr {$array_right + 1.6}] \
        [lindex $vdd_bus 1]
    ota_rect m1 [expr {$array_right + 0.6}] [lindex $vdd_bus 0] [expr {$array_right + 1.6}] \
        [lindex $vdd_rail 0]

    # Draw each output's switch, cascode and inverter beside its riser
    # Positions are measured away from the riser, towards the middle of
    # the pair tile.
    set out_y [expr {$cluster_bottom + 2.0}]
    set spur_y [expr {($nmos_top + 0.3 + $cluster_bottom - 0.3) / 2.0}]
    for {set k 0} {$k < 8} {incr k} {
        set riser [lindex $risers $k]
        set side [expr {$k % 2 == 0 ? 1.0 : -1.0}]
        set output [expr {$first + $k}]
        foreach {name offset} {cas 1.88 cas_left 1.0 cas_right 2.76 full 3.36 mid 3.87 \
                inverter 4.725 inv_b 4.47 inv_supply 4.98 boost 5.5 gate_end 4.62 gate_start 3.6} {
            set at($name) [expr {$riser + $side * $offset}]
        }

        # Place the devices
        ota_device cas$output sg13_lv_pmos $at(cas) [expr {$cluster_bottom + 2.095}] "" \
            {*}$pmos_args w 4 l 0.5 nf 2 topc 1 botc 0
        ota_device switch$output sg13_lv_pmos [expr {($at(full) + $at(mid)) / 2.0}] \
            [expr {$cluster_bottom + 1.095}] "" {*}$pmos_args w 2 l 0.13 nf 1 topc 1 botc 0
        ota_device invp$output sg13_lv_pmos $at(inverter) [expr {$cluster_bottom + 0.405}] "" \
            {*}$pmos_args w 1 l 0.13 nf 1 topc 0 botc 1
        ota_device invn$output sg13_lv_nmos $at(inverter) [expr {$nmos_top - 0.155}] "" \
            {*}$nmos_args w 0.5 l 0.13 nf 1 topc 1 botc 0

        # Bring the cascode's drain out to the riser
        ota_pad via1 $at(cas) $out_y 0.1
        bias_rect m2 $riser [expr {$out_y - 0.15}] [expr {$at(cas) + $side * 0.15}] \
            [expr {$out_y + 0.15}]

        # Join the cascode sources to the switch, and drop to the idle track
        bias_rect m1 [expr {$at(cas_left) - $side * 0.13}] [expr {$cluster_bottom - 0.42}] \
            [expr {$at(mid) + $side * 0.13}] [expr {$cluster_bottom - 0.12}]
        foreach x [list $at(cas_left) $at(cas_right) $at(mid)] {
            ota_rect m1 [expr {$x - 0.13}] [expr {$cluster_bottom - 0.42}] [expr {$x + 0.13}] \
                [expr {$cluster_bottom + 0.1}]
        }
        bias_drop $at(cas_right) [expr {$cluster_bottom - 0.27}] [lindex $mid_tracks $k]
        lappend mid_ends($k) $at(cas_right) $idle_x($k)

        # Drop the switch's other side to the full track
        bias_drop $at(full) [expr {$cluster_bottom + 1.0}] [lindex $full_tracks $k]
        lappend full_ends($k) $at(full)

        # Carry the inverter output to the switch gate
        bias_rect m1 $at(gate_start) [expr {$cluster_bottom + 2.14}] $at(gate_end) \
            [expr {$cluster_bottom + 2.44}]
        ota_pad via1 $at(inv_b) [expr {$cluster_bottom + 2.29}] 0.1
        ota_pad via1 $at(inv_b) [expr {$cluster_bottom + 0.5}] 0.1
        ota_pad via1 $at(inv_b) [expr {$nmos_top - 0.25}] 0.1
        bias_rect m2 [expr {$at(inv_b) - 0.15}] [expr {$nmos_top - 0.4}] \
            [expr {$at(inv_b) + 0.15}] [expr {$cluster_bottom + 2.44}]

        # Join the inverter gates and drop to the boost track
        bias_rect m1 $at(inverter) [expr {$nmos_top + 0.14}] [expr {$at(boost) + $side * 0.15}] \
            [expr {$cluster_bottom - 0.14}]
        bias_drop $at(boost) $spur_y [lindex $boost_tracks $k]

        # Tie the inverter to the supplies
        ota_rect m1 [expr {$at(inv_supply) - 0.13}] [expr {$cluster_bottom + 0.8}] \
            [expr {$at(inv_supply) + 0.13}] [expr {$vdd_line_y - 0.25}]
        ota_rect m1 [expr {$at(inv_supply) - 0.13}] [lindex $vss_rail 1] \
            [expr {$at(inv_supply) + 0.13}] [expr {$nmos_top - 0.35}]

        # Lift the cascode gate to its line
        ota_rect m1 [expr {$at(cas) - 0.15}] [expr {$cluster_top + 0.14}] \
            [expr {$at(cas) + 0.15}] [expr {$cluster_top + 0.5}]
        ota_stack $at(cas) $cascode_y 1 3
    }

    # Place the reference cascode at the west end of the half
    # Its gate joins the cascode line at x0 + 19.53, where the cascode
    # diode of the eight-channel strip has its drain.
    set refcas_left [expr {$x0 + 20.0}]
    set refmid_x0 [expr {$refcas_left + 0.15}]
    set refcas_x [expr {$refcas_left + 1.03}]
    set cascode_x [expr {$x0 + 19.53}]
    ota_device refcas$suffix sg13_lv_pmos [expr {$refcas_left + 0.59}] [expr {$cluster_bottom + 2.095}] "" \
        {*}$pmos_args w 4 l 0.5 nf 1 topc 1 botc 0
    ota_rect m1 [expr {$cascode_x - 0.13}] [expr {$cluster_top + 0.14}] $refcas_x \
        [expr {$cluster_top + 0.5}]
    ota_stack $cascode_x $cascode_y 1 3
    ota_stack $refcas_x $ref_line_y 1 3
    ota_stack $refmid_x0 [expr {$cluster_top - 0.9}] 1 2
    bias_rect m2 [expr {$refmid_x0 - 0.15}] [expr {$cluster_top - 0.9}] \
        [expr {$refmid_x0 + 0.15}] $refmid_track
    ota_stack $refmid_x0 $refmid_track 2 3

    # Draw the Metal3 ref line and tracks
    ota_rect m3 [expr {$refcas_x - 0.2}] [expr {$ref_line_y - 0.2}] [expr {$ref_x + 0.2}] \
        [expr {$ref_line_y + 0.2}]
    bias_track $refmid_track [list $refmid_x0 $refmid_x]
    for {set k 0} {$k < 8} {incr k} {
        bias_track [lindex $full_tracks $k] [concat $full_ends($k) $full_xs($k)]
        bias_track [lindex $mid_tracks $k] $mid_ends($k)
        bias_track [lindex $boost_tracks $k] [concat [lindex $boost_pins $k] \
            [expr {[lindex $risers $k] + ($k % 2 == 0 ? 5.5 : -5.5)}] $cancel_xs($k)]
        ota_stack [lindex $boost_pins $k] [lindex $boost_tracks $k] 2 3
    }

    # Label the half's ref bus
    ota_rect m1 [expr {$ref_x - 0.2}] [lindex $ref_bus 0] [expr {$ref_x + 0.8}] [lindex $ref_bus 1]
    label $ref_name c m1
    select clear
    return [list risers $risers boost_pins $boost_pins refcas_x $refcas_x]
}

# Place the cascode diode in the cluster row at the west end
proc bias_casdiode_draw {} {
    set rows [bias_rows]
    dict with rows {}
    set pmos_args {guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0}
    set casdiode_left 11.0
    set casdiode_strips [list [expr {$casdiode_left + 0.15}] [expr {$casdiode_left + 8.53}]]
    ota_device casdiode sg13_lv_pmos [expr {$casdiode_left + 4.34}] \
        [expr {$cluster_bottom + 1.905}] "" {*}$pmos_args w 4 l 8 nf 1 topc 0 botc 1
    lassign $casdiode_strips supply_x diode_x
    ota_rect m1 [expr {$supply_x - 0.13}] [expr {$cluster_top - 0.1}] [expr {$supply_x + 0.13}] \
        [expr {$vdd_line_y - 0.25}]
    ota_rect m1 [expr {$diode_x - 0.13}] [expr {$cluster_bottom - 0.3}] [expr {$diode_x + 0.13}] \
        [expr {$cluster_bottom + 0.1}]
    ota_rect m1 [expr {$diode_x - 0.13}] [expr {$cluster_top - 0.1}] [expr {$diode_x + 0.15}] \
        [expr {$cluster_top + 0.5}]
    ota_stack $diode_x $cascode_y 1 3
}

# Draw the cascode line, n-well, ties, vdd line and rails over a width
# The vdd ties of each 480 um stretch stand clear of the matched rows and
# of every cluster.
proc bias_frame_draw {width} {
    set rows [bias_rows]
    dict with rows {}

    # Draw the cascode line
    ota_rect m3 0.0 [expr {$cascode_y - 0.2}] $width [expr {$cascode_y + 0.2}]

    # Draw the n-well, its ties and the substrate tie
    ota_rect nwell 0.0 $well_bottom $width [expr {$height - 0.25}]
    ota_tap nsd nsc 0.5 [expr {$width - 0.5}] [expr {$height - 0.9}]
    ota_tap nsd nsc 0.5 [expr {$width - 0.5}] $vdd_line_y
    ota_tap psd psc 0.5 [expr {$width - 0.5}] 0.9

    # Draw the vdd line over the cluster row and tie it up to the rail
    ota_rect m1 0.0 [expr {$vdd_line_y - 0.25}] $width [expr {$vdd_line_y + 0.25}]
    for {set x0 0.0} {$x0 < $width - 1.0} {set x0 [expr {$x0 + 480.0}]} {
        foreach x {60.0 140.0 330.0 420.0} {
            set x [expr {$x0 + $x}]
            ota_rect m1 [expr {$x - 0.5}] $vdd_line_y [expr {$x + 0.5}] [lindex $vdd_rail 0]
        }
    }
}

# Label the ports in the schematic's order and return the pin dict
# Takes the ibias shape and the halves' results, and labels the cascode line.
proc bias_ports_draw {width ibias halves} {
    set rows [bias_rows]
    dict with rows {}
    set count [expr {8 * [llength $halves]}]
    ota_pin ibias 1 {*}$ibias
    set pins [dict create ibias $ibias]
    set output 0
    foreach half $halves {
        foreach x [dict get $half boost_pins] track $boost_tracks {
            set shape [bias_shape m2 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] \
                [expr {$track + 0.2}]]
            ota_pin boost$output [expr {$output + 2}] {*}$shape
            dict set pins boost$output $shape
            incr output
        }
    }
    set output 0
    foreach half $halves {
        foreach x [dict get $half risers] {
            set shape [bias_shape m2 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] $height]
            ota_pin out$output [expr {$output + $count + 2}] {*}$shape
            dict set pins out$output $shape
            incr output
        }
    }
    set shape [bias_shape m1 0.0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]]
    ota_pin vdd [expr {2 * $count + 2}] {*}$shape
    dict set pins vdd $shape
    set shape [bias_shape m1 0.0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]]
    ota_pin vss [expr {2 * $count + 3}] {*}$shape
    dict set pins vss $shape
    ota_rect m3 1.0 [expr {$cascode_y - 0.2}] 2.0 [expr {$cascode_y + 0.2}]
    label cascode c m3
    select clear
    return $pins
}

# Set a cell's outline, which Magic reads in internal units of 5 nm
proc bias_outline {width height} {
    set saved_units [units]
    units internal
    property FIXED_BBOX [list 0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]]
    units {*}$saved_units
    select clear
}

proc spemux_bias_draw {} {
    load spemux_bias -silent
    set saved_units [units]
    units microns
    set rows [bias_rows]
    dict with rows {}
    set width 480.0
    set nmos_args {guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0}

    set half [bias_half_draw 0.0 0 "" ref]

    # Place the input diode between its two sinks at the west end
    # The strips run ref, vss, ibias, vss, cascode, so each sink is an end
    # finger and the diode's two fingers share the ibias drain.
    set sink_left 10.0
    ota_device sinks sg13_lv_nmos [expr {$sink_left + (4 * 8.38 + 0.3) / 2.0}] \
        [expr {$nmos_top - 2.0 + 0.095}] "" {*}$nmos_args w 4 l 8 nf 4 topc 1 botc 0
    set sink_strips {}
    for {set strip 0} {$strip <= 4} {incr strip} {
        lappend sink_strips [expr {$sink_left + 0.15 + $strip * 8.38}]
    }
    lassign $sink_strips sinkref_x vss_a ibias_x vss_b sinkcas_x
    foreach x [list $vss_a $vss_b] {
        ota_rect m1 [expr {$x - 0.13}] [lindex $vss_rail 1] [expr {$x + 0.13}] \
            [expr {$nmos_top - 3.9}]
    }
    ota_rect m1 [expr {$ibias_x - 0.13}] [expr {$nmos_top - 0.1}] [expr {$ibias_x + 0.13}] \
        [expr {$nmos_top + 0.2}]
    ota_stack $sinkref_x $wire_y 1 2
    bias_rect m2 [expr {$sinkref_x - 0.15}] $wire_y [expr {$sinkref_x + 0.15}] $ref_line_y
    ota_stack $sinkref_x $ref_line_y 2 3
    ota_stack $sinkcas_x $wire_y 1 2
    bias_rect m2 [expr {$sinkcas_x - 0.15}] $wire_y [expr {$sinkcas_x + 0.15}] $cascode_y
    ota_stack $sinkcas_x $cascode_y 2 3
    ota_stack $ibias_x $wire_y 1 3
    ota_rect m3 [expr {$sinkref_x - 0.2}] [expr {$ref_line_y - 0.2}] \
        [dict get $half refcas_x] [expr {$ref_line_y + 0.2}]

    bias_casdiode_draw
    bias_frame_draw $width

    set ibias [bias_shape m3 0.0 [expr {$wire_y - 0.2}] [expr {$ibias_x + 0.2}] \
        [expr {$wire_y + 0.2}]]
    set pins [bias_ports_draw $width $ibias [list $half]]
    bias_outline $width $height
    units {*}$saved_units
    select clear
    return [list width $width height $height pins $pins]
}
