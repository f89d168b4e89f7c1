# Extraction at maximum wiring resistance

# Run from the project root with CELL set in the environment:
#   CELL=input_stage magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tools/extract_max.tcl

set style {ngspice(hrhc)}
set out_dir build/pex_max

# Inner nets that the benches probe or the nodesets name, each known by one
# device terminal on it
set probes(input_stage) {
    sink       input_stage_ms1_0.D0
    sink_sense input_stage_ma1_0.G
    amp_mirror input_stage_ma3_0.G
    amp_tail   input_stage_ma0_0.D0
    bias_p     input_stage_mr4_0.G
    cascode    input_stage_mc0_0.G
    stage      input_stage_ma5_0.G
    stage_c    input_stage_cc_0.C2
    ov_tail    input_stage_mot_0.D0
    ov_a       input_stage_moef_0.G
    ov_y       input_stage_mox_0.S
    ov_x       input_stage_mod_0.D
    rref       input_stage_mpd_0.G
    rr         input_stage_mfa_0.G
    ftail      input_stage_mft_0.D0
    fm         input_stage_mfm_0.G
    fo         input_stage_mfo_0.D0
}
set probes(gain_mirror) {}

# Inner nets of a cell whose devices carry no terminal names, each known by a
# device of its own length: the net on a terminal (g, b, or c for the channel
# terminal that is not the given net) of the devices of that length
set roles(input_stage) {}
set roles(gain_mirror) {
    vcas    0.35u g {}
    s0      0.35u c in
    replica 0.25u b {}
}

proc fail {message} {
    puts stderr "extract_max: $message"
    exit 1
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the ports of a subcircuit, continuation lines included
proc subckt_ports {path cell} {
    set text [string map {"\n+" " "} [slurp $path]]
    foreach line [split $text "\n"] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            set ports {}
            foreach word [lrange $line 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports $word
            }
            return $ports
        }
    }
    fail "no subcircuit $cell in $path"
}

# Map every name of a node in a .ext file to the name that ext2spice writes
proc node_names {path} {
    set names [dict create]
    foreach line [split [slurp $path] "\n"] {
        switch -- [lindex $line 0] {
            node - substrate { dict set names [lindex $line 1] [lindex $line 1] }
            equiv { dict set names [lindex $line 2] [dict get $names [lindex $line 1]] }
        }
    }
    return $names
}

# The name under which ext2spice wrote the node of a terminal: any name of
# that node, with or without a subnode suffix
proc written_name {text names terminal} {
    set root [dict get $names $terminal]
    set written {}
    dict for {name node} $names {
        if {$node eq $root && [has_piece $text $name]} {
            lappend written $name
        }
    }
    if {[llength $written] != 1} { fail "the node of $terminal is written under [llength $written] names, not one" }
    return [lindex $written 0]
}

proc has_node {text name} {
    return [regexp -line -- "(^|\\s)[string map {. \\.} $name](\\s|\$)" $text]
}

# Whether the node or one of the subnodes that extresist made of it is there
proc has_piece {text name} {
    return [regexp -line -- "(^|\\s)[string map {. \\.} $name](\\.\[tn\]\[0-9\]+)?(\\s|\$)" $text]
}

# Rename a node and the subnodes that extresist made of it (node.t3, node.n12)
proc rename_node {text old new} {
    set pattern "(^|\\s)[string map {. \\.} $old](\\.\[tn\]\[0-9\]+)?(?=\\s|$)"
    return [regsub -all -line -- $pattern $text "\\1$new\\2"]
}

# Give the bare name to the most used piece of a net that extresist split
# entirely into pieces, so that probes and nodesets find the net
proc bare_piece {text net} {
    if {[has_node $text $net]} { return $text }
    set counts [dict create]
    foreach piece [regexp -all -inline -- "(?:^|\\s)[string map {. \\.} $net]\\.\[tn\]\[0-9\]+(?=\\s|\$)" $text] {
        dict incr counts [string trim $piece]
    }
    if {[dict size $counts] == 0} { return $text }
    set best [lindex [lsort -stride 2 -index 1 -integer -decreasing $counts] 0]
    return [regsub -all -line -- "(^|\\s)[string map {. \\.} $best](?=\\s|\$)" $text "\\1$net"]
}

