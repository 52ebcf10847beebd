# Trim logic bench: shard_trim against the model at each parameter file, and its reset test

set root [file dirname [file dirname [file normalize [info script]]]]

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

# run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set tmp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set dir [file join $tmp logic.[pid]]
}
file mkdir $dir
cd $dir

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

# searches
set failures 0
foreach {name path} $cases {
    set params [file join $root $path]
    if {![file readable $params]} {
        fail "no parameter file $params"
    }
    set vvp [file join $dir tb_$name.vvp]
    run [file join $dir tb_$name.compile.log] iverilog -g2012 -o $vvp \
        "-DMODEL_PARAMS=\"$params\"" "-Pshard_trim_tb.CASE_NAME=\"$name\"" $bench $rtl $model
    set log [file join $dir tb_$name.log]
    run $log vvp -n $vvp
    incr failures [figure $log failures]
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

set tester_cases $cases
lappend tester_cases ss_cold_1g939 tests/cases/model_ss_cold_1g939.params
foreach {name path} $tester_cases {
    set params [file join $root $path]
    if {[catch {shard_device::build $params [file join $dir tester_$name]} vvp]} {
        fail "tester $name: $vvp"
    }
    set log [file join $dir tester_$name device.log]

    if {$name eq "ss_cold_1g939"} {
        foreach refclk {50.000e6 50.0025e6 50.005e6 49.9975e6 49.995e6} {
            set label [format "%s REFCLK %.4f MHz" $name [expr {$refclk * 1e-6}]]
            incr failures [expect_refused [tester_case $vvp $log $label $refclk] $label]
        }
        continue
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
}

# reset
set vvp [file join $dir reset.vvp]
run [file join $dir reset.compile.log] iverilog -g2012 -o $vvp $reset $rtl
set log [file join $dir reset.log]
run $log vvp -n $vvp
set reset_x [figure $log reset_x]

puts "failures = $failures"
puts "reset_x = $reset_x"
