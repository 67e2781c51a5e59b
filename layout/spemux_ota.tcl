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

proc spemux_ota_draw {} {
    load spemux_ota -silent
    set saved_units [units]
    units microns

    set width 60.0
    set height 27.7

    # Set the finger pitches, each the length plus 0.38 um
    set pitch_bias 2.38
    set pitch_load 1.38
    set pitch_out 0.68

    # Set the diffusion centre of each row
    # Offsets from these follow the generator: contacts end 0.07 um inside
    # the diffusion, and a gate contact lies 0.14 to 0.30 um beyond it.
    set bias_rows {3.15 6.35 9.55 12.75}
    set input_y 16.95
    set pmos_y 23.05

    # Find contact k of a device from its left diffusion edge
    set column {{left pitch k} {expr {$left + 0.15 + $k * $pitch}}}

    # Place the bias mirror rows
    set bias_left 2.3
    set bias_args {sg13_lv_nmos w 2 l 2 guard 0 topc 1 botc 0 conn_gates 1
        viagate 0 viasrc 0}
    set rows {}
    foreach y [lrange $bias_rows 0 2] index {1 2 3} {
        lappend rows [list sink$index $bias_left 20 $y 100]
    }
    set y4 [lindex $bias_rows 3]
    set tail_width [expr {8 * $pitch_bias + 0.3}]
    set diode_width [expr {5 * $pitch_bias + 0.3}]
    set diode_left [expr {$bias_left + $tail_width + 0.3}]
    set tail2_left [expr {$diode_left + $diode_width + 0.3}]
    lappend rows [list tail1 $bias_left 8 $y4 100]
    lappend rows [list diode $diode_left 5 $y4 0]
    lappend rows [list tail2 $tail2_left 8 $y4 100]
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
    foreach y $bias_rows {
        set right [expr {$bias_left + 20 * $pitch_bias + 0.15}]
        if {$y == $y4} {
            set right [expr {$tail2_left + 8 * $pitch_bias + 0.15}]
        }
        ota_rect m1 1.2 [expr {$y + 1.14}] $right [expr {$y + 1.30}]
        ota_rect m1 [expr {$ibias_x - 0.145}] [expr {$y + 1.075}] \
            [expr {$ibias_x + 0.145}] [expr {$y + 1.365}]
        ota_pad via1 $ibias_x [expr {$y + 1.22}] 0.1
    }
    ota_rect m2 [expr {$ibias_x - 0.2}] 0 [expr {$ibias_x + 0.2}] \
        [expr {$y4 + 1.365}]

    # Strap the drains of each bias row on Metal2
    set out_x 59.3
    foreach y [lrange $bias_rows 0 2] {
        ota_rect m2 [expr {$bias_left + 0.05}] [expr {$y - 0.5}] \
            [expr {$out_x + 0.25}] [expr {$y - 0.1}]
    }
    ota_rect m2 [expr {$bias_left + 0.05}] [expr {$y4 - 0.5}] \
        [expr {$tail2_left + 8 * $pitch_bias + 0.25}] [expr {$y4 - 0.1}]

    # Draw the substrate ties and the vss spine
    set vss_x 0.65
    foreach y [lrange $bias_rows 1 end] {
        ota_tap psd psc $bias_left [expr {$tail2_left + 8 * $pitch_bias + 0.3}] \
            [expr {$y - 1.525}]
        ota_rect m1 [expr {$vss_x - 0.25}] [expr {$y - 1.645}] $bias_left \
            [expr {$y - 1.405}]
    }
    set input_tap_y [expr {$input_y - 2.51}]
    ota_tap psd psc $bias_left [expr {$tail2_left + 8 * $pitch_bias + 0.3}] $input_tap_y
    ota_rect m1 [expr {$vss_x - 0.25}] [expr {$input_tap_y - 0.12}] $bias_left \
        [expr {$input_tap_y + 0.12}]
    ota_rect m1 [expr {$vss_x - 0.25}] 0 [expr {$vss_x + 0.25}] \
        [expr {$input_tap_y + 0.12}]
    ota_tap psd psc 1.0 [expr {$width - 1.0}] 1.0

    # Place the input pair as dummy, inn, inp, inp, inn, dummy
    set input_pitch 3.03
    set input_first 8.125
    set input_names {dummy1 inn1 inp1 inp2 inn2 dummy2}
    set input_x {}
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$input_first + $k * $input_pitch}]
        lappend input_x $x
        ota_device [lindex $input_names $k] sg13_lv_nmos $x \
            [expr {$input_y + 0.095}] "" w 4 l 2 nf 1 guard 0 topc 1 botc 0 \
            viagate 0 viasrc 0 viadrn 0
    }
    lassign $input_x x1 x2 x3 x4 x5 x6

    # Tie the dummies to vss, gate included
    foreach x [list $x1 $x6] side {-1 1} {
        foreach offset {-1.19 1.19} {
            set column_x [expr {$x + $offset}]
            ota_rect m1 [expr {$column_x - 0.15}] [expr {$input_tap_y}] \
                [expr {$column_x + 0.15}] [expr {$input_y - 1.9}]
        }
        set outer [expr {$x + $side * 1.19}]
        set inner [expr {$x + $side * 0.8}]
        ota_rect m1 [expr {min($outer, $inner) - 0.15}] [expr {$input_y + 1.75}] \
            [expr {max($outer, $inner) + 0.15}] [expr {$input_y + 2.30}]
    }

    # Join the inp gates, and carry the inn gates over them
    ota_rect m1 [expr {$x3 - 0.98}] [expr {$input_y + 2.14}] \
        [expr {$x4 + 0.98}] [expr {$input_y + 2.30}]
    set inn_line_bottom [expr {$input_y + 2.65}]
    set inn_line_top [expr {$input_y + 2.95}]
    foreach x [list $x2 $x5] {
        ota_rect m1 [expr {$x - 0.2}] [expr {$input_y + 2.14}] \
            [expr {$x + 0.2}] $inn_line_top
    }
    ota_rect m1 [expr {$x2 - 0.2}] $inn_line_bottom [expr {$x5 + 0.2}] $inn_line_top

    # Run the tail, mirror and first tracks over the input pair
    set tail_track [expr {$input_y - 1.4}]
    set mirror_track $input_y
    set first_track [expr {$input_y + 1.2}]
    foreach x [list $x2 $x3 $x4 $x5] {
        ota_pad via1 [expr {$x + 1.19}] $tail_track 0.1
    }
    foreach x [list $x2 $x5] {
        ota_pad via1 [expr {$x - 1.19}] $mirror_track 0.1
    }
    foreach x [list $x3 $x4] {
        ota_pad via1 [expr {$x - 1.19}] $first_track 0.1
    }
    ota_rect m2 [expr {$x2 + 1.19 - 0.15}] [expr {$tail_track - 0.2}] \
        [expr {$x5 + 1.19 + 0.15}] [expr {$tail_track + 0.2}]
    ota_rect m2 [expr {$x2 - 1.19 - 0.2}] [expr {$mirror_track - 0.2}] \
        [expr {$x5 - 1.19 + 0.15}] [expr {$mirror_track + 0.2}]

    # Place the PMOS row: mirror load pair, then the output device
    set load_left 2.3
    set load_width [expr {4 * $pitch_load + 0.3}]
    set loadout_left [expr {$load_left + $load_width + 0.3}]
    set out_left 16.7
    set out_width [expr {24 * $pitch_out + 0.3}]
    set pmos_args {sg13_lv_pmos w 5 guard 0 topc 0 botc 1 conn_gates 1
        viagate 0 viasrc 0}
    ota_device load [lindex $pmos_args 0] [expr {$load_left + $load_width / 2.0}] \
        [expr {$pmos_y - 0.095}] "" {*}[lrange $pmos_args 1 end] l 1 nf 4 viadrn 0
    ota_device loadout [lindex $pmos_args 0] \
        [expr {$loadout_left + $load_width / 2.0}] [expr {$pmos_y - 0.095}] "" \
        {*}[lrange $pmos_args 1 end] l 1 nf 4 viadrn 100
    ota_device out [lindex $pmos_args 0] [expr {$out_left + $out_width / 2.0}] \
        [expr {$pmos_y - 0.095}] "" {*}[lrange $pmos_args 1 end] l 0.3 nf 24 \
        viadrn 100

    # Tie PMOS sources up to vdd, and the load drains down to their gates
    set rail_bottom [expr {$height - 2.0}]
    foreach device [list [list load $load_left $pitch_load 4] \
            [list loadout $loadout_left $pitch_load 4] \
            [list out $out_left $pitch_out 24]] {
        lassign $device name left pitch fingers
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [apply $column $left $pitch $k]
            if {$k % 2} {
                ota_rect m1 [expr {$x - 0.13}] [expr {$pmos_y + 2.4}] \
                    [expr {$x + 0.13}] $rail_bottom
            } elseif {$name eq "load"} {
                set reach [expr {$k == 0 ? 0.26 : 0.13}]
                ota_rect m1 [expr {$x - 0.13}] [expr {$pmos_y - 2.7}] \
                    [expr {$x + $reach}] [expr {$pmos_y - 2.4}]
            }
        }
    }

    # Join the load gates, and extend the output gate towards the resistor
    set gate_bottom [expr {$pmos_y - 2.80}]
    set gate_top [expr {$pmos_y - 2.64}]
    set loadout_last [apply $column $loadout_left $pitch_load 4]
    set out_last [apply $column $out_left $pitch_out 24]
    set null_x 34.8
    ota_rect m1 [apply $column $load_left $pitch_load 4] $gate_bottom \
        [apply $column $loadout_left $pitch_load 0] $gate_top
    ota_rect m1 $out_last $gate_bottom [expr {$null_x + 0.15}] $gate_top

    # Drop vias on the PMOS gates where the input tracks rise
    set gate_via_y [expr {$pmos_y - 2.785}]
    set mirror_x [expr {$x2 - 1.19}]
    set first_out_x [apply $column $out_left $pitch_out 1]
    foreach x [list $mirror_x $first_out_x $null_x] {
        ota_rect m1 [expr {$x - 0.145}] [expr {$pmos_y - 2.93}] \
            [expr {$x + 0.145}] $gate_top
        ota_pad via1 $x $gate_via_y 0.1
    }

    # Rise from the input tracks to the PMOS row
    set first_load_x [expr {$x3 - 1.19}]
    ota_rect m2 [expr {$mirror_x - 0.2}] $mirror_track [expr {$mirror_x + 0.2}] \
        [expr {$pmos_y - 2.63}]
    ota_rect m2 [expr {$first_load_x - 0.2}] [expr {$first_track - 0.2}] \
        [expr {$first_out_x + 0.2}] [expr {$first_track + 0.2}]
    ota_rect m2 [expr {$first_load_x - 0.2}] $first_track \
        [expr {$first_load_x + 0.2}] [expr {$pmos_y + 0.2}]
    ota_rect m2 [expr {$first_out_x - 0.2}] $first_track \
        [expr {$first_out_x + 0.2}] [expr {$pmos_y - 2.63}]

    # Drop the tail track onto the tail strap
    set tail_x [apply $column $bias_left $pitch_bias 5]
    ota_rect m2 [expr {$tail_x - 0.2}] [expr {$y4 - 0.5}] [expr {$tail_x + 0.2}] \
        $tail_track

    # Strap the loadout and output drains
    ota_rect m2 [apply $column $loadout_left $pitch_load 0] [expr {$pmos_y - 0.2}] \
        [expr {$loadout_last + 0.1}] [expr {$pmos_y + 0.2}]
    set out_jog_x 33.7
    ota_rect m2 [expr {$out_left + 0.05}] [expr {$pmos_y - 0.2}] \
        [expr {$out_jog_x + 0.2}] [expr {$pmos_y + 0.2}]

    # Bring the output down and across to the sink straps
    set out_track 17.3
    ota_rect m2 [expr {$out_jog_x - 0.2}] [expr {$out_track - 0.2}] \
        [expr {$out_jog_x + 0.2}] [expr {$pmos_y + 0.2}]
    ota_rect m2 [expr {$out_jog_x - 0.2}] [expr {$out_track - 0.2}] \
        [expr {$out_x + 0.25}] [expr {$out_track + 0.2}]
    ota_rect m2 [expr {$out_x - 0.25}] [expr {[lindex $bias_rows 0] - 0.5}] \
        [expr {$out_x + 0.25}] [expr {$out_track + 0.2}]

    # Draw the n-well and its tie under the vdd rail
    ota_rect nwell 1.9 [expr {$pmos_y - 2.85}] 33.7 [expr {$height - 0.4}]
    ota_tap nsd nsc $load_left [expr {$out_left + $out_width}] [expr {$height - 1.0}]

    # Place the nulling resistor above the capacitor
    set null_y 24.4
    set null_center [expr {$null_x + 10.28}]
    ota_device null rppd $null_center $null_y 90 w 1 l 20 bar 0 guard 0
    ota_rect m2 [expr {$null_x - 0.2}] [expr {$pmos_y - 2.93}] \
        [expr {$null_x + 0.2}] $null_y

    # Place the Miller capacitor in the lower right corner
    set cap_x [expr {$width - 0.4 - 11.375}]
    set cap_y [expr {0.4 + 11.375}]
    ota_device miller cap_cmim $cap_x $cap_y "" w 21.55 l 21.55

    # Lift the top plate to the resistor and drop the bottom plate to out
    # Via4 must stay 0.81 um from the MIM, so the bottom plate is reached
    # through a Metal5 tab on its left side.
    set zero_x [expr {$null_center + 10.28}]
    ota_rect m6 [expr {$zero_x - 0.82}] [expr {$cap_y + 9.7}] \
        [expr {$zero_x + 0.82}] [expr {$null_y + 0.82}]
    ota_stack $zero_x $null_y 2 6
    set bottom_plate_x 36.3
    ota_rect m5 [expr {$bottom_plate_x - 0.3}] [expr {$out_track - 0.3}] \
        [expr {$cap_x - 11.0}] [expr {$out_track + 0.3}]
    ota_stack $bottom_plate_x $out_track 2 5

    # Draw the rails and pins
    ota_pin vdd 5 m1 0 $rail_bottom $width $height
    ota_pin vss 6 m1 0 0 $width 2.0
    ota_pin inp 1 m2 15.1 [expr {$input_y + 2.105}] 15.5 $height
    ota_pad via1 15.3 [expr {$input_y + 2.255}] 0.1
    ota_rect m1 15.155 [expr {$input_y + 2.11}] 15.445 [expr {$input_y + 2.40}]
    ota_pin inn 2 m2 15.9 $inn_line_bottom 16.3 $height
    ota_pad via1 16.1 [expr {($inn_line_bottom + $inn_line_top) / 2.0}] 0.1
    set out_stub_x [apply $column $out_left $pitch_out 22]
    ota_pin out 3 m2 [expr {$out_stub_x - 0.2}] [expr {$pmos_y - 0.2}] \
        [expr {$out_stub_x + 0.2}] $height
    ota_pin ibias 4 m2 [expr {$ibias_x - 0.2}] 0 [expr {$ibias_x + 0.2}] 2.0

    # Set the outline, which Magic reads in internal units of 5 nm
    units internal
    property FIXED_BBOX [list 0 0 [expr {round($width * 200)}] \
        [expr {round($height * 200)}]]
    units {*}$saved_units
    select clear
}
