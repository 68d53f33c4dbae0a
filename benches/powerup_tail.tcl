set here [file dirname [file normalize [info script]]]
source [file join $here injection.tcl]

namespace eval tail {
    variable ramp 10e-6
    variable settle 20e-9

    # A coarse step can land the slowly deciding latch in the wrong state at
    # the cold corner, so the step stays well under the ramp.
    variable step 2e-9

    # the input held low and the output measured, by the cell's ports
    variable kinds {
        sensor {ports {TEST CLR_N FLAG VDD VSS} input TEST output FLAG}
        latch {ports {SET CLR_N Q VDD VSS} input SET output Q}
    }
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

proc tail::kind {cell ports} {
    variable kinds
    foreach name [dict keys $kinds] {
        if {[lsort $ports] eq [lsort [dict get $kinds $name ports]]} {
            return [dict get $kinds $name]
        }
    }
    fail "$cell has ports $ports, not those of a sensor or a latch"
}

# plain decimal numbers only, because Tcl also reads nan, inf and hex,
# and nan compares as no less than half the supply
proc tail::powered_low {values vdd} {
    if {![dict exists $values output]} {
        fail "no output measure"
    }
    set value [dict get $values output]
    if {![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "output measure '$value' is no number"
    }
    return [expr {$value < $vdd / 2.0}]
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
    set ports [dict get $circuit ports]
    set kind [kind $cell $ports]
    set input [dict get $kind input]
    set output [dict get $kind output]

    set folder [file join [dict get $environment SIGNOFF_DIR] tail]
    file delete -force $folder
    file mkdir $folder
    injection::spiceinit $folder
    set channel [open [dict get $environment SIGNOFF_HEADER] r]
    set text [read $channel]
    close $channel

    # TEST or SET held low and CLR_N on the supply, as in the block
    set vdd [dict get $environment SIGNOFF_VDD]
    set stop [expr {$ramp + $settle}]
    set unset {}
    for {set seed 1} {$seed <= [dict get $options samples]} {incr seed} {
        set header [file join $folder header$seed.spice]
        set channel [open $header w]
        puts $channel [header $text $seed]
        close $channel
        set body [list ".include $header" ".include [dict get $environment SIGNOFF_NETLIST]" \
            "vsupply VDD 0 pwl(0 0 $ramp $vdd)" "vground VSS 0 0" "vinput $input 0 0" \
            "xdut [join [lmap port $ports {expr {$port eq "CLR_N" ? "VDD" : $port}}]] $cell" \
            "cload $output 0 5e-15"]
        set values [injection::simulate $folder [format sample%03d $seed] $body $stop \
            [list [list output "find v($output) at=[expr {$stop - 1e-9}]"]] $step]
        if {[powered_low $values $vdd]} {
            lappend unset $seed
        }
    }

    if {[llength $unset]} {
        puts "note: samples whose $output powered up low: [join $unset {, }]"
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
