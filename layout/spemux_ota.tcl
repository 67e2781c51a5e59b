# Spemux cell amplifier layout

proc ota_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc ota_rect {layer x1 y1 x2 y2} {
    box values [ota_um $x1]um [ota_um $y1]um [ota_um $x2]um [ota_um $y2]um
    paint $layer
}

# Paint a square of half width around a point
proc ota_pad {layer x y half} {
    ota_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Place a via stack between two metals, with pads of legal area
proc ota_stack {x y bottom top} {
    set metals {m1 m2 m3 m4 m5 m6}
    set vias {via1 via2 via3 via4 via5}
    set pads {0.15 0.2 0.2 0.2 0.2 0.82}
    if {$top == 6} {
        lset pads 4 0.31
    }
    for {set level [expr {$bottom - 1}]} {$level < $top - 1} {incr level} {
        if {$level == 4} {
            ota_pad [lindex $vias $level] $x $y 0.31
        } else {
            ota_pad [lindex $vias $level] $x $y 0.1
        }
    }
    for {set level [expr {$bottom - 1}]} {$level < $top} {incr level} {
        ota_pad [lindex $metals $level] $x $y [lindex $pads $level]
    }
}

# Place a generated device with its origin at x y
# gencell drops the device by its lower left corner, so it is placed again
# by its origin, which is where the row and column offsets are measured from.
proc ota_device {name generator x y orient args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args doports 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [ota_um $x]um [ota_um $y]um
    } else {
        getcell $cell $orient child 0 0 parent [ota_um $x]um [ota_um $y]um
    }
    identify $name
    select clear
}

# Draw a substrate or well tie strip centred on y
proc ota_tap {diffusion contact x1 x2 y} {
    ota_rect $diffusion $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    ota_rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] \
        [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    ota_rect m1 $x1 [expr {$y - 0.12}] $x2 [expr {$y + 0.12}]
}

