# Spemux sixteen-channel bias distribution layout

source [file join [file dirname [file normalize [info script]]] spemux_bias.tcl]

proc spemux_bias16_draw {} {
    load spemux_bias16 -silent
    set saved_units [units]
    units microns
    set rows [bias_rows]
    dict with rows {}
    set width 960.0
    set nmos_args {guard 0 conn_gates 1 viagate 0 viasrc 0 viadrn 0}

    set low [bias_half_draw 0.0 0 "" ref0]
    set high [bias_half_draw 480.0 8 _high ref1]

    # Place the input diode and its sinks as one row of single fingers
    # Every net's fingers sit about the middle of the row, with the diode at
    # both ends, so a gradient along the row moves the two reference sinks
    # alike. Separate diffusions give every finger the same surroundings.
    set sink_order {ibias ref0 ref1 cascode ibias ibias cascode ref1 ref0 ibias}
    set sink_pitch 8.38
    set sink_width [expr {$sink_pitch + 0.3}]
    set sink_left 10.0
    set sink_y [expr {$nmos_top - 2.0 + 0.095}]
    set index 0
    foreach net $sink_order {
        set left [expr {$sink_left + $index * ($sink_width + 0.3)}]
        ota_device sink$index sg13_lv_nmos [expr {$left + $sink_width / 2.0}] $sink_y "" \
            {*}$nmos_args w 4 l 8 nf 1 topc 1 botc 0
        set strips [list [expr {$left + 0.15}] [expr {$left + 0.15 + $sink_pitch}]]
        if {$index >= 5} {
            set strips [lreverse $strips]
        }
        lassign $strips source drain
        ota_rect m1 [expr {$source - 0.13}] [lindex $vss_rail 1] [expr {$source + 0.13}] \
            [expr {$nmos_top - 3.9}]
        lappend drains($net) $drain
        lappend strip_xs $source $drain
        incr index
    }

    # Join the gates on one Metal1 bus and tie the diode's drains to it
    set strip_xs [lsort -real $strip_xs]
    ota_rect m1 [lindex $strip_xs 0] [expr {$nmos_top + 0.14}] [lindex $strip_xs end] \
        [expr {$nmos_top + 0.3}]
    foreach x $drains(ibias) {
        ota_rect m1 [expr {$x - 0.13}] [expr {$nmos_top - 0.1}] [expr {$x + 0.13}] \
            [expr {$nmos_top + 0.2}]
    }
    set ibias_x [lindex $drains(ibias) 0]
    ota_stack $ibias_x $wire_y 1 3

    # Lift the sink drains to their Metal3 lines
    # The low half's ref line runs on from its reference cascode. The high
    # half's reference reaches its cascode on a line of its own below it.
    set ref1_line_y [expr {$ref_line_y - 0.8}]
    foreach {net line_y} [list ref0 $ref_line_y ref1 $ref1_line_y cascode $cascode_y] {
        foreach x $drains($net) {
            ota_stack $x $wire_y 1 2
            bias_rect m2 [expr {$x - 0.15}] $wire_y [expr {$x + 0.15}] $line_y
            ota_stack $x $line_y 2 3
        }
    }
    set ref0_x [lindex [lsort -real $drains(ref0)] 0]
    ota_rect m3 [expr {$ref0_x - 0.2}] [expr {$ref_line_y - 0.2}] [dict get $low refcas_x] \
        [expr {$ref_line_y + 0.2}]
    set ref1_x [lindex [lsort -real $drains(ref1)] 0]
    set refcas_x [dict get $high refcas_x]
    ota_rect m3 [expr {$ref1_x - 0.2}] [expr {$ref1_line_y - 0.2}] [expr {$refcas_x + 0.2}] \
        [expr {$ref1_line_y + 0.2}]
    ota_stack $refcas_x $ref1_line_y 2 3
    bias_rect m2 [expr {$refcas_x - 0.15}] $ref1_line_y [expr {$refcas_x + 0.15}] $ref_line_y

    bias_casdiode_draw
    bias_frame_draw $width

    set ibias [bias_shape m3 0.0 [expr {$wire_y - 0.2}] [expr {$ibias_x + 0.2}] \
        [expr {$wire_y + 0.2}]]
    set pins [bias_ports_draw $width $ibias [list $low $high]]
    bias_outline $width $height
    units {*}$saved_units
    select clear
    return [list width $width height $height pins $pins]
}
