# Spemux switch block and hold-capacitor row

# Paint one rectangle, corners in microns
proc sw_box {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Label a port on a painted rectangle
proc sw_port {name layer index x1 y1 x2 y2} {
    select clear
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Mark the outline from the origin, which Magic writes as prBoundary
proc sw_outline {width height} {
    box values 0um 0um [format %.3fum $width] [format %.3fum $height]
    units internal
    property FIXED_BBOX [box values]
    units microns
}

# Place a generated device with its origin at x, y
proc sw_place {device name x y args} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] \
        [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Metal1 strap over the contact column at x
proc sw_strap {x y1 y2} {
    sw_box m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Poly contact at x, y, joined to the gate line at xline of half width half
proc sw_gate {x y xline half} {
    sw_box poly [expr {min($x - 0.15, $xline - $half)}] [expr {$y - 0.15}] \
        [expr {max($x + 0.15, $xline + $half)}] [expr {$y + 0.15}]
    sw_box m1 [expr {$x - 0.15}] [expr {$y - 0.155}] [expr {$x + 0.15}] [expr {$y + 0.155}]
    sw_box pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Via1 on a strap or contact, Metal2 leaving horizontally
proc sw_via1 {x y} {
    sw_box m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    sw_box m2 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    sw_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Horizontal Metal2 track, or vertical stub, 0.2 um wide
proc sw_track {y x1 x2} {
    sw_box m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

proc sw_stub {x y1 y2} {
    sw_box m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# NMOS above the channel and PMOS below it at x, gates joined across the channel.
# The generator's gate contacts are left off, because beside a 0.3 um or shorter
# gate they leave no room for a terminal strap. Gates are contacted in the channel.
proc sw_column {nname pname x l wn wp ptop nbot} {
    set mos {nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    sw_place sg13_lv_nmos $nname $x [expr {$nbot + $wn / 2.0}] w $wn l $l {*}$mos
    sw_place sg13_lv_pmos $pname $x [expr {$ptop - $wp / 2.0}] w $wp l $l {*}$mos
    sw_box poly [expr {$x - $l / 2.0}] $ptop [expr {$x + $l / 2.0}] $nbot
}

# Two slow inverters in series at x1 and x2, the late copy of a phase
proc sw_late {prefix x1 x2 ptop nbot top link local_y} {
    sw_column ${prefix}1n ${prefix}1p $x1 0.5 0.3 0.6 $ptop $nbot
    sw_column ${prefix}2n ${prefix}2p $x2 0.5 0.3 0.6 $ptop $nbot
    foreach x [list $x1 $x2] {
        sw_strap [expr {$x - 0.44}] [expr {$nbot + 0.1}] $top
        sw_strap [expr {$x - 0.44}] 1.9 [expr {$ptop - 0.1}]
        sw_strap [expr {$x + 0.44}] [expr {$ptop - 0.2}] [expr {$nbot + 0.2}]
    }
    sw_gate [expr {$x1 - 0.45}] $link $x1 0.25
    sw_gate [expr {$x2 - 0.45}] $local_y $x2 0.25
    sw_box m1 [expr {$x1 + 0.44}] [expr {$local_y - 0.1}] [expr {$x2 - 0.45}] [expr {$local_y + 0.1}]
}

# Two-input NOR at xa and xb, its PMOS stack fed from vdd at the side of
# xsupply and its output taken from the side of xout
proc sw_nor {na pa nb pb xa xb xsupply xout ptop nbot top link} {
    set middle [expr {($xa + $xb) / 2.0}]
    set outer [expr {$xsupply < $xout ? -0.255 : 0.255}]
    sw_column $na $pa $xa 0.13 0.5 2 $ptop $nbot
    sw_column $nb $pb $xb 0.13 0.5 2 $ptop $nbot
    sw_strap [expr {$xa - 0.255}] [expr {$nbot + 0.1}] $top
    sw_strap [expr {$xb + 0.255}] [expr {$nbot + 0.1}] $top
    sw_strap [expr {$xsupply + $outer}] 1.9 [expr {$ptop - 0.1}]
    sw_box m1 [expr {$xa + 0.125}] [expr {$nbot + 0.07}] [expr {$xb - 0.125}] [expr {$nbot + 0.43}]
    sw_box m1 [expr {$xa + 0.125}] [expr {$ptop - 1.93}] [expr {$xb - 0.125}] [expr {$ptop - 0.07}]
    sw_strap $middle [expr {$link - 0.13}] [expr {$nbot + 0.2}]
    sw_strap [expr {$xout - $outer}] [expr {$ptop - 0.2}] [expr {$link + 0.13}]
}

# Two-input NAND at xa and xb, its output strapped along the link row to xend
proc sw_nand {na pa nb pb xa xb xend ptop nbot top link} {
    set middle [expr {($xa + $xb) / 2.0}]
    sw_column $na $pa $xa 0.13 1 1 $ptop $nbot
    sw_column $nb $pb $xb 0.13 1 1 $ptop $nbot
    sw_strap [expr {$xa - 0.255}] [expr {$nbot + 0.1}] $top
    sw_strap [expr {$xa - 0.255}] 1.9 [expr {$ptop - 0.1}]
    sw_strap [expr {$xb + 0.255}] 1.9 [expr {$ptop - 0.1}]
    sw_box m1 [expr {$xa + 0.125}] [expr {$nbot + 0.07}] [expr {$xb - 0.125}] [expr {$nbot + 0.93}]
    sw_box m1 [expr {$xa + 0.125}] [expr {$ptop - 0.93}] [expr {$xb - 0.125}] [expr {$ptop - 0.07}]
    sw_strap $middle [expr {$ptop - 0.2}] [expr {$link + 0.13}]
    sw_strap [expr {$xb + 0.255}] [expr {$link - 0.13}] [expr {$nbot + 0.2}]
    sw_box m1 [expr {$middle - 0.13}] [expr {$link - 0.13}] [expr {$xend - 0.25}] [expr {$link + 0.13}]
}

# Transmission gate with its inverter at xi and the pass pair on side (+1 right, -1 left)
proc sw_switch {name xi side wn wp on ptop nbot height} {
    set x0 [expr {$xi + $side * 1.25}]
    set link [expr {$ptop + 0.3}]
    set mos {nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0}
    sw_column ${name}_xinvn ${name}_xinvp $xi 0.13 1 2 $ptop $nbot
    sw_place sg13_lv_nmos ${name}_xn $x0 [expr {$nbot + $wn / 2.0}] w $wn l 0.3 {*}$mos
    sw_place sg13_lv_pmos ${name}_xp $x0 [expr {$ptop - $wp / 2.0}] w $wp l 0.3 {*}$mos

    # Tie the inverter to the rails
    set outer [expr {$xi - $side * 0.255}]
    sw_strap $outer [expr {$nbot + 0.1}] [expr {$height - 1.9}]
    sw_strap $outer 1.9 [expr {$ptop - 0.1}]

    # Drive the PMOS gate from the inverter output
    sw_strap [expr {$xi + $side * 0.255}] [expr {$ptop - 0.2}] [expr {$nbot + 0.2}]
    sw_gate [expr {$xi + $side * 0.43}] $link $x0 0.15
    sw_box poly [expr {$x0 - 0.15}] $ptop [expr {$x0 + 0.15}] [expr {$link + 0.15}]

    # Join the NMOS gate to the inverter input
    sw_box poly [expr {min($xi, $x0) - 0.15}] [expr {$nbot - 0.55}] \
        [expr {max($xi, $x0) + 0.15}] [expr {$nbot - 0.25}]
    sw_box poly [expr {$x0 - 0.15}] [expr {$nbot - 0.55}] [expr {$x0 + 0.15}] $nbot

    # Carry both pass terminals across the channel
    foreach dx {-0.34 0.34} {
        sw_strap [expr {$x0 + $dx}] [expr {$ptop - 0.2}] [expr {$nbot + 0.2}]
    }

    # Take the control input on the outer side
    sw_gate [expr {$xi - $side * 0.4}] $on $xi 0.065
    sw_via1 [expr {$xi - $side * 0.4}] $on
    return $x0
}

# Stack Metal3 up to Metal5 on a square pad centered at x, y
proc sw_stack35 {x y} {
    foreach layer {m3 m4} {
        sw_box $layer [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    }
    foreach via {via3 via4} {
        sw_box $via [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# Draw the switches and flip gates of one cell
proc spemux_cell_switches_draw {} {
    set saved [units]
    units microns
    load spemux_cell_switches

    # Leave 14 um under the channel for the PMOS of S1, which keeps one finger
    set width 38.2
    set ptop 16.6
    set nbot [expr {$ptop + 3.9}]
    set height [expr {$nbot + 12.4}]
    set link [expr {$ptop + 0.3}]
    set top [expr {$height - 1.9}]
    set close_ad_y [expr {$ptop + 0.9}]
    set close_b_y [expr {$ptop + 1.4}]
    set close_c_y [expr {$ptop + 1.9}]
    set b_late_y [expr {$ptop + 2.4}]
    set vcm_y [expr {$ptop + 2.4}]
    set input_y [expr {$ptop + 2.9}]
    set local_y [expr {$ptop + 1.4}]

    # Rails, taps and well
    sw_box nwell 0 0 $width [expr {$ptop + 0.4}]
    sw_box nsd 0.3 0.6 [expr {$width - 0.3}] 1.4
    sw_box psd 0.3 [expr {$height - 1.4}] [expr {$width - 0.3}] [expr {$height - 0.6}]
    sw_box m1 0 0 $width 2.0
    sw_box m1 0 [expr {$height - 2.0}] $width $height
    sw_box nsc 0.5 0.92 [expr {$width - 0.5}] 1.08
    sw_box psc 0.5 [expr {$height - 1.08}] [expr {$width - 0.5}] [expr {$height - 0.92}]

    # Switches, paired so that neighbors share a terminal
    set s2 [sw_switch xs2 0.8 1 10 10 $input_y $ptop $nbot $height]
    set a [sw_switch xa 4.5 -1 7 7 $close_ad_y $ptop $nbot $height]
    set b [sw_switch xb 7.3 1 2 2 $close_b_y $ptop $nbot $height]
    set c [sw_switch xc 11.0 -1 10 10 $close_c_y $ptop $nbot $height]
    set d [sw_switch xd 33.6 1 7 7 $close_ad_y $ptop $nbot $height]
    set s1 [sw_switch xs1 37.3 -1 7 14 $input_y $ptop $nbot $height]
    foreach {left right w} [list $s2 $a 7 $b $c 2 $d $s1 7] {
        sw_box m1 [expr {$left + 0.21}] [expr {$ptop - $w + 0.07}] \
            [expr {$right - 0.21}] [expr {$nbot + $w - 0.07}]
    }

    # Flip inverter
    set x1 12.7
    sw_column xnflipn xnflipp $x1 0.13 0.5 1 $ptop $nbot
    sw_strap [expr {$x1 - 0.255}] [expr {$nbot + 0.1}] $top
    sw_strap [expr {$x1 - 0.255}] 1.9 [expr {$ptop - 0.1}]
    sw_strap [expr {$x1 + 0.255}] [expr {$ptop - 0.2}] [expr {$nbot + 0.2}]
    sw_gate [expr {$x1 - 0.4}] $input_y $x1 0.065
    sw_via1 [expr {$x1 - 0.4}] $input_y

    # Phase A and D gate, a NOR of nflip and b_late
    set x2 14.1
    set x3 15.4
    set x6 16.9
    set middle [expr {($x2 + $x3) / 2.0}]
    sw_nor xadn1 xadp1 xadn2 xadp2 $x2 $x3 $x2 $x3 $ptop $nbot $top $link
    sw_box m1 [expr {$middle - 0.13}] [expr {$link - 0.13}] [expr {$x6 - 0.3}] [expr {$link + 0.13}]
    sw_gate [expr {$x2 - 0.4}] $local_y $x2 0.065
    sw_box m1 [expr {$x1 + 0.255}] [expr {$local_y - 0.1}] [expr {$x2 - 0.4}] [expr {$local_y + 0.1}]
    sw_gate [expr {$x3 + 0.4}] $b_late_y $x3 0.065
    sw_via1 [expr {$x3 + 0.4}] $b_late_y
    sw_via1 $middle $close_ad_y

    # Late copies of close_ad
    set x7 18.5
    sw_late xadl $x6 $x7 $ptop $nbot $top $link $local_y

    # Phase B gate, a NOR of flip and ad_late
    set x5 20.0
    set x4 21.3
    set x8 22.8
    set middle [expr {($x5 + $x4) / 2.0}]
    sw_nor xbn2 xbp2 xbn1 xbp1 $x5 $x4 $x4 $x5 $ptop $nbot $top $link
    sw_box m1 [expr {$x5 - 0.385}] [expr {$link - 0.13}] [expr {$x8 - 0.3}] [expr {$link + 0.13}]
    sw_gate [expr {$x5 - 0.4}] $local_y $x5 0.065
    sw_box m1 [expr {$x7 + 0.44}] [expr {$local_y - 0.1}] [expr {$x5 - 0.4}] [expr {$local_y + 0.1}]
    sw_gate [expr {$x4 + 0.4}] $input_y $x4 0.065
    sw_via1 [expr {$x4 + 0.4}] $input_y
    sw_via1 $middle $close_b_y

    # Late copies of close_b
    set x9 24.4
    sw_late xbl $x8 $x9 $ptop $nbot $top $link $local_y
    sw_via1 [expr {$x9 + 0.44}] $b_late_y

    # Read permission, a NAND of flip and b_late
    set x11 25.9
    set x10 27.2
    set x13 28.7
    sw_nand xallown2 xallowp2 xallown1 xallowp1 $x11 $x10 $x13 $ptop $nbot $top $link
    sw_gate [expr {$x11 - 0.4}] $local_y $x11 0.065
    sw_box m1 [expr {$x9 + 0.44}] [expr {$local_y - 0.1}] [expr {$x11 - 0.4}] [expr {$local_y + 0.1}]
    sw_gate [expr {$x10 - 0.4}] $input_y $x10 0.065
    sw_via1 [expr {$x10 - 0.4}] $input_y

    # Read gate, a NAND of read and allow
    set x12 30.0
    set x14 31.5
    sw_nand xreadn2 xreadp2 xreadn1 xreadp1 $x13 $x12 $x14 $ptop $nbot $top $link
    sw_gate [expr {$x13 - 0.4}] $link $x13 0.065
    sw_gate [expr {$x12 - 0.4}] $input_y $x12 0.065
    sw_via1 [expr {$x12 - 0.4}] $input_y

    # Read switch driver
    sw_column xclosecn xclosecp $x14 0.13 1 2 $ptop $nbot
    sw_strap [expr {$x14 - 0.255}] [expr {$nbot + 0.1}] $top
    sw_strap [expr {$x14 - 0.255}] 1.9 [expr {$ptop - 0.1}]
    sw_strap [expr {$x14 + 0.255}] [expr {$ptop - 0.2}] [expr {$nbot + 0.2}]
    sw_gate [expr {$x14 - 0.4}] $link $x14 0.065
    sw_via1 [expr {$x14 + 0.255}] $close_c_y

    # Control tracks through the channel
    sw_track $close_ad_y [expr {$a + 1.65 - 0.15}] [expr {$d - 1.65 + 0.15}]
    sw_track $close_b_y [expr {$b - 1.65 - 0.15}] [expr {($x5 + $x4) / 2.0 + 0.15}]
    sw_track $close_c_y [expr {$c + 1.65 - 0.15}] [expr {$x14 + 0.405}]
    sw_track $b_late_y [expr {$x3 + 0.25}] [expr {$x9 + 0.59}]
    sw_track $input_y [expr {$x1 - 0.55}] [expr {$x10 - 0.25}]

    # Bring vcm, sample and track to the top edge beside their switches
    set vcm_x 6.2
    set sample_x 5.6
    set track_x 32.5
    sw_via1 [expr {$s2 - 0.34}] $vcm_y
    sw_track $vcm_y [expr {$s2 - 0.49}] [expr {$vcm_x + 0.1}]
    sw_stub $vcm_x [expr {$vcm_y - 0.1}] $height
    sw_track $input_y 0.25 [expr {$sample_x + 0.1}]
    sw_stub $sample_x [expr {$input_y - 0.1}] $height
    sw_track $input_y [expr {$track_x - 0.1}] [expr {$s1 + 1.65 + 0.15}]
    sw_stub $track_x [expr {$input_y - 0.1}] $height
    sw_stub [expr {$x1 - 0.4}] [expr {$input_y - 0.1}] $height
    sw_stub [expr {$x12 - 0.4}] [expr {$input_y - 0.1}] $height

    # Join inn and out across the PMOS row
    set inn_x [expr {$a + 0.34}]
    set inn_y [expr {$ptop - 1.1}]
    set join_y [expr {$ptop - 4.6}]
    sw_via1 $inn_x $inn_y
    sw_via1 [expr {$b - 0.34}] $inn_y
    sw_track $inn_y [expr {$inn_x - 0.15}] [expr {$b - 0.34 + 0.15}]
    sw_stub $inn_x 0 [expr {$inn_y + 0.1}]
    sw_via1 [expr {$c + 0.34}] $join_y
    sw_via1 [expr {$d - 0.34}] $join_y
    sw_track $join_y [expr {$c + 0.34 - 0.15}] [expr {$d - 0.34 + 0.15}]

    # Stubs from the switch terminals to the edges
    set aout_x [expr {$c - 0.34}]
    set bottom [list vcm [expr {$s2 - 0.34}] inn $inn_x aout $aout_x]
    set low_y [expr {$ptop - 9.6}]
    foreach x [list [expr {$s2 - 0.34}] $aout_x] {
        sw_via1 $x $low_y
        sw_stub $x 0 [expr {$low_y + 0.15}]
    }
    set sig_x [expr {($d + $s1) / 2.0}]
    set out_x [expr {$c + 0.34}]
    foreach {x y} [list $sig_x [expr {$nbot + 6.5}] $out_x [expr {$nbot + 9.5}]] {
        sw_via1 $x $y
        sw_stub $x [expr {$y - 0.15}] $height
    }

    # Run sum and in to opposite ends of the top edge. Each femtofarad between
    # them costs about 0.4 mV of feedthrough.
    set sum_x 1.0
    set in_x [expr {$width - 0.4}]
    set jog [expr {$height - 1.2}]
    foreach {from y x} [list [expr {($s2 + $a) / 2.0}] [expr {$nbot + 6.5}] $sum_x \
            [expr {$s1 + 0.34}] [expr {$nbot + 5.5}] $in_x] {
        sw_via1 $from $y
        sw_stub $from [expr {$y - 0.15}] [expr {$jog + 0.1}]
        sw_track $jog [expr {min($from, $x) - 0.1}] [expr {max($from, $x) + 0.1}]
        sw_stub $x [expr {$jog - 0.1}] $height
    }

    # Label the ports
    set index 0
    set pins {}
    foreach {name x} [list in $in_x vcm $vcm_x sum $sum_x sig $sig_x inn $inn_x aout $aout_x \
            out $out_x sample $sample_x track $track_x read [expr {$x12 - 0.4}] \
            flip [expr {$x1 - 0.4}]] {
        incr index
        if {[dict exists $bottom $name]} {
            sw_port $name m2 $index [expr {[dict get $bottom $name] - 0.1}] 0 \
                [expr {[dict get $bottom $name] + 0.1}] 0.5
            lappend pins $name [list [format %.3f [dict get $bottom $name]] 0.25 Metal2]
        }
        if {$name ne "inn" && $name ne "aout"} {
            sw_port $name m2 $index [expr {$x - 0.1}] [expr {$height - 0.5}] \
                [expr {$x + 0.1}] $height
            lappend pins $name [list [format %.3f $x] [expr {$height - 0.25}] Metal2]
        }
    }
    sw_port vdd m1 12 0 0 $width 2.0
    sw_port vss m1 13 0 [expr {$height - 2.0}] $width $height
    lappend pins vdd [list [expr {$width / 2.0}] 1.0 Metal1] \
        vss [list [expr {$width / 2.0}] [expr {$height - 1.0}] Metal1]

    sw_outline $width $height
    units {*}$saved
    return [list width $width height $height pins $pins]
}

# Draw the eight hold-capacitor units of a pair
proc spemux_pair_caps_draw {} {
    set saved [units]
    units microns
    load spemux_pair_caps

    # Contact each top plate through a 2 um TopMetal1 strip down its middle
    # (ccov) instead of a full cover. The strips of the two cells then stand
    # 12.7 um apart rather than 2.2 um.
    set strip 1.0
    set coverage [expr {100.0 * 2 * $strip / 12.46}]

    set margin 0.3
    set pitch 14.66
    set plate 7.03
    set bus 4.0
    set gap 6.0
    set low [expr {$bus + $gap}]
    set high [expr {$low + 2 * $plate}]
    set width [expr {2 * $margin + 7 * $pitch + 2 * $plate}]
    set height [expr {$high + $gap + $bus}]
    set centre [expr {($low + $high) / 2.0}]

    # Place the units in the order A B B A B A A B
    set order {0 1 1 0 1 0 0 1}
    set units0 {}
    set units1 {}
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$margin + $plate + $k * $pitch}]
        sw_place cap_cmim xhold_[lindex $order $k]_$k $x $centre w 12.86 l 12.86 \
            ccov $coverage
        lappend units[lindex $order $k] $x
    }

    # Join cell 0 below the row
    # The 6 um gap keeps each summing bus 8.2 um from the strip ends of the
    # other cell's units. Each bus lies over its own signal bus.
    set left [expr {$margin + 2.6}]
    set right [expr {[lindex $units0 end] + $plate}]
    sw_box m5 $left 0 $right $bus
    foreach x $units0 {
        sw_box m5 [expr {$x - $plate}] [expr {$bus - 0.1}] [expr {$x + $plate}] [expr {$low + 0.1}]
        sw_box m6 [expr {$x - $strip}] 2.0 [expr {$x + $strip}] [expr {$low + 1.4}]
    }
    sw_box m6 $margin 0.4 [expr {[lindex $units0 end] + $strip}] 2.6

    # Join cell 1 above the row
    set left [expr {[lindex $units1 0] - $plate}]
    set right [expr {[lindex $units1 end] + $plate}]
    sw_box m5 $left [expr {$high + $gap}] $right $height
    foreach x $units1 {
        sw_box m5 [expr {$x - $plate}] [expr {$high - 0.1}] [expr {$x + $plate}] [expr {$high + $gap + 0.1}]
        sw_box m6 [expr {$x - $strip}] [expr {$high - 1.4}] [expr {$x + $strip}] [expr {$height - 2.0}]
    }
    sw_box m6 [expr {[lindex $units1 0] - $strip}] [expr {$height - 2.6}] \
        [expr {[lindex $units1 end] + $strip}] [expr {$height - 0.4}]

    # Bring cell 1 down under its last unit
    set x [lindex $units1 end]
    sw_box m5 [expr {$x - $plate}] 0 [expr {$width - $margin - 2.6}] [expr {$low + 0.1}]
    sw_box m6 [expr {$x - $strip}] 0.4 [expr {$x + $strip}] [expr {$low + 1.4}]
    sw_box m6 [expr {$x - $strip}] 0.4 [expr {$width - $margin}] 2.6

    # Drop each net to its Metal3 pad
    set pads {}
    foreach {name index x} [list sum0 1 1.0 sig0 2 4.0 \
            sum1 3 [expr {$width - 1.0}] sig1 4 [expr {$width - 4.0}]] {
        sw_stack35 $x 0.6
        if {[string match sum* $name]} {
            sw_box m5 [expr {$x - 0.7}] 0 [expr {$x + 0.7}] 2.6
            sw_box via5 [expr {$x - 0.31}] 1.6 [expr {$x + 0.31}] 2.22
        }
        sw_port $name m3 $index [expr {$x - 0.6}] 0 [expr {$x + 0.6}] 1.2
        lappend pads $name $x
    }

    sw_outline $width $height
    units {*}$saved
    return [list width $width height $height pads $pads]
}
