# Input stage layout

# Device sizes: total width, length and fingers (um), as in the schematic
set size(MCG)    {80 0.3 8}     ;# gm 2.2 mS at 100 uA, low Vgs
set size(MS)     {68 1.4 10}    ;# sink unit, 95 um2 for offset, Vdsat under 0.2 V
set size(MSD)    {13.6 1.4 2}   ;# two unit fingers at each end of the sink row
set size(MR0)    {6.8 1.4 1}    ;# one finger of the sink unit, 10 uA
set size(MR3)    {6.8 1.4 1}    ;# 10 uA into the PMOS diode
set size(MC0)    {400 0.5 40}   ;# 400 uA at 1 um/uA
set size(MA0)    {4 1 2}        ;# 10 uA tail
set size(MA1)    {16 0.4 4}     ;# senses the sink drain, 6.4 um2 for 1 mV offset
set size(MA2)    {16 0.4 4}     ;# input reference, 6.4 um2
set size(MA3)    {4 4 1}        ;# long L for low offset, wide to keep MA1 saturated
set size(MA4)    {4 4 1}
set size(MA5)    {16 4 4}       ;# four MA3 units, so the first stage balances
set size(MA6)    {8 1 4}        ;# 20 uA load
set size(MR4)    {4 1 2}        ;# 5 uA per finger
set size(MO3)    {48 0.13 6}    ;# several mA in overload, short L for low leakage
set size(MOT)    {8 1 4}        ;# comparator tail
set size(MOA)    {16 0.2 4}     ;# senses in
set size(MOB)    {16 0.2 4}     ;# senses vref
set size(MOEF)   {80 1 10}      ;# MOE and MOF interleaved in 8u/1u fingers
set size(MOED)   {8 1 1}        ;# one dummy finger at each end of the mirror
set size(MOX)    {2 0.13 1}
set size(MOZ)    {0.3 10 1}     ;# holds ov_x low from iref
set size(MOD)    {0.3 0.13 1}
set size(MRR)    {10 0.3 1}     ;# one finger of MCG
set size(MS1_floor) {1.7 14 1}  ;# MS1 and MS2 of the floor, apart from the sink units
set size(MS2_floor) {1.7 14 1}
set size(MPD)    {2 4 1}
set size(MPR)    {2 4 1}
set size(MFT)    {13.6 1.4 2}
set size(MFA)    {8 0.5 2}     ;# weak inversion, so the floor tail keeps its headroom
set size(MFB)    {8 0.5 2}
set size(MFM)    {8 0.5 2}
set size(MFO)    {8 0.5 2}
set size(MPU)    {4 0.13 1}
set size(RS)     {1 4}          ;# sense line of the cascode loop
set size(RZ)     {1 11}         ;# 3 kOhm Miller zero
set size(RSENSE) {4 1}          ;# Kelvin line to the regulator, 80 Ohm
set size(CC)     {36 36}        ;# Miller 1.9 pF

# Floorplan (um)
set out build/layout/input_stage.gds
set sink_pitch 18.82       ;# sink units abut on a shared guard ring
set row_gap 2.6            ;# ring to ring, room for a bar and a riser on each side
set pmos_gap 3.2           ;# ring to ring, wells of different nets
set sink_track 5.7         ;# drains of the baseline units and the cascode source
set star_width 4.0         ;# ground star pad above the input sink
set star_span {6.0 13.75}
set star_level {MS2 7.5 MS3 7.5 MS1 11.5 MS4 11.5}
set outer_strap 4.5        ;# widest strap; it sets the squares of every strap
set nmos_y 12.5
set pmos_y 31.4
set pmos_x -30.68          ;# left ring of MA6
set gate_y -13.9           ;# common-gate device under the input sink
set clamp_y -13.0          ;# clamp beside it, drain level with the common-gate source
set floor_sink_y -11.3     ;# floor sinks, drain level with the replica's in strap
set cg_gap 1.0             ;# ring to ring beside the common-gate device, which has no risers there
set replica_gap 1.4        ;# replica to floor sink, room for the replica's rr riser
set sense_x 6.3            ;# sense resistor in the gap under the input sink
set sense_y -6.14
set in_y -5.5              ;# input strap to the left riser
set channel_y 19.2         ;# lowest track of the main channel
set track_pitch 0.8
set tracks {base iref cascode vss stage amp_mirror sink_sense bias_p in amp_tail vdd}
set low_tracks {{gate ov_x} vss iref vdd {rref bias_p} {rr vref} {ftail ov_tail} {fm ov_a} {fo ov_y}}
set cap_x 33.0
set rz_x 7.5
set in_riser -54.0
set trunk {vdd -55.4 iref -56.4 bias_p -57.4}
set vref_x -52.0
set low_left -4.0          ;# inner ring edges of the lower row, where its risers
set low_right 3.7          ;# miss those that come down from the row above

# Snap to the 5 nm grid
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

# Paint a rectangle; shapes with a net are kept for the spacing check
proc rect {layer net x1 y1 x2 y2} {
    if {[tech layers $layer] eq ""} { error "unknown layer $layer" }
    set x1 [grid $x1]; set y1 [grid $y1]; set x2 [grid $x2]; set y2 [grid $y2]
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    fill $layer $x1 $y1 $x2 $y2
    if {$net ne ""} { lappend ::shapes [list $layer $net $x1 $y1 $x2 $y2] }
}

# Paint layers over a box, vias as arrays
proc fill {layers x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    foreach layer $layers { paint $layer }
}

