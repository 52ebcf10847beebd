# shard_trim from RTL to GDS on the stock ORFS flow, then its timing at each Liberty corner alone

set flow_dir [file dirname [file normalize [info script]]]
set work [file join [file dirname $flow_dir] build flow]
set results [file join $work results ihp-sg13g2 shard_trim base]
set kit_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set liberty [dict create \
  slow [file join $kit_lib sg13g2_stdcell_slow_1p08V_125C.lib] \
  fast [file join $kit_lib sg13g2_stdcell_fast_1p32V_m40C.lib]]
set drc_deck [file join $::env(FLOW_HOME) platforms ihp-sg13g2 drc sg13g2_minimal.lydrc]

# timing and routing checks, inside OpenROAD
proc applied_derate_pct {sdc_file} {
  set factor [dict create early,cell 1.0 early,net 1.0 late,cell 1.0 late,net 1.0]
  set channel [open $sdc_file]
  foreach line [split [read $channel] \n] {
    if {![regexp {^set_timing_derate\s+(.*)\s+([0-9.]+)\s*$} $line -> options value]} continue
    set side [expr {[string match *-early* $options] ? "early" : "late"}]
    set kinds {}
    if {[string match *-cell_delay* $options]} { lappend kinds cell }
    if {[string match *-net_delay* $options]} { lappend kinds net }
    if {![llength $kinds] && ![string match *-cell_check* $options]} { set kinds {cell net} }
    foreach kind $kinds { dict set factor $side,$kind $value }
  }
  close $channel
  set margins {}
  foreach kind {cell net} {
    lappend margins [expr {1.0 - [dict get $factor early,$kind]}] [expr {[dict get $factor late,$kind] - 1.0}]
  }
  return [format %.2f [expr {100.0 * [tcl::mathfunc::min {*}$margins]}]]
}

proc pulse_slack {report_file} {
  set slacks [dict create]
  set channel [open $report_file]
  foreach line [split [read $channel] \n] {
    if {[regexp {^(\S+) \((high|low)\)\s+\S+\s+\S+\s+(-?[0-9.]+) \((MET|VIOLATED)\)} $line -> pin edge slack]} {
      dict set slacks $pin,$edge $slack
    }
  }
  close $channel

  # OpenSTA leaves out the pulse-width checks of a clock that an exception starts from, so every
  # register's clock pin must show its high and its low check here.
  foreach pin [all_registers -clock_pins] {
    foreach edge {high low} {
      if {![dict exists $slacks [get_full_name $pin],$edge]} {
        error "no $edge pulse-width check on [get_full_name $pin]"
      }
    }
  }
  return [tcl::mathfunc::min {*}[dict values $slacks]]
}

proc time_corner {corner} {
  set out [file join $::work sta_$corner]
  read_liberty [dict get $::liberty $corner]
  read_db [file join $::results 6_final.odb]
  read_sdc [file join $::flow_dir constraint.sdc]
  read_spef [file join $::results 6_final.spef]
  set_propagated_clock [all_clocks]

  check_setup -verbose
  report_checks -path_delay min_max -fields {slew cap fanout} -digits 3
  report_check_types -min_pulse_width -max_count 100000 -digits 4 -no_line_splits > $out.pulse
  write_sdc -digits 4 $out.applied.sdc

  set setup [sta::worst_slack -max]
  set hold [sta::worst_slack -min]
  foreach slack [list $setup $hold] {
    if {abs($slack) > 1e6} { error "no constrained path at the $corner corner" }
  }
  set channel [open $out.figures w]
  puts $channel "setup_slack = [format %.4f $setup]"
  puts $channel "hold_slack = [format %.4f $hold]"
  puts $channel "pulse_slack = [format %.4f [pulse_slack $out.pulse]]"
  puts $channel "derate_pct = [applied_derate_pct $out.applied.sdc]"
  close $channel
}

