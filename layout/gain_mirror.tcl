# Gain mirror layout

# Device sizes (um), one finger each
set main_w 10.0       ;# 60u/0.5u in six fingers, 30 um2 for the mirror's matching
set main_l 0.5
set main_nf 6
set cas_w 14.0        ;# 140u/0.35u in ten fingers, long for the ratio, wide for MC0's headroom
set cas_l 0.35
set cas_nf 10
set cas_via 25         ;# Metal2 on a quarter of each cascode strip, at its exit end
set dummy_nf 2        ;# end dummies, same finger as their row
set rep_w 0.65        ;# MR1, short so that its Vsg tracks the cascodes
set rep_l 0.2
set rcas_w 12.0       ;# MR2, 48u in four fingers, keeps MR1 saturated
set rcas_l 0.25
set rcas_nf 4
set well_gap 2.1      ;# MR2's own n-well from the main one (NW.b1, 1.8 um)
set bias_w 2.0        ;# MB0 and MB1, 2u/1u iref mirror
set bias_l 1.0

# Floorplan (um)
set unit_order {1 2 0 3 4}   ;# input unit in the middle, common centroid
set column_gap 1.6           ;# between cascode diffusions, room for the in straps
set row_gap 2.0              ;# between the main and cascode rows
set bus_h 4.0                ;# vdd bus height, Metal2 to Metal5 in parallel
set lap 0.3                  ;# overlap of a Metal2 extension onto a device strip
set out_file build/layout/gain_mirror.gds

# Finger geometry of the kit's generator (contact centre 0.19 um from the gate, 0.16 um contacts)
proc pitch {l} { expr {$l + 0.38} }
proc half_width {l nf} { expr {$nf * [pitch $l] / 2.0 + 0.15} }
proc strip_x {l nf i} { expr {($i - $nf / 2.0) * [pitch $l]} }
proc strip_end {w} { expr {$w / 2.0 - 0.03} }
proc gate_y {w} { expr {$w / 2.0 + 0.22} }