# Stack a via of the given size centred on a point, snapped first so that a minimum cut keeps its size
proc via {layers x y {wx 0.2} {wy 0.2}} {
    set x [grid $x]; set y [grid $y]
    fill $layers [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]
}

# Draw one device in a cell of its own and place its origin at x y
proc place {name kind params x y {hints ""}} {
    set cell input_stage_[string tolower $name]
    set full [dict merge [sg13g2::${kind}_defaults] $params]
    cellname create $cell
    load $cell
    box values 0 0 0 0
    if {[catch {sg13g2::${kind}_draw $full} message]} {
        error "generator $kind for $name: $message"
    }
    if {$hints ne ""} { property MASKHINTS_EXTBLOCK $hints }
    load input_stage
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# Place a MOS device and keep the geometry that the wiring needs
proc mos {name type x y {base ""}} {
    if {$base eq ""} { set base $name }
    lassign $::size($base) w l nf
    set fw [expr {double($w) / $nf}]

    # Shorten the Via1 columns on source and drain so that their Metal2 clears the gate Metal2
    # (M2.b); a finger under 0.8 um has no room for that and is contacted on Metal1 instead
    if {$fw < 0.8} {
        set params [list w $fw l $l nf $nf guard 0 viagate 0]
        set column [expr {$fw - 0.15}]
    } elseif {$l < 0.42} {
        set params [list w $fw l $l nf $nf guard 1 conn_gates 1]
        set column [expr {$fw - 0.36}]
    } else {
        set cover [expr {100.0 * ($fw - 0.36) / ($fw - 0.15)}]
        set params [list w $fw l $l nf $nf guard 1 conn_gates 1 viasrc $cover viadrn $cover]
        set column [expr {$fw - 0.36}]
    }

    place $name sg13_lv_$type $params $x $y
    set p [expr {$l + 0.38}]
    set ::dev($name) [dict create type $type x $x y $y l $l nf $nf fw $fw p $p \
        rx [expr {$nf * $p / 2 + 0.51}] ry [expr {$fw / 2 + 0.59}] ring [expr {$fw >= 0.8}] \
        sh [expr {max($column, 0.32) / 2 + 0.045}] gy [expr {$fw / 2 + 0.22}]]
}

proc geo {name key} { return [dict get $::dev($name) $key] }

# List the drain (even) or source (odd) contact strips
proc strips {name term} {
    set list {}
    set nf [geo $name nf]
    for {set i [expr {$term eq "D" ? 0 : 1}]} {$i <= $nf} {incr i 2} {
        lappend list [expr {[geo $name x] + ($i - $nf / 2.0) * [geo $name p]}]
    }
    return $list
}

# List the gate fingers
proc gates {name} {
    set list {}
    set nf [geo $name nf]
    for {set i 0} {$i < $nf} {incr i} {
        lappend list [expr {[geo $name x] + ($i + 0.5 - $nf / 2.0) * [geo $name p]}]
    }
    return $list
}

# Join the given strips with a Metal3 bar from x1 to x2; y1 y2 bound its Via2 columns
proc bus {name xs net y1 y2 x1 x2} {
    set y [geo $name y]
    rect metal3 $net $x1 [expr {$y + $y1 - 0.1}] $x2 [expr {$y + $y2 + 0.1}]
    foreach x $xs {
        fill via2 [expr {$x - 0.1}] [expr {$y + $y1}] [expr {$x + 0.1}] [expr {$y + $y2}]
    }
}

# Join the strips of one terminal with a Metal3 bar
proc bar {name term net y1 y2 {x1 ""} {x2 ""}} {
    set xs [strips $name $term]
    set y [geo $name y]
    if {$x1 eq ""} { set x1 [expr {[lindex $xs 0] - 0.1}] }
    if {$x2 eq ""} { set x2 [expr {[lindex $xs end] + 0.1}] }
    bus $name $xs $net $y1 $y2 $x1 $x2

    # Narrow single fingers get Metal2 pads for the minimum area, and the narrowest Metal1 pads
    # as well, kept as low as the strip so that they clear the gate contacts
    if {[geo $name nf] == 1 && [geo $name fw] < 1.5} {
        set x [lindex $xs 0]
        set out [expr {$term eq "D" ? -0.6 : 0.6}]
        set side [expr {$out > 0 ? 1 : -1}]
        rect metal2 "" [expr {$x - 0.1 * $side}] [expr {$y - [geo $name sh]}] \
            [expr {$x + $out}] [expr {$y + [geo $name sh]}]
        if {[geo $name fw] < 0.4} {
            set half [expr {[geo $name fw] / 2 - 0.045}]
            rect metal1 "" [expr {$x - 0.15 * $side}] [expr {$y - $half}] [expr {$x + $out}] [expr {$y + $half}]
        }
    }
}

# Carry a gate out past the guard ring on Metal2 and up to Metal4
proc gate_stack {name x dir} {
    set yg [expr {[geo $name y] + $dir * [geo $name gy]}]
    set ys [expr {$yg + $dir * 0.55}]
    if {[geo $name ring]} {
        rect metal2 "" [expr {$x - 0.1}] $yg [expr {$x + 0.1}] [expr {$yg + $dir * 0.7}]
    } else {
        rect metal1 "" [expr {$x - 0.1}] $yg [expr {$x + 0.1}] [expr {$yg + $dir * 0.7}]
        rect metal1 "" [expr {$x - 0.2}] [expr {$ys - 0.2}] [expr {$x + 0.2}] [expr {$ys + 0.2}]
        rect metal2 "" [expr {$x - 0.2}] [expr {$ys - 0.2}] [expr {$x + 0.2}] [expr {$ys + 0.2}]
        via via1 $x $ys
    }
    rect metal3 "" [expr {$x - 0.2}] [expr {$ys - 0.2}] [expr {$x + 0.2}] [expr {$ys + 0.2}]
    rect metal4 "" [expr {$x - 0.2}] [expr {$ys - 0.2}] [expr {$x + 0.2}] [expr {$ys + 0.2}]
    via {via2 via3} $x $ys
    return $ys
}

# Run a Metal4 riser from a point up or down to the track of its net in the present channel
proc riser {net x y {width 0.3}} {
    set ty $::track($::lane,$net)
    set end [expr {$ty > $y ? 0.15 : -0.15}]
    rect metal4 $net [expr {$x - $width / 2}] [expr {$y - $end}] [expr {$x + $width / 2}] [expr {$ty + $end}]
    via via3 $x $ty [expr {$width - 0.1}] 0.2
    lappend ::span($::lane,$net) $x
}

# Carry a net from its track in the main channel down to its track in the lower channel
proc trunk {net x} {
    set top $::track(main,$net)
    set bottom $::track(low,$net)
    rect metal4 $net [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$top + 0.15}]
    via via3 $x $top
    via via3 $x $bottom
    lappend ::span(main,$net) $x
    lappend ::span(low,$net) $x
}

