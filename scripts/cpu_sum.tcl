#!/usr/bin/env tclsh
# CPU of a sign-off run from its run folders: each folder's last file time less its first, summed
# by bench (spec/BENCH/RUN), by fault and by tool folder; one simulation or tool runs in each.
# usage: tclsh scripts/cpu_sum.tcl build/signoff/shard [build/signoff/shard_core ...]

proc span {dir} {
    set times {}
    foreach f [glob -nocomplain -types f -directory $dir *] {
        lappend times [file mtime $f]
    }
    if {[llength $times] < 2} { return 0 }
    set times [lsort -integer $times]
    return [expr {[lindex $times end] - [lindex $times 0]}]
}

# every folder that holds files, grouped by its path's first two levels under the run
proc walk {dir top} {
    global group
    set s [span $dir]
    if {$s > 0} {
        set rel [lrange [file split [string range $dir [string length $top] end]] 1 2]
        dict incr group [join $rel /] $s
    }
    foreach sub [glob -nocomplain -types d -directory $dir *] {
        walk $sub $top
    }
}

if {$argc == 0} {
    puts stderr "usage: tclsh scripts/cpu_sum.tcl RUNDIR ..."
    exit 2
}
set grand 0
foreach top $argv {
    if {![file isdirectory $top]} {
        puts stderr "cpu_sum: no folder $top"
        exit 1
    }
    set group [dict create]
    walk [file normalize $top] [file normalize $top]
    foreach key [lsort [dict keys $group]] {
        puts [format "%-40s %7d s" [file tail $top]/$key [dict get $group $key]]
        incr grand [dict get $group $key]
    }
}
puts [format "total %d s" $grand]
