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

proc spemux_ota_draw {} {
    set side 46.8
    ota_miller spemux_miller $side

    load spemux_ota -silent
    set saved_units [units]
    units microns

    set width 60.0
    set height 49.0

    # Set the finger pitches, each the length plus 0.38 um
    set pitch_bias 2.38
    set pitch_input 2.3
    set pitch_load 0.88
    set pitch_out 0.68

    # Set the diffusion centre of each row
    # Offsets from these follow the generator: contacts end 0.07 um inside
    # the diffusion, and a gate contact lies 0.14 to 0.30 um beyond it.
    set bias_rows {}
    for {set k 0} {$k < 7} {incr k} {
        lappend bias_rows [expr {3.15 + 3.2 * $k}]
    }
    set input_tap_y [expr {[lindex $bias_rows end] + 1.69}]
    set input_y [expr {$input_tap_y + 3.01}]
    set load_y [expr {$input_y + 6.6}]
    set strip_y [expr {$load_y + 3.65}]
    set pmos_y [expr {$height - 4.65}]

    # Find contact k of a device from its left diffusion edge
    set column {{left pitch k} {expr {$left + 0.15 + $k * $pitch}}}

    # Place the bias mirror rows
    # Every finger is 2 um by 2 um, so the 8:42:82 ratio of diode, tail and
    # sink is set by finger count alone.
    set bias_left 2.3
    set bias_args {sg13_lv_nmos w 2 l 2 guard 0 topc 1 botc 0 conn_gates 1
        viagate 0 viasrc 0}
    set rows {}
    foreach index {0 1 2 3} fingers {21 21 21 19} {
        lappend rows [list sink$index $bias_left $fingers [lindex $bias_rows $index] 100]
    }
    lappend rows [list tail0 $bias_left 21 [lindex $bias_rows 4] 100]
    lappend rows [list diode $bias_left 8 [lindex $bias_rows 5] 0]
    lappend rows [list tail1 $bias_left 21 [lindex $bias_rows 6] 100]
    set bias_right [expr {$bias_left + 21 * $pitch_bias + 0.3}]
    foreach row $rows {
        lassign $row name left fingers y vias
        set x [expr {$left + ($fingers * $pitch_bias + 0.3) / 2.0}]
        ota_device $name [lindex $bias_args 0] $x [expr {$y + 0.095}] "" \
            {*}[lrange $bias_args 1 end] nf $fingers viadrn $vias
    }

    # Tie sources down to the tap below, and the diode drains up to its gates
    foreach row $rows {
        lassign $row name left fingers y vias
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [apply $column $left $pitch_bias $k]
            if {$k % 2} {
                ota_rect m1 [expr {$x - 0.13}] [expr {$y - 1.645}] \
                    [expr {$x + 0.13}] [expr {$y - 0.9}]
            } elseif {$name eq "diode"} {
                ota_rect m1 [expr {$x - 0.13}] [expr {$y + 0.9}] \
                    [expr {$x + 0.13}] [expr {$y + 1.2}]
            }
        }
    }

    # Join the gates of each bias row and bring them to the ibias bus
    set ibias_x 1.5
    foreach row $rows {
        lassign $row name left fingers y vias
        set right [expr {$left + $fingers * $pitch_bias + 0.28}]
        ota_rect m1 1.2 [expr {$y + 1.14}] $right [expr {$y + 1.30}]
        ota_rect m1 [expr {$ibias_x - 0.145}] [expr {$y + 1.075}] \
            [expr {$ibias_x + 0.145}] [expr {$y + 1.365}]
        ota_pad via1 $ibias_x [expr {$y + 1.22}] 0.1
    }
    ota_rect m2 [expr {$ibias_x - 0.2}] 0 [expr {$ibias_x + 0.2}] \
        [expr {[lindex $bias_rows end] + 1.365}]

    # Strap the sink drains to the output riser and the tail drains together
    set out_x 59.3
    foreach row $rows {
        lassign $row name left fingers y vias
        if {[string match sink* $name]} {
            ota_rect m2 [expr {$left + 0.05}] [expr {$y - 0.5}] \
                [expr {$out_x + 0.25}] [expr {$y - 0.1}]
        } elseif {[string match tail* $name]} {
            ota_rect m2 [expr {$left + 0.05}] [expr {$y - 0.5}] \
                [expr {$left + $fingers * $pitch_bias + 0.25}] [expr {$y - 0.1}]
        }
    }

    # Draw the substrate ties and the vss spine
    set vss_x 0.65
    foreach y [lrange $bias_rows 1 end] {
        ota_tap psd psc $bias_left $bias_right [expr {$y - 1.525}]
        ota_rect m1 [expr {$vss_x - 0.25}] [expr {$y - 1.645}] $bias_left \
            [expr {$y - 1.405}]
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
    set tail_track [expr {$input_y - 1.4}]
    set mirror_track $input_y
    set first_track [expr {$input_y + 1.2}]
    set first_x 24.9
    set mirror_x 25.7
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
        [expr {[lindex $input_x 8] + 0.93}] [expr {$tail_track + 0.2}]
    ota_rect m2 [expr {[lindex $input_x 1] - 0.2}] [expr {$mirror_track - 0.2}] \
        [expr {$mirror_x + 0.2}] [expr {$mirror_track + 0.2}]
    ota_rect m2 [expr {[lindex $input_x 2] - 0.2}] [expr {$first_track - 0.2}] \
        [expr {$first_x + 0.2}] [expr {$first_track + 0.2}]

    # Drop the tail track onto the tail straps
    set tail_x [apply $column $bias_left $pitch_bias 5]
    ota_rect m2 [expr {$tail_x - 0.2}] [expr {[lindex $bias_rows 4] - 0.5}] \
        [expr {$tail_x + 0.2}] $tail_track

    # Place the mirror load row, then the output device under the vdd rail
    set load_left 2.3
    set load_width [expr {13 * $pitch_load + 0.3}]
    set loadout_left [expr {$load_left + $load_width + 0.3}]
    set out_left 2.3
    set out_width [expr {50 * $pitch_out + 0.3}]
    set pmos_args {sg13_lv_pmos w 5 guard 0 topc 0 botc 1 conn_gates 1
        viagate 0 viasrc 0}
    ota_device load [lindex $pmos_args 0] [expr {$load_left + $load_width / 2.0}] \
        [expr {$load_y - 0.095}] "" {*}[lrange $pmos_args 1 end] l 0.5 nf 13 viadrn 0
    ota_device loadout [lindex $pmos_args 0] \
        [expr {$loadout_left + $load_width / 2.0}] [expr {$load_y - 0.095}] "" \
        {*}[lrange $pmos_args 1 end] l 0.5 nf 13 viadrn 100
    ota_device out [lindex $pmos_args 0] [expr {$out_left + $out_width / 2.0}] \
        [expr {$pmos_y - 0.095}] "" {*}[lrange $pmos_args 1 end] l 0.3 nf 50 \
        viadrn 100

    # Tie PMOS sources up to vdd, and the load drains down to their gates
    set rail_bottom [expr {$height - 2.0}]
    set strip_bottom [expr {$strip_y - 1.0}]
    set strip_top [expr {$strip_y + 1.0}]
    foreach device [list [list load $load_left $pitch_load 13 $load_y $strip_bottom] \
            [list loadout $loadout_left $pitch_load 13 $load_y $strip_bottom] \
            [list out $out_left $pitch_out 50 $pmos_y $rail_bottom]] {
        lassign $device name left pitch fingers y top
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [apply $column $left $pitch $k]
            if {$k % 2} {
                ota_rect m1 [expr {$x - 0.13}] [expr {$y + 2.4}] \
                    [expr {$x + 0.13}] $top
            } elseif {$name eq "load"} {
                set reach [expr {$k == 0 ? 0.26 : 0.13}]
                ota_rect m1 [expr {$x - 0.13}] [expr {$y - 2.7}] \
                    [expr {$x + $reach}] [expr {$y - 2.4}]
            }
        }
    }

    # Join the load gates across the pair of devices
    set loadout_last [apply $column $loadout_left $pitch_load 13]
    ota_rect m1 [apply $column $load_left $pitch_load 13] [expr {$load_y - 2.80}] \
        [apply $column $loadout_left $pitch_load 0] [expr {$load_y - 2.64}]

    # Draw the vdd strip between the PMOS rows, joined to the rail at both ends
    set well_right [expr {$out_left + $out_width + 0.4}]
    ota_rect m1 0 $strip_bottom [expr {$well_right + 1.0}] $strip_top
    ota_tap nsd nsc $load_left [expr {$out_left + $out_width}] $strip_y
    foreach x [list 0.3 [expr {$well_right + 0.7}]] {
        ota_rect m1 [expr {$x - 0.3}] $strip_top [expr {$x + 0.3}] $rail_bottom
    }

    # Drop vias on the PMOS gates where the input tracks rise
    foreach {x y} [list $mirror_x $load_y $first_x $pmos_y] {
        ota_rect m1 [expr {$x - 0.145}] [expr {$y - 2.93}] \
            [expr {$x + 0.145}] [expr {$y - 2.64}]
        ota_pad via1 $x [expr {$y - 2.785}] 0.1
    }
    ota_rect m2 [expr {$mirror_x - 0.2}] $mirror_track [expr {$mirror_x + 0.2}] \
        [expr {$load_y - 2.63}]
    ota_rect m2 [expr {$first_x - 0.2}] $first_track [expr {$first_x + 0.2}] \
        [expr {$pmos_y - 2.63}]

    # Place the nulling resistor upright beside the Miller capacitor
    set null_x 50.7
    set null_y [expr {$load_y + 1.84}]
    ota_device null rppd $null_x $null_y "" w 1 l 3.2 bar 0 guard 0

    # Strap the loadout drains on to the resistor's lower head
    ota_rect m2 [expr {$loadout_left + 0.05}] [expr {$load_y - 0.2}] \
        [expr {$null_x + 0.2}] [expr {$load_y + 0.2}]

    # Strap the output drains across to the sink riser
    ota_rect m2 [expr {$out_left + 0.05}] [expr {$pmos_y - 0.2}] \
        [expr {$out_x + 0.25}] [expr {$pmos_y + 0.2}]
    ota_rect m2 [expr {$out_x - 0.25}] [expr {[lindex $bias_rows 0] - 0.5}] \
        [expr {$out_x + 0.25}] [expr {$pmos_y + 0.2}]

    # Draw the n-well and its tie under the vdd rail
    ota_rect nwell 1.9 [expr {$load_y - 2.85}] $well_right [expr {$height - 0.4}]
    ota_tap nsd nsc $out_left [expr {$out_left + $out_width}] [expr {$height - 1.0}]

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
    ota_rect m5 [expr {$cap_right}] [expr {$pmos_y - 0.3}] \
        [expr {$plate_x + 0.2}] [expr {$pmos_y + 0.3}]
    ota_stack $plate_x $pmos_y 2 5

    # Draw the rails and pins
    ota_pin vdd 5 m1 0 $rail_bottom $width $height
    ota_pin vss 6 m1 0 0 $width 2.0
    ota_pin inp 1 m2 [expr {$inp_x - 0.2}] [expr {$gate_y - 0.1}] [expr {$inp_x + 0.2}] $height
    ota_pin inn 2 m2 [expr {$inn_x - 0.2}] $inn_bottom [expr {$inn_x + 0.2}] $height
    set out_stub_x [apply $column $out_left $pitch_out 44]
    ota_pin out 3 m2 [expr {$out_stub_x - 0.2}] [expr {$pmos_y - 0.2}] \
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
