set here [file dirname [file normalize [info script]]]
source [file join $here injection.tcl]

namespace eval tail {
    variable ramp 10e-6
    variable settle 20e-9

    # A coarse step can land the slowly deciding latch in the wrong state at
    # the cold corner, so the step stays well under the ramp.
    variable step 2e-9
}

proc tail::fail {message} {
    return -code error -errorcode {FLARE TAIL} $message
}

# The corner's header with the kit's mismatch sections and one seed. Signoff
# samples mismatch only at the typical corner, and this bench needs the others.
proc tail::header {text seed} {
    set lines {}
    set models 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.option\s+seed\s*=} $line]} {
            continue
        }
        if {[regexp {^(\.lib\s+\S+cornerMOS(lv|hv)\.lib\s+mos_[a-z]+)\s*$} $line -> library]} {
            set line ${library}_mismatch
            incr models
        }
        lappend lines $line
    }
    if {$models == 0} {
        fail "the header names no MOS corner section to sample"
    }
    lappend lines ".option seed=$seed"
    return [join $lines \n]
}

proc tail::options {arguments} {
    set options [dict create samples {}]
    foreach {key value} $arguments {
        switch -- $key {
            --cell {dict set options cell $value}
            --samples {dict set options samples $value}
            default {injection::fail "unknown option $key"}
        }
    }
    if {[llength $arguments] % 2} {
        injection::fail "option [lindex $arguments end] has no value"
    }
    if {![dict exists $options cell]} {
        injection::fail "no --cell"
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $options samples]]} {
        injection::fail "--samples needs a count above 0"
    }
    return $options
}

proc tail::main {arguments} {
    variable ramp
    variable settle
    variable step
    set options [options $arguments]
    set environment [injection::environment]
    set cell [dict get $options cell]
    set circuit [injection::read_subckt [dict get $environment SIGNOFF_NETLIST] $cell]
    if {[lsort [dict get $circuit ports]] ne [lsort {TEST CLR_N FLAG VDD VSS}]} {
        injection::fail "$cell has ports [dict get $circuit ports], not those of a sensor"
    }

    set folder [file join [dict get $environment SIGNOFF_DIR] tail]
    file delete -force $folder
    file mkdir $folder
    injection::spiceinit $folder
    set channel [open [dict get $environment SIGNOFF_HEADER] r]
    set text [read $channel]
    close $channel

    # TEST held low and CLR_N on the supply, as in the block
    set vdd [dict get $environment SIGNOFF_VDD]
    set stop [expr {$ramp + $settle}]
    set unset {}
    for {set seed 1} {$seed <= [dict get $options samples]} {incr seed} {
        set header [file join $folder header$seed.spice]
        set channel [open $header w]
        puts $channel [header $text $seed]
        close $channel
        set body [list ".include $header" ".include [dict get $environment SIGNOFF_NETLIST]" \
            "vsupply VDD 0 pwl(0 0 $ramp $vdd)" "vground VSS 0 0" "vtest TEST 0 0" \
            "xdut [join [lmap port [dict get $circuit ports] {expr {$port eq "CLR_N" ? "VDD" : $port}}]] $cell" \
            "cload FLAG 0 5e-15"]
        set values [injection::simulate $folder [format sample%03d $seed] $body $stop \
            [list [list flag "find v(FLAG) at=[expr {$stop - 1e-9}]"]] $step]
        if {[dict get $values flag] < $vdd / 2.0} {
            lappend unset $seed
        }
    }

    if {[llength $unset]} {
        puts "note: samples whose flag powered up clear: [join $unset {, }]"
    }
    puts "unset = [llength $unset]"
    puts "transients = $injection::transients"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tail::main $argv} problem]} {
        puts stderr "powerup_tail: $problem"
        exit 1
    }
}
