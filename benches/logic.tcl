# Trim logic bench: shard_trim against the model at each parameter file, and its reset test
# With no arguments it runs its parts (one search suite a parameter file, one tester group a
# parameter file, the reset test) as child processes of this script, as many at once as the
# machine has cores, each in its own folder with its own log, and adds up their figures.
# A child is `tclsh benches/logic.tcl search|tester NAME PARAMS DIR` or `... reset DIR`.

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file normalize [info script]]

# parameter files, one search suite each
set cases {
    tt        tests/cases/model_tt.params
    ss_hot    tests/cases/model_ss_hot.params
    ss_cold   tests/cases/model_ss_cold.params
    ff_hot    tests/cases/model_ff_hot.params
    ff_cold   tests/cases/model_ff_cold.params
    slow_rail tests/cases/model_slow_rail.params
}

set rtl   [file join $root rtl shard_trim.sv]
set model [file join $root model shard_model.sv]
set bench [file join $root benches shard_trim_tb.sv]
set reset [file join $root benches shard_trim_reset_tb.sv]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# one tool run, its output into a log
proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        fail "[file tail [lindex $args 0]] failed, see $log"
    }
}

# The figure must stand once, and the simulator must have reached $finish after it.
proc figure {log name} {
    set fd [open $log]
    set text [read $fd]
    close $fd
    set lines [regexp -all -inline -line "^$name = (\\d+)\$" $text]
    if {[llength $lines] != 2} {
        fail "$log: no single '$name = N' line"
    }
    if {![regexp -line {\$finish called at} $text]} {
        fail "$log: the simulation did not finish"
    }
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line] || [string match "note *" $line]} {
            puts stderr $line
        }
    }
    return [lindex $lines 1]
}

# A search suite: the self-checking bench at one parameter file. Prints "failures = N".
proc search_suite {name path dir} {
    global root bench rtl model
    set params [file join $root $path]
    if {![file readable $params]} {
        fail "no parameter file $params"
    }
    set vvp [file join $dir tb_$name.vvp]
    run [file join $dir tb_$name.compile.log] iverilog -g2012 -o $vvp \
        "-DMODEL_PARAMS=\"$params\"" "-Pshard_trim_tb.CASE_NAME=\"$name\"" $bench $rtl $model
    set log [file join $dir tb_$name.log]
    run $log vvp -n $vvp
    puts "failures = [figure $log failures]"
}

# tester procedure on the logic and the model. At each parameter file: a trim at 50 MHz, which if
# accepted must have PH0 within 3% of 2.000 GHz; a 25 MHz REFCLK stated as such; a 25 MHz REFCLK
# that the tester takes for 50 MHz (a wrong crystal); and a REFCLK 1% low, also taken for 50 MHz.
# The last three must be refused. A part whose code 31 runs at 1.939 GHz (ss_cold on transistors)
# must be refused with REFCLK anywhere within its +-100 ppm.
source [file join $root tester shard_trim.tcl]
source [file join $root tester shard_device.tcl]

proc scaled_reference {factor tester args} {
    if {[lindex $args 0] eq "refclk"} {
        set args [list refclk [expr {[lindex $args 1] * $factor}]]
    }
    return [{*}$tester {*}$args]
}

proc tester_case {vvp log label refclk {adapter ""}} {
    set tester [shard_device::start $vvp $log]
    set prefix [expr {$adapter eq "" ? $tester : [concat $adapter [list $tester]]}]
    if {[catch {shard_trim::run $prefix $refclk} result]} {
        fail "tester $label: $result"
    }
    shard_device::stop $tester
    puts stderr [format "note tester %s: %s, code %s, count %s, PH0 %.4f GHz %s" $label \
                     [dict get $result status] [dict get $result code] [dict get $result count] \
                     [expr {[dict get $result ph0_hz] * 1e-9}] [dict get $result reason]]
    return $result
}

proc expect_refused {result label} {
    if {[dict get $result status] ne "refused"} {
        puts stderr "FAIL tester $label: accepted code [dict get $result code]"
        return 1
    }
    return 0
}

