# model_records: the model's records too long for CI, from the parameter files of the trim bench
#   tclsh scripts/model_records.tcl OUTFOLDER PARAMS...
# For each parameter file (one corner): f at the 32 codes, trim off, counted on PH0 over 4 us
# after a 1 us wait; then the tester's trim with REFCLK at 50.000 MHz, at both ends of +-100 ppm
# and at 25 MHz. Prints a table a corner, and writes OUTFOLDER/CORNER.freq (code, GHz).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tester shard_trim.tcl]
source [file join $root tester shard_device.tcl]

lassign $argv out
set files [lrange $argv 1 end]
if {$out eq "" || [llength $files] == 0} {
    puts stderr "usage: tclsh scripts/model_records.tcl OUTFOLDER PARAMS..."
    exit 2
}
file mkdir $out
set failures 0

foreach params $files {
    set corner [regsub {^model_} [file rootname [file tail $params]] ""]
    set vvp [shard_device::build $params [file join $out $corner]]
    set log [file join $out $corner device.log]

    # f against code
    set tester [shard_device::start $vvp $log]
    {*}$tester refclk 50e6
    {*}$tester drive rst 1
    {*}$tester wait 2
    {*}$tester drive rst 0
    set handle [open [file join $out $corner.freq] w]
    puts $handle "# code f_ghz (model, $corner, trim off)"
    puts "\n$corner: f against code (model, GHz)"
    set row {}
    for {set code 0} {$code < 32} {incr code} {
        {*}$tester drive code $code
        {*}$tester wait 50
        set ghz [expr {[shard_trim::ph0_frequency $tester 4000] * 1e-9}]
        puts $handle [format "%d %.5f" $code $ghz]
        lappend row [format "%2d %.4f" $code $ghz]
        if {[llength $row] == 8} {
            puts "  [join $row "   "]"
            set row {}
        }
    }
    close $handle
    shard_device::stop $tester

    # the trim at each REFCLK
    puts "$corner: trim (model and logic)"
    foreach refclk {50.000e6 50.005e6 49.995e6 25.000e6} {
        set tester [shard_device::start $vvp $log]
        set result [shard_trim::run $tester $refclk]
        shard_device::stop $tester
        puts [format "  REFCLK %.6f MHz: %s, code %s, count %s, %.4f GHz %s" \
                  [expr {$refclk * 1e-6}] [dict get $result status] [dict get $result code] \
                  [dict get $result count] [expr {[dict get $result freq_hz] * 1e-9}] \
                  [dict get $result reason]]
        if {$refclk == 25.0e6 && [dict get $result status] ne "refused"} {
            puts "  FAIL: a 25 MHz REFCLK was accepted"
            incr failures
        }
    }
}
exit [expr {$failures > 0}]
