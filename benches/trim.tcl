# trim: the model's trim at one corner, then the macro on transistors at the code it found
#
# 1. The blocks at this corner: the extracted core on five bench rails (trim_ring.sp), the DAC and
#    regulator loaded by that ring (trim_reg.sp). Their figures become the model's parameter file.
# 2. The tester procedure trims the logic on the model in Icarus, with REFCLK at 50.000 MHz.
# 3. The macro on transistors at the code found, trim off (trim_run.sp), against the model there.
# Prints code, freq_ghz (only for a trim the tester accepted), model_freq_ghz, model_err_pct,
# power_mw and the model's figures. Exits non-zero, printing nothing, when a run fails or can't be
# read. Run by the sign-off (command bench) with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester shard_trim.tcl]
source [file join $root tester shard_device.tcl]

set osdi_files {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
set rails {0.70 0.75 0.80 0.85 0.90}
# the model at the code found: a 1 us wait (REFCLK cycles), then PH0 counted over 10 us
set model_wait 50
set model_gate_ns 10000

proc fail {message} {
    puts stderr "trim: FAIL: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

# A bench deck with the sign-off's header and cells, the bench's includes made absolute, and
# .param lines after the header.
proc write_deck {template folder params} {
    global root
    set handle [open [file join $root benches $template]]
    set text [read $handle]
    close $handle
    regsub -all -line {^\.include \.\./} $text ".include $root/" text
    regsub -all -line {^\.include (\w+\.sp)} $text ".include $root/benches/\\1" text
    set title [lindex [split $text \n] 0]
    set rest [join [lrange [split $text \n] 1 end] \n]
    set head ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    foreach {name value} $params {
        # The bench's own default goes, and the name must then stand nowhere else: ngspice takes
        # the last definition, which would be a default left on a shared line.
        regsub -all -line "^\\.param $name=\\S+\$" $rest "" rest
        if {[regexp -line -nocase "^\\.param\\M.*\\m$name\\s*=" $rest]} {
            fail "$template: .param $name is defined on a line with other names"
        }
        append head ".param $name=$value\n"
    }
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle "$title\n$head$rest"
    close $handle
}

# One ngspice run in its own folder; returns its output lines. Its messages go to run.err, apart
# from the echoes, and any error line in either fails the bench.
proc ngspice {folder} {
    global osdi_files
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach name $osdi_files {
        puts $handle "osdi [file join $osdi $name]"
    }
    close $handle
    set log [file join $folder run.log]
    if {[catch {exec sh -c "cd [list $folder] && ngspice -b run.sp > run.log 2> run.err"} message]} {
        fail "ngspice in $folder: $message (see $log)"
    }
    set lines {}
    foreach name {run.err run.log} {
        set handle [open [file join $folder $name]]
        set text [split [read $handle] \n]
        close $handle
        foreach line $text {
            if {[string match "ERROR*" $line] || [string match "*Error*" $line]} {
                fail "$folder/$name: $line"
            }
        }
        if {$name eq "run.log"} {
            set lines $text
        }
    }
    return $lines
}

proc number {text what} {
    if {![string is double -strict $text]} {
        fail "$what: '$text' is not a number"
    }
    return $text
}

set base [need_env SIGNOFF_DIR]
need_env SIGNOFF_HEADER
need_env SIGNOFF_NETLIST
need_env PDK_ROOT
set corner [need_env SIGNOFF_CORNER]
set vdd [number [need_env SIGNOFF_VDD] SIGNOFF_VDD]

# ---- 1. ring on five rails
set folder [file join $base ring]
write_deck trim_ring.sp $folder {}
set ring {}
foreach line [ngspice $folder] {
    if {[regexp {^ring (\S+) (\S+) (\S+) (\S+)$} $line -> rail f0 f1 current]} {
        foreach value [list $rail $f0 $f1 $current] {
            number $value "ring line '$line'"
        }
        if {abs($f1 - $f0) > 1e-3 * $f0} {
            fail "rail $rail: PH0 at $f0 Hz and PH1 at $f1 Hz: a stage is not running"
        }
        lappend ring [list $rail $f0 $current]
    }
}
set ring [lsort -real -index 0 $ring]
if {[llength $ring] != [llength $rails]} {
    fail "ring: [llength $ring] rails measured, not [llength $rails]"
}

# the ten offsets from the run at 0.80 V, which must have locked
if {[catch {exec python3 -m measure mc --raw [file join $folder trim_ring.raw] --tstop 145n \
                2>@ stderr} output]} {
    fail "ring phase offsets: $output"
}
if {![regexp -line {^locked = 1$} $output]} {
    fail "ring: the run at 0.80 V did not lock"
}
set offsets {}
for {set k 0} {$k < 10} {incr k} {
    if {![regexp -line "^phase_err_t${k}_deg = (\\S+)\$" $output -> value]} {
        fail "ring phase offsets: no phase_err_t${k}_deg"
    }
    lappend offsets [number $value phase_err_t${k}_deg]
}

# ---- 2. DAC and regulator with the ring as load
set params {}
set k 1
foreach point $ring {
    lassign $point rail f0 current
    lappend params rv$k $rail ri$k $current
    incr k
}
set folder [file join $base reg]
write_deck trim_reg.sp $folder $params
set vring {}
set line_sensitivity ""
set tau_ns ""
foreach line [ngspice $folder] {
    if {[regexp {^vring (\d+) (\S+)$} $line -> code value]} {
        dict set vring $code [number $value "vring $code"]
    } elseif {[regexp {^line (\S+)$} $line -> value]} {
        set line_sensitivity [number $value line]
    } elseif {[regexp {^tau_ns (\S+)$} $line -> value]} {
        set tau_ns [number $value tau_ns]
    }
}
if {[dict size $vring] != 32 || $line_sensitivity eq "" || $tau_ns eq ""} {
    fail "reg: missing figures ([dict size $vring] codes, line '$line_sensitivity', tau '$tau_ns')"
}

# ---- the model's parameter file
set params_file [file join $base shard_model.params]
set handle [open $params_file w]
puts $handle "# shard_model parameters at $corner, written by benches/trim.tcl from its block runs"
puts $handle "# (trim_ring: extracted core on bench rails; trim_reg: DAC and regulator, ring as load)"
puts $handle "vdd $vdd"
puts $handle "line $line_sensitivity"
puts $handle "tau_ns $tau_ns"
for {set code 0} {$code < 32} {incr code} {
    puts $handle "vring $code [dict get $vring $code]"
}
foreach point $ring {
    lassign $point rail f0 current
    puts $handle "ring $rail $f0"
}
for {set k 0} {$k < 10} {incr k} {
    puts $handle "offset $k [lindex $offsets $k]"
}
close $handle

# ---- 3. the tester's trim on the logic and the model
set folder [file join $base search]
if {[catch {
    set vvp [shard_device::build $params_file $folder]
    set tester [shard_device::start $vvp [file join $folder device.log]]
    set result [shard_trim::run $tester]

    # the model's frequency at that code, trim off, counted on PH0 as the tester would
    set code [dict get $result code]
    if {$code eq ""} {
        error "the tester has no code: [dict get $result reason]"
    }
    shard_trim::expect_ok [{*}$tester drive code $code]
    shard_trim::expect_ok [{*}$tester wait $model_wait]
    set model_hz [shard_trim::ph0_frequency $tester $model_gate_ns]
    shard_device::stop $tester
} message]} {
    fail "search: $message"
}
puts stderr "trim: tester: [dict get $result status] code $code count [dict get $result count]\
    [dict get $result reason]"

# ---- 4. the macro on transistors at that code
set folder [file join $base macro]
write_deck trim_run.sp $folder [list code $code]
set figures {}
foreach line [ngspice $folder] {
    if {[regexp {^(freq_hz|freq1_hz|vring_v|drift_mv|power_w|ph_\w+) (\S+)$} $line -> name value]} {
        dict set figures $name [number $value $name]
    }
}
foreach name {freq_hz freq1_hz vring_v drift_mv power_w ph_low_v ph_high_v ph_rise_s ph_fall_s} {
    if {![dict exists $figures $name]} {
        fail "macro: no $name"
    }
}
set freq [dict get $figures freq_hz]
if {abs([dict get $figures freq1_hz] - $freq) > 1e-3 * $freq} {
    fail "macro: PH0 and PH1 disagree ($freq, [dict get $figures freq1_hz] Hz)"
}
foreach name {ph_rise_s ph_fall_s} {
    if {[dict get $figures $name] <= 0 || [dict get $figures $name] > 0.25 / $freq} {
        fail "macro: PH0's $name is [dict get $figures $name] s"
    }
}
# the rail must have settled to a quarter LSB over the window
if {abs([dict get $figures drift_mv]) > 1.6} {
    fail "macro: the rail still moves [dict get $figures drift_mv] mV over the last 30 ns"
}

# ---- figures
set out {}
lappend out [list code $code %d]
if {[dict get $result status] eq "accepted"} {
    lappend out [list freq_ghz [expr {$freq * 1e-9}] %.6f]
} else {
    lappend out [list trim_refused 1 %d]
    lappend out [list refused_freq_ghz [expr {$freq * 1e-9}] %.6f]
}
lappend out [list trim_count [dict get $result count] %d]
lappend out [list tester_freq_ghz [expr {[dict get $result freq_hz] * 1e-9}] %.6f]
lappend out [list model_freq_ghz [expr {$model_hz * 1e-9}] %.6f]
lappend out [list model_err_pct [expr {100.0 * abs($model_hz - $freq) / $freq}] %.4f]
lappend out [list power_mw [expr {[dict get $figures power_w] * 1e3}] %.4f]
lappend out [list vring_v [dict get $figures vring_v] %.5f]
lappend out [list ph_low_mv [expr {1000 * [dict get $figures ph_low_v]}] %.2f]
lappend out [list ph_high_v [dict get $figures ph_high_v] %.5f]
lappend out [list ph_rise_ps [expr {1e12 * [dict get $figures ph_rise_s]}] %.2f]
lappend out [list ph_fall_ps [expr {1e12 * [dict get $figures ph_fall_s]}] %.2f]
lappend out [list model_tau_ns $tau_ns %.3f]
lappend out [list model_line_mv_per_v [expr {1000 * $line_sensitivity}] %.4f]
foreach figure $out {
    lassign $figure name value format
    puts "$name = [format $format $value]"
}