# A tester group: the tester's cases at one parameter file. Prints "failures = N".
proc tester_group {name path dir} {
    global root
    set failures 0
    set params [file join $root $path]
    if {[catch {shard_device::build $params $dir} vvp]} {
        fail "tester $name: $vvp"
    }
    set log [file join $dir device.log]

    if {$name eq "ss_cold_1g939"} {
        foreach refclk {50.000e6 50.0025e6 50.005e6 49.9975e6 49.995e6} {
            set label [format "%s REFCLK %.4f MHz" $name [expr {$refclk * 1e-6}]]
            incr failures [expect_refused [tester_case $vvp $log $label $refclk] $label]
        }
        puts "failures = $failures"
        return
    }

    set result [tester_case $vvp $log "$name 50 MHz" 50e6]
    set ph0 [dict get $result ph0_hz]
    if {[dict get $result status] eq "accepted" && abs($ph0 - 2e9) > 0.03 * 2e9} {
        puts stderr "FAIL tester $name 50 MHz: accepted with PH0 at $ph0 Hz"
        incr failures
    }
    incr failures [expect_refused [tester_case $vvp $log "$name 25 MHz" 25e6] "$name 25 MHz"]
    foreach {label factor} {"wrong crystal" 0.5 "REFCLK 1% low" 0.99} {
        set result [tester_case $vvp $log "$name $label" 50e6 [list scaled_reference $factor]]
        incr failures [expect_refused $result "$name $label"]
    }
    puts "failures = $failures"
}

# The reset test. Prints "reset_x = N".
proc reset_test {dir} {
    global reset rtl
    set vvp [file join $dir reset.vvp]
    run [file join $dir reset.compile.log] iverilog -g2012 -o $vvp $reset $rtl
    set log [file join $dir reset.log]
    run $log vvp -n $vvp
    puts "reset_x = [figure $log reset_x]"
}

# ---- a child: one part in its folder
if {$argc > 0} {
    set mode [lindex $argv 0]
    set dir [file normalize [lindex $argv end]]
    file mkdir $dir
    cd $dir
    switch -- $mode {
        search { search_suite [lindex $argv 1] [lindex $argv 2] $dir }
        tester { tester_group [lindex $argv 1] [lindex $argv 2] $dir }
        reset  { reset_test $dir }
        default { fail "unknown part '$mode'" }
    }
    exit 0
}

# ---- the parent: run folder, parts, figures
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set dir [file join $tmp logic.[pid]]
}
file mkdir $dir
cd $dir

set parts {}
foreach {name path} $cases {
    lappend parts [list search_$name search $name $path [file join $dir search_$name]]
}
set tester_cases $cases
lappend tester_cases ss_cold_1g939 tests/cases/model_ss_cold_1g939.params
foreach {name path} $tester_cases {
    lappend parts [list tester_$name tester $name $path [file join $dir tester_$name]]
}
lappend parts [list reset reset [file join $dir reset]]

# as many children at once as the machine has cores. nproc alone also reads OMP_NUM_THREADS, which
# the sign-off sets to 1 for its simulators; the CPU affinity still counts.
if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} workers]
    || ![string is integer -strict $workers] || $workers < 1} {
    fail "the number of cores is unknown (nproc: $workers)"
}

# A child's figures come on its standard output, its notes and failures in its own stderr file;
# a child that exits with an error fails the bench.
proc start_part {index} {
    global parts script running output
    set part [lindex $parts $index]
    set folder [lindex $part end]
    file mkdir $folder
    set channel [open "|[list [info nameofexecutable] $script {*}[lrange $part 1 end]] 2> [list [file join $folder part.err]]" r]
    fconfigure $channel -blocking 0
    set output($index) ""
    dict set running $channel $index
    fileevent $channel readable [list read_part $channel]
}

proc read_part {channel} {
    global running output done parts errors
    set index [dict get $running $channel]
    append output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend errors "[lindex [lindex $parts $index] 0]: $message"
    }
    dict unset running $channel
    incr done
}

set running {}
set errors {}
set done 0
set next 0
while {$done < [llength $parts]} {
    while {[dict size $running] < $workers && $next < [llength $parts]} {
        start_part $next
        incr next
    }
    vwait done
}

# each part's notes in the order of the parts, then the figures
set failures 0
set reset_x ""
for {set index 0} {$index < [llength $parts]} {incr index} {
    set part [lindex $parts $index]
    set err [file join [lindex $part end] part.err]
    if {[file readable $err]} {
        set fd [open $err]
        set text [string trimright [read $fd]]
        close $fd
        if {$text ne ""} {
            puts stderr $text
        }
    }
    set label [lindex $part 0]
    if {$label eq "reset"} {
        if {![regexp -line {^reset_x = (\d+)$} $output($index) -> reset_x]} {
            lappend errors "reset: no 'reset_x = N' line"
        }
    } elseif {[regexp -line {^failures = (\d+)$} $output($index) -> count]} {
        incr failures $count
    } else {
        lappend errors "$label: no 'failures = N' line"
    }
}
if {[llength $errors] > 0} {
    fail [join $errors "; "]
}

puts "failures = $failures"
puts "reset_x = $reset_x"