# Paint a pin shape and label it as a port
proc ota_pin {name index layer x1 y1 x2 y2} {
    ota_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Draw the Miller capacitor as a cell of its own, centred on its origin
# The generator's parameter check clips a side to 30 um, far inside the kit's
# 5625 um2 limit on one MIM, so its draw routine is called directly.
proc ota_miller {name side} {
    load $name -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    select clear
}

# List the role of each contact strip of a bias device with two groups
# The strip between the groups is a source and sources alternate from there,
# so no drain is shared between the groups.
proc ota_strips {first first_count second second_count} {
    set roles {}
    for {set k 0} {$k <= $first_count + $second_count} {incr k} {
        if {($k - $first_count) % 2 == 0} {
            lappend roles source
        } elseif {$k < $first_count} {
            lappend roles $first
        } else {
            lappend roles $second
        }
    }
    return $roles
}

proc spemux_ota_draw {} {
    # Set the bias mirror's finger counts, each split evenly over two rows
    set diode_fingers 2
    set tail_fingers 12
    set sink_fingers 24

    set side 46.8
    ota_miller spemux_miller $side

    load spemux_ota -silent
    set saved_units [units]
    units microns

    set width 60.0
    set height 49.0

    # Set the finger widths, and the pitches, each the length plus 0.38 um
    set bias_w 8.0
    set load_w 9.3
    set out_w 10.0
    set load_fingers 7
    set out_fingers 25
    set pitch_bias 2.38
    set pitch_input 2.3
    set pitch_load 0.88
    set pitch_out 0.68

    # Set the height of each row
    # Offsets from these follow the generator: contacts end 0.07 um inside
    # the diffusion, and a gate contact lies 0.14 to 0.30 um beyond it.
    set half [expr {$bias_w / 2.0}]
    set bias_rows [list [expr {2.15 + $half}] [expr {3.35 + $bias_w + $half}]]
    set input_tap_y [expr {[lindex $bias_rows end] + $half + 0.69}]
    set input_y [expr {$input_tap_y + 3.01}]
    set pmos_bottom [expr {$height - 2.15 - $out_w}]

    # Find contact k of a device from its left diffusion edge
    set column {{left pitch k} {expr {$left + 0.15 + $k * $pitch}}}

    # Place each bias row as sink and tail, the diode, then tail and sink
    # The diode's single finger in a row has no drain to share, so it stands
    # on its own diffusion. The upper row is the mirror image of the lower
    # one, so an odd share of a row's tail or sink falls on opposite sides.
    set bias_left 2.3
    set tail_row [expr {$tail_fingers / 2}]
    set sink_row [expr {$sink_fingers / 2}]
    set strips {}
    foreach row {0 1} y $bias_rows {
        set tail_left [expr {($tail_row + 1 - $row) / 2}]
        set sink_left [expr {($sink_row + 1 - $row) / 2}]
        set parts [list left [ota_strips sink $sink_left tail $tail_left] \
            diode [ota_strips diode [expr {$diode_fingers / 2}] diode 0] \
            right [ota_strips tail [expr {$tail_row - $tail_left}] \
                sink [expr {$sink_row - $sink_left}]]]
        set left $bias_left
        foreach {part roles} $parts {
            set fingers [expr {[llength $roles] - 1}]
            set device_width [expr {$fingers * $pitch_bias + 0.3}]
            ota_device bias${row}_$part sg13_lv_nmos \
                [expr {$left + $device_width / 2.0}] [expr {$y + 0.095}] "" \
                w $bias_w l 2 nf $fingers guard 0 topc 1 botc 0 conn_gates 1 \
                viagate 0 viasrc 0 viadrn 0
            set k 0
            foreach role $roles {
                lappend strips [list $row [apply $column $left $pitch_bias $k] $role]
                incr k
            }
            if {$row == 0 && $part eq "diode"} {
                set tail_x [expr {$left + $device_width / 2.0}]
            }
            set left [expr {$left + $device_width + 0.3}]
        }
    }
    set bias_right [expr {$left - 0.3}]

    # Tie sources down to the tap below, diode drains up to the gates, and
    # put vias on the sink and tail drains
    foreach strip $strips {
        lassign $strip row x role
        set y [lindex $bias_rows $row]
        switch $role {
            source {
                ota_rect m1 [expr {$x - 0.13}] [expr {$y - $half - 0.645}] \
                    [expr {$x + 0.13}] [expr {$y - $half + 0.1}]
            }
            diode {
                ota_rect m1 [expr {$x - 0.13}] [expr {$y + $half - 0.1}] \
                    [expr {$x + 0.13}] [expr {$y + $half + 0.2}]
            }
            sink {
                ota_pad via1 $x [expr {$y - 1.0}] 0.1
                lappend sink_drains($row) $x
            }
            tail {
                ota_pad via1 $x [expr {$y + 1.0}] 0.1
                lappend tail_drains($row) $x
            }
        }
    }

    # Join the gates of each bias row and bring them to the ibias bus
    set ibias_x 1.5
    foreach y $bias_rows {
        set gate_bottom [expr {$y + $half + 0.14}]
        ota_rect m1 1.2 $gate_bottom [expr {$bias_right - 0.02}] [expr {$gate_bottom + 0.16}]
        ota_rect m1 [expr {$ibias_x - 0.145}] [expr {$gate_bottom - 0.065}] \
            [expr {$ibias_x + 0.145}] [expr {$gate_bottom + 0.225}]
        ota_pad via1 $ibias_x [expr {$gate_bottom + 0.08}] 0.1
    }
    ota_rect m2 [expr {$ibias_x - 0.2}] 0 [expr {$ibias_x + 0.2}] \
        [expr {[lindex $bias_rows end] + $half + 0.365}]

    # Strap the sink drains to the output riser and the tail drains together
    set out_x 59.3
    foreach row {0 1} y $bias_rows {
        set xs [lsort -real $sink_drains($row)]
        ota_rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 1.2}] \
            [expr {$out_x + 0.25}] [expr {$y - 0.8}]
        set xs [lsort -real $tail_drains($row)]
        ota_rect m2 [expr {min([lindex $xs 0], $tail_x) - 0.2}] [expr {$y + 0.8}] \
            [expr {max([lindex $xs end], $tail_x) + 0.2}] [expr {$y + 1.2}]
    }

    # Draw the substrate ties and the vss spine
    set vss_x 0.65
    foreach y [lrange $bias_rows 1 end] {
        ota_tap psd psc $bias_left $bias_right [expr {$y - $half - 0.525}]
        ota_rect m1 [expr {$vss_x - 0.25}] [expr {$y - $half - 0.645}] $bias_left \
            [expr {$y - $half - 0.405}]
    }
    ota_tap psd psc $bias_left $bias_right $input_tap_y
    ota_rect m1 [expr {$vss_x - 0.25}] [expr {$input_tap_y - 0.12}] $bias_left \
        [expr {$input_tap_y + 0.12}]
    ota_rect m1 [expr {$vss_x - 0.25}] 0 [expr {$vss_x + 0.25}] \
        [expr {$input_tap_y + 0.12}]
    ota_tap psd psc 1.0 [expr {$width - 1.0}] 1.0

    # Place the input pair as dummy, then A B B A A B B A, then dummy
    # A is inn and B is inp, each two fingers sharing a drain.
    set input_first 2.9
    set input_kinds {dummy inn inp inp inn inn inp inp inn dummy}
    set input_x {}
    foreach kind $input_kinds index {0 1 2 3 4 5 6 7 8 9} {
        set x [expr {$input_first + $index * $pitch_input}]
        lappend input_x $x
        ota_device input$index sg13_lv_nmos $x [expr {$input_y + 0.095}] "" \
            w 5 l 0.35 nf 2 guard 0 topc 1 botc 0 conn_gates 1 \
            viagate 0 viasrc 0 viadrn 0
    }
    set gate_y [expr {$input_y + 2.72}]

    # Tie the dummies to vss, gate included
    foreach index {0 9} {
        set x [lindex $input_x $index]
        foreach offset {-0.73 0 0.73} {
            ota_rect m1 [expr {$x + $offset - 0.13}] $input_tap_y \
                [expr {$x + $offset + 0.13}] [expr {$input_y - 2.4}]
        }
        ota_rect m1 [expr {$x - 0.86}] [expr {$input_y + 2.2}] \
            [expr {$x + 0.86}] [expr {$input_y + 2.8}]
    }

    # Carry the inn gates up to their line
    set inn_bottom [expr {$input_y + 3.15}]
    set inn_top [expr {$input_y + 3.45}]
    set inn_x 1.8
    set inp_x 1.0
    foreach index {1 4 5 8} {
        set x [lindex $input_x $index]
        ota_rect m1 [expr {$x - 0.2}] [expr {$input_y + 2.64}] [expr {$x + 0.2}] $inn_top
    }
    ota_rect m1 [expr {$inn_x - 0.145}] $inn_bottom [expr {[lindex $input_x 8] + 0.2}] $inn_top
    ota_pad via1 $inn_x [expr {($inn_bottom + $inn_top) / 2.0}] 0.1

    # Join the inp gates in pairs, and the pairs on Metal2 under the inn line
    foreach {first second} {2 3 6 7} {
        set x1 [lindex $input_x $first]
        set x2 [lindex $input_x $second]
        ota_rect m1 [expr {$x1 - 0.73}] [expr {$input_y + 2.64}] \
            [expr {$x2 + 0.73}] [expr {$input_y + 2.80}]
        set middle [expr {($x1 + $x2) / 2.0}]
        ota_rect m1 [expr {$middle - 0.145}] [expr {$gate_y - 0.145}] \
            [expr {$middle + 0.145}] [expr {$gate_y + 0.145}]
        ota_pad via1 $middle $gate_y 0.1
    }
    ota_rect m2 [expr {$inp_x - 0.2}] [expr {$gate_y - 0.1}] \
        [expr {([lindex $input_x 6] + [lindex $input_x 7]) / 2.0 + 0.15}] \
        [expr {$gate_y + 0.1}]

    # Run the tail, mirror and first tracks over the input pair
    # The first riser stands on the last inp drain and the mirror riser on
    # the last inn drain, right of the first track's end.
    set tail_track [expr {$input_y - 1.4}]
    set mirror_track $input_y
    set first_track [expr {$input_y + 1.2}]
    set first_x [lindex $input_x 7]
    set mirror_x [lindex $input_x 8]
    foreach index {1 2 3 4 5 6 7 8} {
        set x [lindex $input_x $index]
        foreach offset {-0.73 0.73} {
            ota_pad via1 [expr {$x + $offset}] $tail_track 0.1
        }
        if {[lindex $input_kinds $index] eq "inn"} {
            ota_pad via1 $x $mirror_track 0.1
        } else {
            ota_pad via1 $x $first_track 0.1
        }
    }
    ota_rect m2 [expr {[lindex $input_x 1] - 0.93}] [expr {$tail_track - 0.2}] \
        [expr {$tail_x + 0.2}] [expr {$tail_track + 0.2}]
    ota_rect m2 [expr {[lindex $input_x 1] - 0.2}] [expr {$mirror_track - 0.2}] \
        [expr {$mirror_x + 0.2}] [expr {$mirror_track + 0.2}]
    ota_rect m2 [expr {[lindex $input_x 2] - 0.2}] [expr {$first_track - 0.2}] \
        [expr {$first_x + 0.2}] [expr {$first_track + 0.2}]

    # Bring the tail straps up to the tail track on Metal3
    # A Metal2 riser would cross the upper row's sink strap.
    foreach y $bias_rows {
        ota_stack $tail_x [expr {$y + 1.0}] 2 3
    }
    ota_stack $tail_x $tail_track 2 3
    ota_rect m3 [expr {$tail_x - 0.2}] [expr {[lindex $bias_rows 0] + 0.8}] \
        [expr {$tail_x + 0.2}] [expr {$tail_track + 0.2}]

    # Place the output device, then the mirror load, along the vdd rail
    # The output device goes on the left, under the first riser, because
    # that riser stands left of the mirror riser.
    set out_left 2.3
    set out_width [expr {$out_fingers * $pitch_out + 0.3}]
    set loadout_left [expr {$out_left + $out_width + 0.3}]
    set load_width [expr {$load_fingers * $pitch_load + 0.3}]
    set load_left [expr {$loadout_left + $load_width + 0.3}]
    set load_right [expr {$load_left + $load_width}]
    set pmos_args {sg13_lv_pmos guard 0 topc 0 botc 1 conn_gates 1
        viagate 0 viasrc 0 viadrn 0}
    set pmos_devices [list \
        [list out $out_left $out_w 0.3 $out_fingers $pitch_out] \
        [list loadout $loadout_left $load_w 0.5 $load_fingers $pitch_load] \
        [list load $load_left $load_w 0.5 $load_fingers $pitch_load]]
    foreach device $pmos_devices {
        lassign $device name left w l fingers pitch
        set x [expr {$left + ($fingers * $pitch + 0.3) / 2.0}]
        ota_device $name [lindex $pmos_args 0] $x [expr {$pmos_bottom + $w / 2.0 - 0.095}] "" \
            {*}[lrange $pmos_args 1 end] w $w l $l nf $fingers
    }

    # Tie PMOS sources up to vdd, the load drains down to their gates, and
    # put vias on the first and out drains
    set rail_bottom [expr {$height - 2.0}]
    set first_y [expr {$pmos_bottom + 1.35}]
    set out_y [expr {$pmos_bottom + 7.15}]
    foreach device $pmos_devices {
        lassign $device name left w l fingers pitch
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [apply $column $left $pitch $k]
            if {$k % 2} {
                ota_rect m1 [expr {$x - 0.13}] [expr {$pmos_bottom + $w - 0.1}] \
                    [expr {$x + 0.13}] $rail_bottom
            } elseif {$name eq "load"} {
                set reach [expr {$k == 0 ? 0.26 : 0.13}]
                ota_rect m1 [expr {$x - 0.13}] [expr {$pmos_bottom - 0.2}] \
                    [expr {$x + $reach}] [expr {$pmos_bottom + 0.1}]
            } elseif {$name eq "loadout"} {
                ota_pad via1 $x $first_y 0.1
            } else {
                ota_pad via1 $x $out_y 0.1
            }
        }
    }

    # Join the load gates across the pair of devices
    ota_rect m1 [apply $column $loadout_left $pitch_load $load_fingers] \
        [expr {$pmos_bottom - 0.30}] [apply $column $load_left $pitch_load 0] \
        [expr {$pmos_bottom - 0.14}]

    # Drop vias on the PMOS gates where the input tracks rise
    foreach x [list $mirror_x $first_x] {
        ota_rect m1 [expr {$x - 0.145}] [expr {$pmos_bottom - 0.43}] \
            [expr {$x + 0.145}] [expr {$pmos_bottom - 0.14}]
        ota_pad via1 $x [expr {$pmos_bottom - 0.285}] 0.1
    }
    ota_rect m2 [expr {$mirror_x - 0.2}] $mirror_track [expr {$mirror_x + 0.2}] \
        [expr {$pmos_bottom - 0.13}]
    ota_rect m2 [expr {$first_x - 0.2}] $first_track [expr {$first_x + 0.2}] \
        [expr {$first_y + 0.2}]

    # Place the nulling resistor upright beside the Miller capacitor
    set null_x 50.7
    set null_y [expr {$first_y + 1.84}]
    ota_device null rppd $null_x $null_y "" w 1 l 3.2 bar 0 guard 0

    # Strap the loadout drains and the output gate on to the resistor's lower head
    ota_rect m2 [expr {$first_x - 0.2}] [expr {$first_y - 0.2}] \
        [expr {$null_x + 0.2}] [expr {$first_y + 0.2}]

    # Strap the output drains across to the sink riser
    ota_rect m2 [expr {$out_left + 0.05}] [expr {$out_y - 0.2}] \
        [expr {$out_x + 0.25}] [expr {$out_y + 0.2}]
    ota_rect m2 [expr {$out_x - 0.25}] [expr {[lindex $bias_rows 0] - 1.2}] \
        [expr {$out_x + 0.25}] [expr {$out_y + 0.2}]

    # Draw the n-well and its tie under the vdd rail
    ota_rect nwell 1.9 [expr {$pmos_bottom - 0.35}] [expr {$load_right + 0.4}] \
        [expr {$height - 0.4}]
    ota_tap nsd nsc $out_left $load_right [expr {$height - 1.0}]

    # Place the Miller capacitor over the lower left of the block
    # Via4 must stay 0.81 um from the MIM, so both plates are reached from
    # the right: the top plate by a TopMetal1 strap down to the resistor, the
    # bottom plate by a Metal5 tab down to the output strap.
    set cap_centre [expr {0.4 + $side / 2.0 + 0.6}]
    box values 0 0 0 0
    getcell spemux_miller child 0 0 parent [ota_um $cap_centre]um [ota_um $cap_centre]um
    identify miller
    select clear
    set cap_right [expr {$cap_centre + $side / 2.0}]
    set zero_y [expr {$null_y + 1.84}]
    ota_rect m6 [expr {$cap_right - 1.0}] [expr {$zero_y - 0.82}] \
        [expr {$null_x + 0.82}] [expr {$zero_y + 0.82}]
    ota_stack $null_x $zero_y 2 6
    set plate_x [expr {$cap_right + 1.6}]
    ota_rect m5 [expr {$cap_right}] [expr {$out_y - 0.3}] \
        [expr {$plate_x + 0.2}] [expr {$out_y + 0.3}]
    ota_stack $plate_x $out_y 2 5

    # Draw the rails and pins
    ota_pin vdd 5 m1 0 $rail_bottom $width $height
    ota_pin vss 6 m1 0 0 $width 2.0
    ota_pin inp 1 m2 [expr {$inp_x - 0.2}] [expr {$gate_y - 0.1}] [expr {$inp_x + 0.2}] $height
    ota_pin inn 2 m2 [expr {$inn_x - 0.2}] $inn_bottom [expr {$inn_x + 0.2}] $height
    set out_stub_x [apply $column $out_left $pitch_out 16]
    ota_pin out 3 m2 [expr {$out_stub_x - 0.2}] [expr {$out_y - 0.2}] \
        [expr {$out_stub_x + 0.2}] $height
    ota_pin ibias 4 m2 [expr {$ibias_x - 0.2}] 0 [expr {$ibias_x + 0.2}] 2.0

    # Set the outline, which Magic reads in internal units of 5 nm
    units internal
    property FIXED_BBOX [list 0 0 [expr {round($width * 200)}] \
        [expr {round($height * 200)}]]
    units {*}$saved_units
    select clear
    return [list width $width height $height \
        pins [list inp $inp_x inn $inn_x out $out_stub_x]]
}