# Tie a guard ring to the bar that crosses it
proc ring_tap {x y1 y2} {
    rect metal1 "" [expr {$x - 0.13}] [expr {$y1 - 0.1}] [expr {$x + 0.13}] [expr {$y2 + 0.1}]
    rect metal2 "" [expr {$x - 0.13}] [expr {$y1 - 0.1}] [expr {$x + 0.13}] [expr {$y2 + 0.1}]
    fill {via1 via2} [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Tie an NMOS guard ring to a net other than its source, through the ring's right side
# beyond the source bar, and run it to the track
proc ring_tie {name net dir} {
    set x [expr {[geo $name x] + [geo $name rx]}]
    set y [expr {[geo $name y] + $dir * ([geo $name sh] + 0.5)}]
    rect metal1 "" [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 "" [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal3 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via {via1 via2} $x $y 0.2 0.2
    via via3 $x $y
    riser $net $x $y
}

# Wire an ordinary device: drain out to the left, source and guard ring out to the right.
# Options: ring NET ties the guard ring to NET instead of the source; join X runs the drain
# bar left to X instead of a riser. An empty gate net leaves the gate stack unrouted.
proc hook {name drain gate source dir args} {
    set options [dict merge {ring "" join ""} $args]
    set x [geo $name x]; set y [geo $name y]
    set rx [geo $name rx]; set sh [geo $name sh]
    set left [expr {$x - $rx - 0.8}]; set right [expr {$x + $rx + 0.8}]
    if {[geo $name nf] == 1} {
        set dy [list [expr {-$sh + 0.1}] [expr {$sh - 0.1}]]
        set sy $dy
    } else {
        set dy [list 0.25 [expr {$sh - 0.1}]]
        set sy [list [expr {-$sh + 0.1}] -0.25]
    }
    set join [dict get $options join]
    bar $name D $drain {*}$dy [expr {$join eq "" ? $left : $join}] ""
    bar $name S $source {*}$sy "" $right
    set dyc [expr {$y + ([lindex $dy 0] + [lindex $dy 1]) / 2}]
    set syc [expr {$y + ([lindex $sy 0] + [lindex $sy 1]) / 2}]
    if {$join eq ""} {
        via via3 [expr {$left + 0.2}] $dyc
        riser $drain [expr {$left + 0.2}] $dyc
    }
    via via3 [expr {$right - 0.2}] $syc
    riser $source [expr {$right - 0.2}] $syc
    set ring [dict get $options ring]
    if {[geo $name ring]} {
        if {$ring eq "" || $ring eq $source} {
            ring_tap [expr {$x + $rx}] [expr {$y + [lindex $sy 0]}] [expr {$y + [lindex $sy 1]}]
        } else {
            ring_tie $name $ring $dir
        }
    }
    set xg [lindex [gates $name] [expr {[geo $name nf] / 2}]]
    set ys [gate_stack $name $xg $dir]
    if {$gate ne ""} { riser $gate $xg $ys }

    # Give the unused gate contact of a single finger its minimum metal area
    if {[geo $name nf] == 1} {
        set yg [expr {$y - $dir * [geo $name gy]}]
        set layer [expr {[geo $name ring] ? "metal2" : "metal1"}]
        rect $layer "" [expr {$xg - 0.1}] $yg [expr {$xg + 0.1}] [expr {$yg - $dir * 0.6}]
    }
}

# Place devices left to right from x0 on one row, ring to ring gap apart
proc pack {names type x0 y gap {dir 1}} {
    set x $x0
    foreach name $names {
        lassign $::size($name) w l nf
        set rx [expr {$nf * ($l + 0.38) / 2 + 0.51}]
        set c [expr {$x + $dir * $rx}]
        mos $name $type $c $y
        set x [expr {$c + $dir * ($rx + $gap)}]
    }
    return $x
}

# Place a resistor; its terminals sit l/2 + 0.28 from the centre
proc resistor {name x y} {
    lassign $::size($name) w l

    # Magic leaves EXTBlock out of its rppd, so give it as a mask hint, 0.18 um around the poly
    set hx [expr {$w / 2.0 + 0.18}]
    set hy [expr {$l / 2.0 + 0.61}]
    place $name rppd [list w $w l $l bar 0] $x $y [list -$hx -$hy $hx $hy]
    set ::dev($name) [dict create x $x y $y end [expr {$l / 2.0 + 0.28}]]
}

# Take a resistor terminal up to Metal4
proc pad_stack {name side} {
    set x [geo $name x]
    set y [expr {[geo $name y] + $side * [geo $name end]}]
    rect metal3 "" [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via {via2 via3} $x $y
    return $y
}

# Label a port on metal in the top cell
proc port_label {name index layer x y} {
    fill {} [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Check that no two nets drawn here come closer than 0.21 um on one layer
proc check_shapes {} {
    set faults 0
    set count [llength $::shapes]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::shapes $i] layer net ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::shapes $j] other net2 bx1 by1 bx2 by2
            if {$layer ne $other || $net eq $net2} continue
            if {$ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21} {
                puts "$layer of $net and $net2 too close near $ax1 $ay1"
                incr faults
            }
        }
    }
    if {$faults > 0} { error "$faults spacing faults" }
}

proc draw {} {
    global size sink_pitch row_gap pmos_gap sink_track nmos_y pmos_y pmos_x gate_y
    global clamp_y floor_sink_y cg_gap replica_gap sense_x sense_y in_y
    global star_width star_span star_level outer_strap
    global channel_y track_pitch tracks low_tracks cap_x rz_x in_riser trunk vref_x low_left low_right out
    set ::shapes {}
    set ::lane main
    set i 0
    foreach net $tracks {
        set ::track(main,$net) [expr {$channel_y + $i * $track_pitch}]
        set ::span(main,$net) {}
        incr i
    }
    set ::track(main,sink) $sink_track

    load input_stage
    puts "drawing input_stage"

    # Place the sink row in common centroid: dummy, MS1, MS2, MS0, MS3, MS4, dummy
    set order {MS1 MS2 MS0 MS3 MS4}
    set k -2
    foreach name $order {
        mos $name nmos [expr {$k * $sink_pitch}] 0 MS
        incr k
    }
    lassign $size(MSD) w l nf
    set dummy_offset [expr {2 * $sink_pitch + 5 * 1.78 + 0.51 + $nf * ($l + 0.38) / 2 + 0.51}]
    mos MSDL nmos [expr {-$dummy_offset}] 0 MSD
    mos MSDR nmos $dummy_offset 0 MSD

    # Join drains above and sources below, flipped on the input sink so that its drain faces the input
    set sh [geo MS0 sh]
    set upper [list 0.25 [expr {$sh - 0.1}]]
    set lower [list [expr {-$sh + 0.1}] -0.25]
    foreach name $order {
        set flip [expr {$name eq "MS0"}]
        set drain [expr {$flip ? "in" : "sink"}]
        bar $name D $drain {*}[expr {$flip ? $lower : $upper}]
        bar $name S vss {*}[expr {$flip ? $upper : $lower}]
    }

    # Stack every sink source up to Metal5 through the same via arrays
    foreach name $order {
        set x [geo $name x]
        set ys [expr {$name eq "MS0" ? $upper : $lower}]
        lassign $ys y1 y2
        rect metal4 vss [expr {$x - 7.0}] $y1 [expr {$x + 7.0}] $y2
        rect metal5 vss [expr {$x - 7.0}] $y1 [expr {$x + 7.0}] $y2
        fill {via3 via4} [expr {$x - 6.9}] [expr {$y1 + 0.1}] [expr {$x + 6.9}] [expr {$y2 - 0.1}]
    }

    # Draw the ground star. Every unit reaches the star pad through a Metal5 strap of the
    # same number of squares, so that every sink source sits at the same drop.
    set pad_half [expr {$star_width / 2}]
    lassign $star_span pad_y1 pad_y2
    set squares [expr {([dict get $star_level MS1] - [lindex $lower 1] + 2 * $sink_pitch - $pad_half) / $outer_strap}]
    foreach name {MS1 MS2 MS3 MS4} {
        set x [geo $name x]
        set level [dict get $star_level $name]
        set length [expr {$level - [lindex $lower 1] + abs($x) - $pad_half}]
        set width [expr {round($length / $squares * 100) / 100.0}]
        set side [expr {$x < 0 ? -1 : 1}]
        rect metal5 vss [expr {$x - $width / 2}] -1.0 [expr {$x + $width / 2}] [expr {$level + $width / 2}]
        rect metal5 vss [expr {$x - $side * $width / 2}] [expr {$level - $width / 2}] [expr {$side * ($pad_half - 0.1)}] [expr {$level + $width / 2}]
        puts "ground strap $name [format %.2f $width] um wide, [format %.2f $squares] squares"
    }
    set width [expr {max(0.2, round(($pad_y1 - [lindex $upper 1]) / $squares * 100) / 100.0)}]
    rect metal5 vss [expr {-$width / 2}] 2.0 [expr {$width / 2}] [expr {$pad_y1 + 0.1}]
    puts "ground strap MS0 [format %.2f $width] um wide"
    rect metal5 vss [expr {-$pad_half}] $pad_y1 $pad_half $pad_y2
    rect metal6 vss [expr {-$pad_half}] [expr {$pad_y2 - 2.0}] $pad_half $pad_y2
    via via5 0 [expr {$pad_y2 - 1.0}] [expr {$star_width - 0.6}] 1.4

    # Tie every dummy terminal and the row's guard ring to the outer strap
    foreach {name side} {MSDL -1 MSDR 1} {
        set x [geo $name x]
        set rx [geo $name rx]
        set edge [expr {$x + $side * ($rx + 0.3)}]
        set inner [expr {$x - $side * ($rx - 0.3)}]
        rect metal3 vss $edge [expr {-$sh - 0.5}] $inner [expr {$sh + 0.5}]
        foreach xs [concat [strips $name D] [strips $name S]] {
            fill via2 [expr {$xs - 0.1}] [expr {-$sh + 0.1}] [expr {$xs + 0.1}] [expr {$sh - 0.1}]
        }
        foreach xg [gates $name] {
            via via2 $xg [geo $name gy]
            via via2 $xg [expr {-[geo $name gy]}]
        }
        ring_tap [expr {$x + $side * $rx}] -2.0 2.0
        rect metal4 vss [expr {$x - 1.0}] -2.5 [expr {$x + 1.0}] 2.5
        rect metal5 vss [expr {$x - 1.0}] -2.5 [expr {$x + 1.0}] 2.5
        fill {via3 via4} [expr {$x - 0.9}] -2.4 [expr {$x + 0.9}] 2.4
        rect metal5 vss $x 0.5 [expr {$side * 2 * $sink_pitch}] 1.5
    }

    # Join the sink gates on one Metal2 line and take it up to the iref track between MS1 and MS2
    set gy [geo MS0 gy]
    set gate_end [expr {2 * $sink_pitch + 5 * 1.78}]
    rect metal2 iref [expr {-$gate_end}] [expr {$gy - 0.1}] $gate_end [expr {$gy + 0.1}]
    set iref_x [expr {-1.5 * $sink_pitch}]
    rect metal2 "" [expr {$iref_x - 0.1}] $gy [expr {$iref_x + 0.1}] [expr {$gy + 1.0}]
    rect metal3 "" [expr {$iref_x - 0.2}] [expr {$gy + 0.6}] [expr {$iref_x + 0.2}] [expr {$gy + 1.0}]
    via {via2 via3} $iref_x [expr {$gy + 0.8}]
    riser iref $iref_x [expr {$gy + 0.8}]

    # Take the baseline drains up to the sink track
    foreach name {MS1 MS2 MS3 MS4} {
        foreach dx {-4.0 4.0} {
            set x [expr {[geo $name x] + $dx}]
            rect metal4 sink [expr {$x - 0.5}] [expr {[lindex $upper 0] + 0.1}] [expr {$x + 0.5}] [expr {$sink_track + 0.5}]
            fill via3 [expr {$x - 0.4}] [expr {[lindex $upper 0] + 0.1}] [expr {$x + 0.4}] [expr {[lindex $upper 1] - 0.1}]
            via via3 $x $sink_track 0.8 0.8
        }
    }
    rect metal3 sink -42.5 [expr {$sink_track - 0.5}] 42.5 [expr {$sink_track + 0.5}]

    # Place the baseline cascode in the middle of the NMOS row
    mos MC0 nmos 0 $nmos_y
    set sh [geo MC0 sh]
    bar MC0 D base 0.25 [expr {$sh - 0.1}]
    bar MC0 S sink [expr {-$sh + 0.1}] -0.25
    foreach x {-14.82 -5.0 5.0 14.82} {
        rect metal4 sink [expr {$x - 0.5}] [expr {$sink_track - 0.5}] [expr {$x + 0.5}] [expr {$nmos_y - 0.35}]
        fill via3 [expr {$x - 0.4}] [expr {$nmos_y - $sh + 0.25}] [expr {$x + 0.4}] [expr {$nmos_y - 0.35}]
        via via3 $x $sink_track 0.8 0.8
    }
    foreach x {-13.0 -7.0 7.0 13.0} {
        fill via3 [expr {$x - 0.4}] [expr {$nmos_y + 0.35}] [expr {$x + 0.4}] [expr {$nmos_y + $sh - 0.25}]
        riser base $x [expr {$nmos_y + 0.5}] 1.0
    }
    set xg [lindex [gates MC0] 15]
    riser cascode $xg [gate_stack MC0 $xg 1]

    # Place the rest of the NMOS row on both sides of the cascode
    set mc0_edge [expr {[geo MC0 rx] + $row_gap}]
    pack {MA3} nmos [expr {-$mc0_edge}] $nmos_y $row_gap -1
    pack {MA4 MR3 MR0} nmos [expr {$iref_x - 1.5}] $nmos_y $row_gap -1
    resistor RS [expr {$mc0_edge + 1.1}] $nmos_y
    pack {MA5} nmos [expr {$mc0_edge + 2.2 + $row_gap}] $nmos_y $row_gap

    hook MA3 amp_mirror amp_mirror vss 1
    hook MA4 stage amp_mirror vss 1
    hook MR3 bias_p iref vss 1
    hook MR0 iref iref vss 1
    hook MA5 cascode stage vss 1

    # Connect the loop sense resistor: sink below, sink_sense above
    set y [pad_stack RS -1]
    rect metal4 sink [expr {[geo RS x] - 0.15}] [expr {$sink_track - 0.15}] [expr {[geo RS x] + 0.15}] [expr {$y + 0.15}]
    via via3 [geo RS x] $sink_track
    riser sink_sense [geo RS x] [pad_stack RS 1]

    # Place the PMOS row, wired down into the channel
    pack {MA6 MR4 MA0 MA1 MA2} pmos $pmos_x $pmos_y $pmos_gap
    hook MA6 cascode bias_p vdd -1
    hook MR4 bias_p bias_p vdd -1
    hook MA0 amp_tail bias_p vdd -1
    hook MA1 amp_mirror sink_sense amp_tail -1
    hook MA2 stage in amp_tail -1

    # Place the Miller capacitor and its zero resistor
    lassign $size(CC) w l
    set cap_y [expr {$::track(main,[lindex $tracks end]) + 1.9 + $l / 2}]
    place CC cap_cmim [list w $w l $l] $cap_x $cap_y
    set rz_y [expr {$pmos_y + 3.0}]
    resistor RZ $rz_x $rz_y
    riser stage $rz_x [pad_stack RZ -1]
    set y [pad_stack RZ 1]
    via via4 $rz_x $y
    rect metal4 "" [expr {$rz_x - 0.2}] [expr {$y - 0.2}] [expr {$rz_x + 0.2}] [expr {$y + 0.2}]
    rect metal5 stage_c [expr {$rz_x - 0.3}] [expr {$y - 0.5}] [expr {$cap_x - $w / 2}] [expr {$y + 0.5}]

    # Bring the top plate out below the capacitor on TopMetal1
    set tab_x [expr {$cap_x + 7.0}]
    set cap_bottom [expr {$cap_y - $l / 2}]
    rect metal6 cascode [expr {$tab_x - 1.5}] [expr {$cap_bottom - 3.2}] [expr {$tab_x + 1.5}] [expr {$cap_bottom + 1.0}]
    rect metal5 cascode [expr {$tab_x - 1.5}] [expr {$cap_bottom - 3.2}] [expr {$tab_x + 1.5}] [expr {$cap_bottom - 1.5}]
    via via5 $tab_x [expr {$cap_bottom - 2.35}] 2.6 1.3
    via via4 $tab_x [expr {$cap_bottom - 2.35}] 1.0 1.0
    rect metal4 "" [expr {$tab_x - 0.6}] [expr {$cap_bottom - 2.9}] [expr {$tab_x + 0.6}] [expr {$cap_bottom - 1.8}]
    riser cascode $tab_x [expr {$cap_bottom - 2.35}]

    # Place the common-gate device under the input sink, the clamp beside it
    mos MCG nmos 0 $gate_y
    set sh [geo MCG sh]
    bar MCG S in 0.25 [expr {$sh - 0.1}]
    bar MCG D drain [expr {-$sh + 0.1}] -0.25
    # Leave a well gap left of the clamp for the comparator pair
    set next_left [pack {MO3} nmos [expr {-[geo MCG rx] - $cg_gap}] $clamp_y $pmos_gap -1]
    set clamp_x [geo MO3 x]
    set sh3 [geo MO3 sh]
    bar MO3 D in 0.25 [expr {$sh3 - 0.1}] "" -2.0
    bar MO3 S vss [expr {-$sh3 + 0.1}] -0.25 [expr {$clamp_x - [geo MO3 rx] - 1.3}] ""
    ring_tap [expr {$clamp_x - [geo MO3 rx]}] [expr {$clamp_y - $sh3 + 0.1}] [expr {$clamp_y - 0.25}]

    # Join the input sink drain and the common-gate source with one wide Metal4 column
    lassign $lower y1 y2
    rect metal4 in -9.0 $y1 9.0 $y2
    fill via3 -8.9 [expr {$y1 + 0.1}] 8.9 [expr {$y2 - 0.1}]
    set top_cg [expr {$gate_y + 0.15}]
    rect metal4 in -3.1 $top_cg 3.1 $y1
    fill via3 -2.0 [expr {$top_cg + 0.1}] 2.0 [expr {$gate_y + $sh - 0.2}]

    # Tap the sense line where the input lands, at the in label
    resistor RSENSE $sense_x $sense_y
    set tap_y [expr {$sense_y + [geo RSENSE end]}]
    rect metal2 "" 2.6 [expr {$tap_y - 0.14}] $sense_x [expr {$tap_y + 0.14}]
    rect metal3 "" 2.6 [expr {$tap_y - 0.2}] 3.0 [expr {$tap_y + 0.2}]
    via {via2 via3} 2.8 $tap_y
    port_label in 3 metal4 2.8 $tap_y
    set sense_end [expr {$sense_y - [geo RSENSE end]}]
    rect metal2 "" $sense_x [expr {$sense_end - 0.14}] [expr {$sense_x + 4.5}] [expr {$sense_end + 0.14}]
    port_label sense 4 metal2 [expr {$sense_x + 4.3}] $sense_end

    # Carry in up the left side to the channel
    rect metal3 in [expr {$in_riser - 0.3}] [expr {$in_y - 0.3}] -2.6 [expr {$in_y + 0.3}]
    via via3 -2.9 $in_y
    via via3 $in_riser $in_y
    riser in $in_riser $in_y

    # Lay the lower channel out from the gate strap down, the lower row under it
    set drain_y [expr {$gate_y - [geo MCG ry] - 1.6}]
    set gate_strap_y [expr {$drain_y - 1.2}]
    set i 0
    foreach row $low_tracks {
        foreach net $row {
            set ::track(low,$net) [expr {$gate_strap_y - $i * $track_pitch}]
            set ::span(low,$net) {}
        }
        incr i
    }
    set low_y [expr {$gate_strap_y - ($i - 1) * $track_pitch - 3.7}]
    set ::lane low

    # Strap the common-gate drain at the bottom edge, and run its gate down to the gate track
    foreach x {-2.0 1.36} {
        rect metal4 drain [expr {$x - 0.3}] [expr {$drain_y - 0.3}] [expr {$x + 0.3}] [expr {$gate_y - 0.25}]
        fill via3 [expr {$x - 0.2}] [expr {$gate_y - $sh + 0.2}] [expr {$x + 0.2}] [expr {$gate_y - 0.25}]
        via via3 $x $drain_y 0.4 0.4
    }
    rect metal3 drain -2.5 [expr {$drain_y - 0.3}] 1.86 [expr {$drain_y + 0.3}]
    port_label drain 6 metal3 -0.3 $drain_y
    set cg_gate_x [lindex [gates MCG] 3]
    riser gate $cg_gate_x [gate_stack MCG $cg_gate_x -1]

    # Return the clamp source to the star pad on TopMetal1, clear of the sink straps,
    # and feed the lower channel's ground from it
    set xs [expr {$clamp_x - [geo MO3 rx] - 0.6}]
    set ys [expr {$clamp_y - $sh3 / 2}]
    fill {via3 via4} [expr {$xs - 0.5}] [expr {$ys - 1.3}] [expr {$xs + 0.5}] [expr {$ys + 1.3}]
    rect metal4 vss [expr {$xs - 0.6}] [expr {$ys - 1.45}] [expr {$xs + 0.6}] [expr {$ys + 1.45}]
    rect metal5 vss [expr {$xs - 1.0}] [expr {$ys - 1.6}] [expr {$xs + 1.0}] [expr {$ys + 1.6}]
    via via5 $xs $ys 1.2 2.4
    rect metal6 vss [expr {$xs - 1.0}] [expr {$ys - 1.6}] [expr {$xs + 1.0}] $pad_y2
    rect metal6 vss [expr {$xs - 1.0}] [expr {$pad_y2 - 2.0}] $pad_half $pad_y2
    riser vss $xs $ys

    # Place the comparator pair beside the clamp, high enough that MOA's gate stack lands on the in strap
    lassign $size(MOA) w l nf
    set pair_y [expr {$in_y - $w / $nf / 2 - 0.77}]
    set next_left [pack {MOA} pmos $next_left $pair_y $row_gap -1]
    set next_left [pack {MOB} pmos $next_left $pair_y $pmos_gap -1]

    # Place the comparator mirror with a dummy on each end on shared rings
    lassign $size(MOEF) w l nf
    set mirror_rx [expr {$nf * ($l + 0.38) / 2 + 0.51}]
    lassign $size(MOED) w l nf
    set dummy_rx [expr {$nf * ($l + 0.38) / 2 + 0.51}]
    set mirror_x [expr {$next_left - $mirror_rx - 2 * $dummy_rx}]
    mos MOEF nmos $mirror_x $gate_y
    mos MOEDL nmos [expr {$mirror_x - $mirror_rx - $dummy_rx}] $gate_y MOED
    mos MOEDR nmos [expr {$mirror_x + $mirror_rx + $dummy_rx}] $gate_y MOED

    # Place the ov_x pull-downs, MOX and the tail in the lower row
    set next_left [pack {MOD MOZ} nmos $low_left $low_y $row_gap -1]
    pack {MOX MOT} pmos [expr {$next_left + $row_gap - $pmos_gap}] $low_y $pmos_gap -1

    # Place the replica beside the common-gate device, then the floor sinks and tail
    set next_right [pack {MRR} nmos [expr {[geo MCG rx] + $cg_gap}] $gate_y $replica_gap]
    set next_right [pack {MS2_floor MS1_floor} nmos $next_right $floor_sink_y $row_gap]
    pack {MFT} nmos $next_right $gate_y $row_gap

    # Place the floor amplifier under them
    set next_right [pack {MPU} pmos $low_right $low_y $pmos_gap]
    set next_right [pack {MFB MFA} nmos $next_right $low_y $row_gap]
    pack {MFO MFM MPD MPR} pmos [expr {$next_right + $pmos_gap - $row_gap}] $low_y $row_gap

    # Wire the clamp gate
    set xg [lindex [gates MO3] 1]
    riser ov_x $xg [gate_stack MO3 $xg -1]

    # Wire the mirror in the order F E E F F F F E E F: sources and the dummies above, ov_y in the
    # middle, ov_a and the gate below
    set x [geo MOEF x]
    set y [geo MOEF y]
    set mirror_sh [geo MOEF sh]
    set drains [strips MOEF D]
    set ov_a_strips [list [lindex $drains 1] [lindex $drains 4]]
    set ov_y_strips [list [lindex $drains 0] [lindex $drains 2] [lindex $drains 3] [lindex $drains 5]]
    set vss_strips [strips MOEF S]
    foreach name {MOEDL MOEDR} {
        lappend vss_strips {*}[strips $name D] {*}[strips $name S]
    }
    set left_end [expr {[geo MOEDL x] - $dummy_rx}]
    set right_end [expr {[geo MOEDR x] + $dummy_rx}]
    bus MOEF $vss_strips vss 1.4 [expr {$mirror_sh - 0.1}] [expr {[lindex [strips MOEDL D] 0] - 0.1}] [expr {$right_end + 0.8}]
    bus MOEF $ov_y_strips ov_y -0.95 0.95 [expr {$left_end - 0.8}] [expr {[lindex $ov_y_strips end] + 0.1}]
    bus MOEF $ov_a_strips ov_a [expr {-$mirror_sh + 0.1}] -1.4 [expr {[lindex $ov_a_strips 0] - 0.1}] [expr {[lindex $ov_a_strips end] + 0.1}]
    ring_tap $right_end [expr {$y + 1.4}] [expr {$y + $mirror_sh - 0.1}]
    set yc [expr {$y + ($mirror_sh + 1.3) / 2}]
    via via3 [expr {$right_end + 0.6}] $yc
    riser vss [expr {$right_end + 0.6}] $yc
    via via3 [expr {$left_end - 0.6}] $y
    riser ov_y [expr {$left_end - 0.6}] $y

    # Tie the dummy gates to the source bar
    foreach name {MOEDL MOEDR} {
        set xd [geo $name x]
        set gy [geo $name gy]
        rect metal3 vss [expr {$xd - $dummy_rx + 0.3}] [expr {$y + 1.3}] [expr {$xd + $dummy_rx - 0.3}] [expr {$y + $gy + 0.2}]
        foreach xg [gates $name] { via via2 $xg [expr {$y + $gy}] }
    }

    # Join the mirror gate to the ov_a strips on one riser
    set xg [lindex [gates MOEF] 5]
    gate_stack MOEF $xg -1
    set yc [expr {$y - ($mirror_sh + 1.3) / 2}]
    via via3 $xg $yc
    riser ov_a $xg $yc

    # Wire the rest of the comparator; MOA's gate stack sits on the in strap and needs no riser
    hook MOA ov_a "" ov_tail 1
    hook MOB ov_y vref ov_tail -1
    hook MOT ov_tail bias_p vdd 1
    hook MOX ov_x vss ov_y 1
    hook MOD ov_x ov_x vss 1
    hook MOZ ov_x iref vss 1

    # Wire the replica: its in strip joins the common-gate source, rr and its ring run down
    set x [geo MRR x]
    set replica_rx [geo MRR rx]
    set replica_sh [geo MRR sh]
    set band [expr {$floor_sink_y - $gate_y}]
    bar MRR D in [expr {$band - 0.7}] [expr {$band + 0.7}] [expr {[lindex [strips MCG S] end] - 0.1}] ""
    bar MRR S rr [expr {-$replica_sh + 0.1}] -0.25 "" [expr {$x + $replica_rx + 0.8}]
    set yc [expr {$gate_y - ($replica_sh + 0.15) / 2}]
    via via3 [expr {$x + $replica_rx + 0.6}] $yc
    riser rr [expr {$x + $replica_rx + 0.6}] $yc
    ring_tie MRR vss -1
    set xg [lindex [gates MRR] 0]
    riser rr $xg [gate_stack MRR $xg -1]

    # Wire the floor; MFA and MFB sit on ftail, so their rings go to vss
    hook MS2_floor in iref vss -1 join [expr {[lindex [strips MRR D] 0] - 0.1}]
    hook MS1_floor rref iref vss -1
    hook MFT ftail iref vss -1
    hook MPU gate fo vdd 1
    hook MFB fm gate ftail 1 ring vss
    hook MFA fo rr ftail 1 ring vss
    hook MFO fo fm vdd 1
    hook MFM fm fm vdd 1
    hook MPD rref rref vdd 1
    hook MPR rr rref vdd 1

    # Bring vdd, iref and bias_p down the left edge
    foreach {net x} $trunk { trunk $net $x }

    # Run vref out to its label at the left edge
    lappend ::span(low,vref) $vref_x

    # Feed the ground of the channel devices from the top of the star pad
    set vss_y $::track(main,vss)
    rect metal5 vss -1.5 [expr {$pad_y2 - 0.5}] 1.5 [expr {$vss_y + 0.5}]
    via via4 0 $vss_y 2.8 0.6
    rect metal4 vss -1.5 [expr {$vss_y - 0.35}] 1.5 [expr {$vss_y + 0.35}]
    via via3 0 $vss_y 2.8 0.2
    lappend ::span(main,vss) -1.5 1.5

    # Draw the tracks of both channels
    foreach key [lsort [array names ::span]] {
        lassign [split $key ,] lane net
        set xs $::span($key)
        if {[llength $xs] < 2} { error "$lane track $net has [llength $xs] connection" }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        rect metal3 $net $x1 [expr {$::track($key) - 0.2}] $x2 [expr {$::track($key) + 0.2}]
    }

    # Label the remaining ports
    port_label vdd 1 metal3 [expr {[lindex [lsort -real $::span(main,vdd)] 0] - 0.1}] $::track(main,vdd)
    port_label vss 2 metal5 0 [expr {($pad_y1 + $pad_y2) / 2}]
    port_label gate 5 metal3 [expr {$cg_gate_x + 1.0}] $::track(low,gate)
    port_label base 7 metal3 0 $::track(main,base)
    port_label iref 8 metal3 $iref_x $::track(main,iref)
    port_label vref 9 metal3 $vref_x $::track(low,vref)

    puts "checking spacing of [llength $::shapes] shapes"
    check_shapes
}

# Write the GDS of the top cell and its device cells
proc save {} {
    load input_stage
    select top cell
    puts "input_stage bounding box [box values]"
    gds write $::out
}

if {[catch {draw; save} message]} {
    puts stderr "input_stage layout failed: $message"
    exit 1
}
puts "wrote $out"
exit 0