# Drop capacitors on nodes that no device, resistor or port holds. Magic gives
# each rppd body a node of its own with only capacitance on it, which leaves
# the operating point singular; the kit's rppd model carries that capacitance.
proc drop_floating {text} {
    set held {}
    foreach line [split $text "\n"] {
        set first [string index $line 0]
        if {$first ni {X R} && [lindex $line 0] ne ".subckt"} continue
        foreach word [lrange $line 1 end] {
            if {[string first = $word] >= 0} break
            dict set held $word 1
        }
    }
    set kept {}
    set count 0
    set farads 0.0
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "C" && !([dict exists $held [lindex $line 1]] && [dict exists $held [lindex $line 2]])} {
            incr count
            set farads [expr {$farads + [spice_value [lindex $line 3]]}]
            continue
        }
        lappend kept $line
    }
    puts "extract_max: dropped $count capacitors of [format %.2f [expr {$farads * 1e15}]] fF on floating nodes"
    return [join $kept "\n"]
}

# Name without the subnode suffix that extresist adds (node.t3, node.n12)
proc base_node {name} {
    regsub {\.[tn][0-9]+$} $name "" name
    return $name
}

# The one net on a terminal of every MOS device of the given length: its gate
# (g), its body (b), or the channel terminal across from the net other (c)
proc role_node {text length terminal other} {
    set found {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] ne "X" || ![regexp " l=${length}( |\$)" $line]} continue
        lassign [lrange $line 1 4] drain gate source body
        set drain [base_node $drain]
        set source [base_node $source]

        # Skip dummies, whose terminals are all on one net
        if {$drain eq $source && [base_node $gate] eq $drain} continue
        switch -- $terminal {
            g { lappend found [base_node $gate] }
            b { lappend found [base_node $body] }
            c {
                if {$drain eq $other} { lappend found $source }
                if {$source eq $other} { lappend found $drain }
            }
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} { fail "devices of length $length give [llength $found] nets on $terminal, not one" }
    return [lindex $found 0]
}

proc spice_value {word} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum]?)} $word -> number suffix] && $suffix ne ""} {
        return [expr {$number * [dict get $scale $suffix]}]
    }
    return [expr {double($word)}]
}

proc extract_max {cell} {
    global style out_dir probes roles
    set gds build/layout/$cell.gds
    set schematic build/netlist/$cell.spice
    set work $out_dir/$cell
    set netlist $out_dir/$cell.spice
    foreach path [list $gds $schematic] {
        if {![file exists $path]} { fail "$path is missing" }
    }
    file mkdir $work
    file delete -force $netlist {*}[glob -nocomplain $work/*]

    # Flatten the drawn cell, because extresist is unreliable on a hierarchy
    puts "extract_max: reading $gds"
    gds read $gds
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    select top cell

    # Extract devices and capacitance, then the resistance of every net
    puts "extract_max: extraction style $style"
    extract style $style
    extract path $work
    extract do unique
    extract all
    extresist all

    # Write one flat subcircuit with the wiring resistors
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -p $work -o $netlist
    if {![file exists $netlist]} { fail "ext2spice wrote no $netlist" }

    # Give the probed inner nets their schematic names
    set text [drop_floating [slurp $netlist]]
    set names [node_names $work/$cell.ext]
    foreach {net terminal} $probes($cell) {
        if {![dict exists $names $terminal]} { fail "no node holds $terminal, the terminal on $net" }
        if {[has_node $text $net]} { fail "$netlist already has a node $net" }
        set node [written_name $text $names $terminal]
        set text [bare_piece [rename_node $text $node $net] $net]
        puts "extract_max: node $node is $net"
    }
    foreach {net length terminal other} $roles($cell) {
        set node [role_node $text $length $terminal $other]
        if {[has_node $text $net]} { fail "$netlist already has a node $net" }
        set text [bare_piece [rename_node $text $node $net] $net]
        puts "extract_max: node $node is $net"
    }
    set handle [open $netlist w]
    puts -nonewline $handle $text
    close $handle

    # Check the ports against the schematic, since channel.spice instantiates by position
    set want [subckt_ports $schematic $cell]
    set got [subckt_ports $netlist $cell]
    if {$got ne $want} { fail "$cell ports are \"$got\", the schematic has \"$want\"" }

    # Check that the wiring resistance and the probed nets are there
    set resistors [regexp -all -line {^R} $text]
    set capacitors [regexp -all -line {^C} $text]
    if {$resistors == 0} { fail "$netlist has no wiring resistance" }
    foreach {net terminal} $probes($cell) {
        if {![has_piece $text $net]} { fail "$netlist has no node $net" }
    }
    foreach {net length terminal other} $roles($cell) {
        if {![has_piece $text $net]} { fail "$netlist has no node $net" }
    }
    puts "extract_max: wrote $netlist, ports $got, $resistors resistors, $capacitors capacitors"
}

if {![info exists env(CELL)] || $env(CELL) eq ""} { fail "set CELL to the block to extract" }
if {[catch {extract_max $env(CELL)} message]} { fail $message }
exit 0
