# Wire capacitance of the drawn core: each ring node and PH wire, and the ring nodes' spread
# tclsh benches/core_caps.tcl [netlist]   (default $SIGNOFF_NETLIST, the extracted shard_core)

proc fail {why} {
    puts stderr "core_caps: $why"
    exit 1
}

proc spice_number {word} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    # a scale suffix, then at most the unit (F, farad)
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?(?:f|farad)?$} $word -> value suffix]} {
        return ""
    }
    if {$suffix ne ""} { set value [expr {$value * [dict get $scale [string tolower $suffix]]}] }
    return [expr {double($value)}]
}

if {$argc > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_NETLIST)]} {
    set path $env(SIGNOFF_NETLIST)
} else {
    fail "no netlist: give a path or set SIGNOFF_NETLIST"
}
if {[catch {open $path} channel]} { fail "cannot read $path" }
set text [read $channel]
close $channel

# capacitors of the subcircuit shard_core
set inside 0
set found 0
set total [dict create]
foreach line [split [string map {"\r" ""} $text] "\n"] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[llength $words] == 0} continue
    set first [lindex $words 0]
    if {$first eq ".subckt"} {
        set inside [expr {[lindex $words 1] eq "shard_core"}]
        if {$inside} { set found 1 }
        continue
    }
    if {$first eq ".ends"} { set inside 0; continue }
    if {!$inside || ![string match c* $first]} continue
    if {[llength $words] < 4} { fail "capacitor line without a value: $line" }
    lassign $words name a b word
    set farads [spice_number [regsub {^c=} $word ""]]
    if {$farads eq ""} { fail "unreadable value in: $line" }
    foreach node [list $a $b] {
        if {![dict exists $total $node]} { dict set total $node 0.0 }
        dict set total $node [expr {[dict get $total $node] + $farads}]
    }
}
if {!$found} { fail "$path holds no subcircuit shard_core" }

# ring nodes n0..n9 and PH wires
set figures {}
set ring {}
foreach prefix {n ph} {
    for {set k 0} {$k < 10} {incr k} {
        set node $prefix$k
        if {![dict exists $total $node] || [dict get $total $node] <= 0} { fail "no capacitance on $node" }
        set ff [expr {[dict get $total $node] * 1e15}]
        lappend figures [format "cap_%s_ff = %.4f" $node $ff]
        if {$prefix eq "n"} { lappend ring $ff }
    }
}
set low [tcl::mathfunc::min {*}$ring]
set high [tcl::mathfunc::max {*}$ring]
set mean [expr {[tcl::mathop::+ {*}$ring] / double([llength $ring])}]
lappend figures [format "node_cap_mean_ff = %.4f" $mean]
lappend figures [format "node_cap_spread_pct = %.4f" [expr {($high - $low) / $mean * 100.0}]]
puts [join $figures "\n"]
