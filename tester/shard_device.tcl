# shard_device: the tester's connection to the simulated macro (shard_device.sv in Icarus)

namespace eval shard_device {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Compiles the device with the model's parameter file into folder; returns the compiled file.
proc shard_device::build {params folder} {
    variable root
    file mkdir $folder
    set vvp [file join $folder shard_device.vvp]
    exec iverilog -g2012 -o $vvp \
        "-DSHARD_MODEL_PARAMS=\"[file normalize $params]\"" \
        [file join $root tester shard_device.sv] \
        [file join $root rtl shard_trim.sv] \
        [file join $root model shard_model.sv] 2>@ stderr
    return $vvp
}

# Starts the device; the returned command prefix is the tester.
proc shard_device::start {vvp log} {
    set channel [open "|vvp -n [list $vvp] 2>> [list $log]" r+]
    fconfigure $channel -buffering line
    return [list shard_device::command $channel]
}

proc shard_device::command {channel args} {
    puts $channel [join $args " "]
    if {[gets $channel answer] < 0} {
        error "shard_device: the simulation ended at '[join $args " "]'"
    }
    if {[string match "error *" $answer]} {
        error "shard_device: $answer"
    }
    return $answer
}

proc shard_device::stop {tester} {
    set channel [lindex $tester 1]
    puts $channel quit
    gets $channel answer
    # vvp's own line about $finish follows
    read $channel
    close $channel
    if {$answer ne "ok"} {
        error "shard_device: quit answered '$answer'"
    }
}