# The router's own check on the final database, fill cells included
proc check_routing {} {
  read_db [file join $::results 6_final.odb]
  drt::check_drc -output_file [file join $::work route_check.rpt]
  set category [[ord::get_db_block] findMarkerCategory DRC]
  if {$category eq "NULL" || $category eq ""} { error "the router's check left no markers" }
  set channel [open [file join $::work route_check.figures] w]
  puts $channel "violations = [$category getMarkerCount]"
  close $channel
}

# OpenROAD runs this same file for each check, named in FLOW_STEP.
if {[info commands read_db] ne ""} {
  if {[catch {
    if {$::env(FLOW_STEP) eq "route_check"} { check_routing } else { time_corner $::env(FLOW_STEP) }
  } message]} {
    puts stderr "flow: $message"
    exit 1
  }
  exit 0
}

# the flow, in tclsh
proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc run {log args} {
  if {[catch {exec {*}$args >& $log} message]} {
    fail "[lindex $args 0] failed, see $log: [lindex [split $message \n] end]"
  }
}

proc figures {file_name} {
  if {![file exists $file_name]} { fail "no $file_name" }
  set channel [open $file_name]
  set found [dict create]
  foreach line [split [read $channel] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
      if {![string is double -strict $value]} { fail "$file_name: $name is not a number" }
      dict set found $name $value
    }
  }
  close $channel
  return $found
}

proc figure {found name file_name} {
  if {![dict exists $found $name]} { fail "$file_name has no $name" }
  return [dict get $found $name]
}

# The flow starts clean every time, so that no figure is read from an earlier run.
file delete -force $work
file mkdir $work

# scratch for yosys-abc
set ::env(TMPDIR) /tmp

# RTL to GDS
run [file join $work make.log] make -f [file join $::env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $flow_dir config.mk] finish
foreach name {6_final.odb 6_final.spef 6_final.gds} {
  if {![file exists [file join $results $name]]} { fail "the flow left no $name" }
}

# The deck's density rules are left out. They hold for a chip, and this block is filled with the
# macro around it.
set drc_report [file join $work klayout_drc.lyrdb]
set drc_log [file join $work klayout_drc.log]
run $drc_log klayout -b -r $drc_deck -rd in_gds=[file join $results 6_final.gds] \
  -rd report_file=$drc_report -rd densityRules=false -rd threads=1
set channel [open $drc_log]
set drc_text [read $channel]
close $channel
if {![regexp {Number of DRC errors: (\d+)} $drc_text -> klayout_errors]} { fail "$drc_log has no error count" }
if {![file exists $drc_report]} { fail "no $drc_report" }
set channel [open $drc_report]
set items [regexp -all {<item>} [read $channel]]
close $channel
if {$items != $klayout_errors} { fail "$drc_report holds $items items, the log counts $klayout_errors" }

# router check, then each corner alone
set openroad [list openroad -no_init -no_splash -threads 2 -exit [file normalize [info script]]]
set ::env(FLOW_STEP) route_check
run [file join $work route_check.log] {*}$openroad
set route_file [file join $work route_check.figures]
set route_errors [figure [figures $route_file] violations $route_file]

set lines {}
set derates {}
foreach corner {slow fast} {
  set ::env(FLOW_STEP) $corner
  set ::env(TRIM_LIBERTY_CORNER) $corner
  run [file join $work sta_$corner.log] {*}$openroad
  set file_name [file join $work sta_$corner.figures]
  set found [figures $file_name]
  foreach check {setup hold pulse} {
    lappend lines "${check}_slack_${corner}_ns = [figure $found ${check}_slack $file_name]"
  }
  lappend derates [figure $found derate_pct $file_name]
}
lappend lines "drc_errors = [expr {$route_errors + $klayout_errors}]"
lappend lines "derate_pct = [format %g [tcl::mathfunc::min {*}$derates]]"

puts [join $lines \n]