proc snap {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

# Paint one rectangle. Magic only prints a warning for an unknown layer, so check it here.
proc rect {layer x1 y1 x2 y2} {
    if {[tech layers $layer] eq ""} { error "unknown layer $layer" }
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Draw a via with both metals 0.05 um around it
proc via {cut lower upper x1 y1 x2 y2} {
    rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $cut $x1 $y1 $x2 $y2
}
proc via1 {x1 y1 x2 y2} { via via1 m1 m2 $x1 $y1 $x2 $y2 }
proc via2 {x1 y1 x2 y2} { via via2 m2 m3 $x1 $y1 $x2 $y2 }
proc via3 {x1 y1 x2 y2} { via via3 m3 m4 $x1 $y1 $x2 $y2 }
proc via4 {x1 y1 x2 y2} { via via4 m4 m5 $x1 $y1 $x2 $y2 }

# Extend a strip's Metal2 of a device placed at (x, y) from y1 to y2
proc strip_m2 {x y1 y2} { rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2 }

# Draw a substrate or well tap with contacts and Metal1
proc tap {contact diffusion x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $contact $x1 $y1 $x2 $y2
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# Generate one device cell with the kit's generator
proc device {cell kind params} {
    if {[file exists $cell.mag]} { error "stale $cell.mag in [pwd]" }
    load $cell -silent
    box values 0 0 0 0
    set base {guard 0 viagate 0 conn_gates 1 topc 0 botc 1 doports 0}
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $base $params]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [snap $x] [snap $y]
}

proc build {} {
    foreach var [info globals] { global $var }

    # Generate the device cells
    puts "gain_mirror: generating devices"
    device gain_mirror_main sg13_lv_pmos [list w $main_w l $main_l nf $main_nf]
    device gain_mirror_cas sg13_lv_pmos [list w $cas_w l $cas_l nf $cas_nf viasrc +$cas_via viadrn -$cas_via]
    device gain_mirror_main_dummy sg13_lv_pmos [list w $main_w l $main_l nf $dummy_nf]
    device gain_mirror_cas_dummy sg13_lv_pmos [list w $cas_w l $cas_l nf $dummy_nf topc 1 botc 0]
    device gain_mirror_rep sg13_lv_pmos [list w $rep_w l $rep_l nf 1]
    device gain_mirror_rcas sg13_lv_pmos [list w $rcas_w l $rcas_l nf $rcas_nf]
    device gain_mirror_bias sg13_lv_nmos [list w $bias_w l $bias_l nf 1]

    load gain_mirror -silent

    # Rows and columns
    set main_half [half_width $main_l $main_nf]
    set cas_half [half_width $cas_l $cas_nf]
    set main_dummy_half [half_width $main_l $dummy_nf]
    set cas_dummy_half [half_width $cas_l $dummy_nf]
    set column [expr {2 * $cas_half + $column_gap}]
    set main_gap [expr {$column - 2 * $main_half}]
    set yc 0.0
    set ya [expr {$main_w / 2.0 + $cas_w / 2.0 + $row_gap}]
    set main_end [strip_end $main_w]
    set cas_end [strip_end $cas_w]
    set main_gate [expr {$ya - [gate_y $main_w]}]
    set cas_gate [expr {$yc - [gate_y $cas_w]}]

    # Cascode source bars between the rows, 0.35 um from the nominal strip ends.
    # That also clears the 0.095 um by which the generator shifts the strips of
    # fingers shorter than 0.3 um away from the gate contact.
    set tie_lo [expr {$yc + $cas_w / 2.0 + 0.35}]
    set tie_hi [expr {$tie_lo + 0.5}]
    # In bar and out bus below the cascodes
    set in_hi [expr {$cas_gate - 0.58}]
    set in_lo [expr {$in_hi - 0.5}]
    set out_hi [expr {$in_lo - 0.3}]
    set out_lo [expr {$out_hi - 0.9}]
    # Vdd bus above the main devices
    set bus_lo [expr {$ya + $main_w / 2.0 + 0.5}]
    set bus_hi [expr {$bus_lo + $bus_h}]

    set x_unit {}
    for {set k 0} {$k < 5} {incr k} { lappend x_unit [expr {$k * $column}] }
    set x_first [lindex $x_unit 0]
    set x_last [lindex $x_unit end]
    set x_in [lindex $x_unit 2]
    set dummy_a [list [expr {$x_first - $main_half - $main_gap - $main_dummy_half}] \
                      [expr {$x_last + $main_half + $main_gap + $main_dummy_half}]]
    set dummy_c [list [expr {$x_first - $cas_half - $column_gap - $cas_dummy_half}] \
                      [expr {$x_last + $cas_half + $column_gap + $cas_dummy_half}]]
    set x_left [expr {[lindex $dummy_a 0] - $main_dummy_half - 0.4}]
    set x_rep [expr {[lindex $dummy_a 1] + $main_dummy_half + 2.0 + [half_width $rep_l 1] + 0.35}]
    set rcas_half [half_width $rcas_l $rcas_nf]
    set x_rcas [expr {$x_rep + 2.0 + $well_gap + 0.5 + $rcas_half}]

    # Place the mirror units and their cascodes
    puts "gain_mirror: placing and joining"
    foreach x $x_unit { place gain_mirror_main $x $ya; place gain_mirror_cas $x $yc }
    foreach x $dummy_a { place gain_mirror_main_dummy $x $ya }
    foreach x $dummy_c { place gain_mirror_cas_dummy $x $yc }

    # Join each main device's drain to its cascode's source
    foreach x $x_unit {
        for {set i 1} {$i < $main_nf} {incr i 2} {
            strip_m2 [expr {$x + [strip_x $main_l $main_nf $i]}] $tie_lo [expr {$ya - $main_end + $lap}]
        }
        for {set i 0} {$i <= $cas_nf} {incr i 2} {
            strip_m2 [expr {$x + [strip_x $cas_l $cas_nf $i]}] [expr {$yc + $cas_end - $lap}] $tie_hi
        }
        set reach [expr {[strip_x $cas_l $cas_nf $cas_nf] + 0.1}]
        rect m2 [expr {$x - $reach}] $tie_lo [expr {$x + $reach}] $tie_hi
    }

    # Run the main sources and every strip of the dummies up to the vdd bus
    foreach x $x_unit {
        for {set i 0} {$i <= $main_nf} {incr i 2} {
            strip_m2 [expr {$x + [strip_x $main_l $main_nf $i]}] [expr {$ya + $main_end - $lap}] [expr {$bus_lo + 0.1}]
        }
    }
    foreach x $dummy_a {
        for {set i 0} {$i <= $dummy_nf} {incr i} {
            strip_m2 [expr {$x + [strip_x $main_l $dummy_nf $i]}] [expr {$ya + $main_end - $lap}] [expr {$bus_lo + 0.1}]
        }
    }

    # Tie the dummies' gates, sources and drains to vdd through a plate between rows
    foreach xa $dummy_a xc $dummy_c {
        set lo [expr {min($xa - [strip_x $main_l $dummy_nf $dummy_nf], $xc - [strip_x $cas_l $dummy_nf $dummy_nf]) - 0.1}]
        set hi [expr {max($xa + [strip_x $main_l $dummy_nf $dummy_nf], $xc + [strip_x $cas_l $dummy_nf $dummy_nf]) + 0.1}]
        rect m2 $lo [expr {$yc + $cas_end - $lap}] $hi [expr {$ya - $main_end + $lap}]
        set reach_a [strip_x $main_l $dummy_nf $dummy_nf]
        rect m1 [expr {$xa - $reach_a}] [expr {$main_gate - 0.4}] [expr {$xa + $reach_a}] [expr {$main_gate + 0.08}]
        via1 [expr {$xa - $reach_a + 0.3}] [expr {$main_gate - 0.3}] [expr {$xa + $reach_a - 0.3}] [expr {$main_gate - 0.02}]
        set reach_c [strip_x $cas_l $dummy_nf $dummy_nf]
        set dummy_gate [expr {$yc + [gate_y $cas_w]}]
        rect m1 [expr {$xc - $reach_c}] [expr {$dummy_gate - 0.08}] [expr {$xc + $reach_c}] [expr {$dummy_gate + 0.4}]
        via1 [expr {$xc - $reach_c + 0.3}] [expr {$dummy_gate + 0.02}] [expr {$xc + $reach_c - 0.3}] [expr {$dummy_gate + 0.3}]
    }

    # Join the five gates on one Metal1 bar (node in)
    set reach [strip_x $main_l $main_nf $main_nf]
    rect m1 [expr {$x_first - $reach}] [expr {$main_gate - 0.4}] [expr {$x_last + $reach}] [expr {$main_gate + 0.08}]

    # Join the cascode gates and run them to the replica (node vcas)
    set reach [strip_x $cas_l $cas_nf $cas_nf]
    rect m1 [expr {$x_first - $reach}] [expr {$cas_gate - 0.4}] [expr {$x_last + $reach}] [expr {$cas_gate + 0.08}]
    rect m1 [expr {$x_last + $reach}] [expr {$cas_gate - 0.4}] [expr {$x_rep + 1.5}] [expr {$cas_gate - 0.02}]
    rect m1 [expr {$x_rep - 0.8}] [expr {$cas_gate - 0.4}] [expr {$x_rep + 1.5}] [expr {$cas_gate + 0.08}]

    # Run the input unit's cascode drains down to the in bar and the others to the out bus
    foreach x $x_unit unit $unit_order {
        set bottom [expr {$unit == 0 ? $in_lo + 0.1 : $out_lo + 0.1}]
        for {set i 1} {$i < $cas_nf} {incr i 2} {
            strip_m2 [expr {$x + [strip_x $cas_l $cas_nf $i]}] $bottom [expr {$yc - $cas_end + $lap}]
        }
    }
    set strap [expr {$column / 2.0}]
    rect m2 [expr {$x_in - $strap - 0.3}] $in_lo [expr {$x_in + $strap + 0.3}] $in_hi
    set reach [expr {[strip_x $cas_l $cas_nf [expr {$cas_nf - 1}]] + 0.1}]
    rect m2 [expr {$x_first - $reach}] $out_lo [expr {$x_last + $reach}] $out_hi

    # Strap the in bar to the gate bar on Metal3 at both sides of the input unit
    foreach side {-1 1} {
        set x [expr {$x_in + $side * $strap}]
        rect m3 [expr {$x - 0.25}] [expr {$in_lo + 0.05}] [expr {$x + 0.25}] [expr {$main_gate - 0.05}]
        via2 [expr {$x - 0.15}] [expr {$in_lo + 0.1}] [expr {$x + 0.15}] [expr {$in_hi - 0.1}]
        via2 [expr {$x - 0.15}] [expr {$main_gate - 0.3}] [expr {$x + 0.15}] [expr {$main_gate - 0.02}]
        via1 [expr {$x - 0.15}] [expr {$main_gate - 0.3}] [expr {$x + 0.15}] [expr {$main_gate - 0.02}]
    }

    # Place the cascode bias replica, MR1 beside the cascodes and MR2 in a well of its own
    set y_rcas [expr {$yc - $cas_w / 2.0 + $rcas_w / 2.0}]
    set y_rep [expr {$yc + $rep_w / 2.0 + 2.2}]
    place gain_mirror_rcas $x_rcas $y_rcas
    place gain_mirror_rep $x_rep $y_rep
    set rcas_end [strip_end $rcas_w]
    set rep_end [strip_end $rep_w]

    # Join MR1's drain to MR2's first source strip (node replica), MR1's source to vdd
    set mid_lo [expr {$yc + 0.4}]
    set mid_hi [expr {$mid_lo + 0.5}]
    set rep_drain [expr {$x_rep + [strip_x $rep_l 1 1]}]
    strip_m2 $rep_drain $mid_lo [expr {$y_rep - $rep_end + $lap}]
    rect m2 [expr {$rep_drain - 0.1}] $mid_lo [expr {$x_rcas + [strip_x $rcas_l $rcas_nf 0] + 0.1}] $mid_hi
    strip_m2 [expr {$x_rep + [strip_x $rep_l 1 0]}] [expr {$y_rep + $rep_end - $lap}] [expr {$bus_lo + 0.1}]

    # Join MR2's sources above it, across its well tap, so that its bulk is its source
    set rcas_top [expr {$y_rcas + $rcas_w / 2.0}]
    set well_lo [expr {$rcas_top + 0.75}]
    set well_hi [expr {$well_lo + 0.3}]
    set top_lo [expr {$well_hi + 0.4}]
    set top_hi [expr {$top_lo + 0.5}]
    set reach [expr {[strip_x $rcas_l $rcas_nf $rcas_nf] + 0.1}]
    tap nsc nsd [expr {$x_rcas - $reach + 0.1}] $well_lo [expr {$x_rcas + $reach - 0.1}] $well_hi
    rect m2 [expr {$x_rcas - $reach}] $top_lo [expr {$x_rcas + $reach}] $top_hi
    for {set i 0} {$i <= $rcas_nf} {incr i 2} {
        set x [expr {$x_rcas + [strip_x $rcas_l $rcas_nf $i]}]
        strip_m2 $x [expr {$y_rcas + $rcas_end - $lap}] $top_hi
        via1 [expr {$x - 0.1}] [expr {$well_lo + 0.05}] [expr {$x + 0.1}] [expr {$well_hi - 0.05}]
    }
    rect nwell [expr {$x_rcas - $rcas_half - 0.5}] [expr {$y_rcas - $rcas_w / 2.0 - 0.5}] \
        [expr {$x_rcas + $rcas_half + 0.5}] [expr {$well_hi + 0.5}]

    # Tie MR1's gate, MR2's gates and MR2's drains to vcas
    set rep_gate [expr {$y_rep - [gate_y $rep_w]}]
    rect m1 [expr {$x_rep - 0.18}] [expr {$rep_gate - 0.08}] [expr {$x_rep + 1.5}] [expr {$rep_gate + 0.08}]
    rect m1 [expr {$x_rep + 1.2}] [expr {$cas_gate - 0.4}] [expr {$x_rep + 1.5}] [expr {$rep_gate + 0.08}]
    set reach [strip_x $rcas_l $rcas_nf $rcas_nf]
    rect m1 [expr {$x_rep + 1.5}] [expr {$cas_gate - 0.4}] [expr {$x_rcas - $reach}] [expr {$cas_gate - 0.02}]
    rect m1 [expr {$x_rcas - $reach}] [expr {$cas_gate - 0.4}] [expr {$x_rcas + $reach}] [expr {$cas_gate + 0.08}]
    set link_hi $in_hi
    set link_lo $in_lo
    for {set i 1} {$i < $rcas_nf} {incr i 2} {
        set x [expr {$x_rcas + [strip_x $rcas_l $rcas_nf $i]}]
        strip_m2 $x $link_lo [expr {$y_rcas - $rcas_end + $lap}]
        via1 [expr {$x - 0.1}] [expr {$cas_gate - 0.3}] [expr {$x + 0.1}] [expr {$cas_gate - 0.02}]
    }

    # Place the iref mirror outside the wells, MB0 as the diode and MB1 feeding vcas
    set bias_half [half_width $bias_l 1]
    set x_mb1 [expr {$x_rcas + $rcas_half + 0.5 + 0.7 + $bias_half}]
    set x_mb0 [expr {$x_mb1 + 2 * $bias_half + 0.6}]
    set y_bias [expr {$yc - 3.5}]
    place gain_mirror_bias $x_mb1 $y_bias
    place gain_mirror_bias $x_mb0 $y_bias
    set bias_end [strip_end $bias_w]
    set bias_gate [expr {$y_bias - [gate_y $bias_w]}]
    set left [strip_x $bias_l 1 0]
    set right [strip_x $bias_l 1 1]
    rect m1 [expr {$x_mb1 - 0.43}] [expr {$bias_gate - 0.4}] [expr {$x_mb0 + $right + 0.15}] [expr {$bias_gate + 0.08}]
    strip_m2 [expr {$x_mb1 + $left}] $link_lo [expr {$y_bias - $bias_end + $lap}]
    rect m2 [expr {$x_rcas + [strip_x $rcas_l $rcas_nf 1] - 0.1}] $link_lo [expr {$x_mb1 + $left + 0.1}] $link_hi
    strip_m2 [expr {$x_mb0 + $right}] [expr {$bias_gate - 0.4}] [expr {$y_bias - $bias_end + $lap}]
    via1 [expr {$x_mb0 + $right - 0.1}] [expr {$bias_gate - 0.3}] [expr {$x_mb0 + $right + 0.1}] [expr {$bias_gate - 0.02}]

    # Tie both NMOS sources to a substrate tap (vss)
    set vss_lo [expr {$y_bias + $bias_w / 2.0 + 0.6}]
    set vss_hi [expr {$vss_lo + 0.8}]
    strip_m2 [expr {$x_mb1 + $right}] [expr {$y_bias + $bias_end - $lap}] $vss_hi
    strip_m2 [expr {$x_mb0 + $left}] [expr {$y_bias + $bias_end - $lap}] $vss_hi
    rect m2 [expr {$x_mb1 - 0.5}] $vss_lo [expr {$x_mb0 + 0.5}] $vss_hi
    tap psc psd [expr {$x_mb1 - 0.4}] [expr {$vss_lo + 0.25}] [expr {$x_mb0 + 0.4}] [expr {$vss_hi - 0.25}]
    via1 [expr {$x_mb1 - 0.3}] [expr {$vss_lo + 0.25}] [expr {$x_mb0 + 0.3}] [expr {$vss_hi - 0.25}]

    # Draw the vdd bus with an n-well tap under it
    set x_right [expr {$x_rep + 1.8}]
    foreach layer {m2 m3 m4 m5} { rect $layer $x_left $bus_lo $x_right $bus_hi }

    # Feed each unit through its own via stack of equal size, centred on the unit
    set stack [expr {$main_half - 0.3}]
    foreach x $x_unit {
        foreach cut {via2 via3 via4} {
            $cut [expr {$x - $stack}] [expr {$bus_lo + 1.2}] [expr {$x + $stack}] [expr {$bus_hi - 0.3}]
        }
    }
    tap nsc nsd [expr {$x_left + 0.3}] [expr {$bus_lo + 0.4}] [expr {$x_right - 0.3}] [expr {$bus_lo + 0.8}]
    via1 [expr {$x_left + 0.4}] [expr {$bus_lo + 0.4}] [expr {$x_right - 0.4}] [expr {$bus_lo + 0.8}]

    # Draw a second n-well tap under the cascodes, fed through the cascode dummies
    set tap_hi [expr {$cas_gate - 0.75}]
    set tap_lo [expr {$tap_hi - 0.3}]
    tap nsc nsd [expr {$x_left + 0.3}] $tap_lo [expr {$x_rep + 1.0}] $tap_hi
    foreach xc $dummy_c {
        for {set i 0} {$i <= $dummy_nf} {incr i} {
            set x [expr {$xc + [strip_x $cas_l $dummy_nf $i]}]
            strip_m2 $x [expr {$tap_lo - 0.05}] [expr {$yc - $cas_end + $lap}]
            via1 [expr {$x - 0.1}] $tap_lo [expr {$x + 0.1}] $tap_hi
        }
    }

    # Draw one n-well over every PMOS
    rect nwell [expr {$x_left - 0.2}] [expr {$tap_lo - 0.5}] [expr {$x_right + 0.2}] [expr {$bus_lo + 1.3}]

    # Label the ports on metal
    port_label vdd m5 [expr {$x_in - 0.5}] [expr {$bus_hi - 1.0}] [expr {$x_in + 0.5}] [expr {$bus_hi - 0.2}]
    port_label vss m2 [expr {$x_mb1 - 0.4}] $vss_lo [expr {$x_mb1 + 0.4}] $vss_hi
    port_label in m2 [expr {$x_in - 0.5}] $in_lo [expr {$x_in + 0.5}] $in_hi
    port_label out m2 [expr {$x_in - 0.5}] $out_lo [expr {$x_in + 0.5}] $out_hi
    port_label iref m2 [expr {$x_mb0 + $right - 0.1}] [expr {$bias_gate - 0.3}] [expr {$x_mb0 + $right + 0.1}] [expr {$bias_gate - 0.1}]

    # Write the GDS
    select top cell
    puts "gain_mirror: [box width] x [box height] um"
    file mkdir [file dirname $out_file]
    file delete -force $out_file
    gds write $out_file
    if {![file exists $out_file]} { error "no $out_file" }
    puts "gain_mirror: wrote $out_file"
}

if {[catch build message]} {
    puts stderr "gain_mirror: $message"
    exit 1
}
quit -noprompt
