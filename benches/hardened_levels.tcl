set here [file dirname [file normalize [info script]]]
source [file join $here injection.tcl]

namespace eval levels {
    # The majority drives its output low through the stack of A and B,
    # both rising together with C held low.
    variable families {
        inverter {ports {A Y VDD VSS} rise {A} low {} output Y}
        majority {ports {A B C Y VDD VSS} rise {A B} low {C} output Y}
        kit_inverter {ports {Y A VDD VSS} rise {A} low {} output Y}
    }

    variable edge 1e-9
    variable rise 50e-12
    variable delay 6e-9
    variable window 500e-9
    variable step 0.5e-9

    # the output must start above the upper level of the fall
    variable upper 0.7
    variable lower 0.3
}

proc levels::fail {message} {
    return -code error -errorcode {FLARE LEVELS} $message
}

proc levels::options {arguments} {
    variable families
    variable window
    if {[llength $arguments] % 2} {
        fail "option [lindex $arguments end] has no value"
    }
    set options [dict create window $window]
    foreach {key value} $arguments {
        switch -- $key {
            --header - --netlist - --cell - --family - --load - --dir - --vdd - --window {
                dict set options [string range $key 2 end] $value
            }
            default {fail "unknown option $key"}
        }
    }
    foreach name {header netlist cell family load dir vdd} {
        if {![dict exists $options $name] || [dict get $options $name] eq ""} {
            fail "no --$name"
        }
    }
    if {![dict exists $families [dict get $options family]]} {
        fail "unknown family [dict get $options family] (inverter, majority or kit_inverter)"
    }
    foreach {name unit} {load F vdd V window s} {
        if {![injection::positive [dict get $options $name]]} {
            fail "--$name needs a value in $unit above 0, got [dict get $options $name]"
        }
    }
    return $options
}

# corner header

# Every line must be one the bench knows, and the header's supply must be
# the one the sources drive, so a header written for another supply fails.
proc levels::read_header {file vdd} {
    if {![file readable $file]} {
        fail "$file: cannot read the header"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set section {}
    set temperature {}
    set supply {}
    set number 0
    set signed {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.lib\s+(\S+)\s+(\S+)$} $line -> library name]} {
            if {[regexp -nocase {^mos_} $name]} {
                set section $name
            }
        } elseif {[regexp -nocase {^\.temp\s+(\S+)$} $line -> value] && [regexp $signed $value]} {
            set temperature $value
        } elseif {[regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]} {
            if {[string tolower $name] eq "vdd"} {
                if {![injection::positive $value]} {
                    fail "$file:$number: garbled header line: $line"
                }
                set supply $value
            }
        } elseif {[regexp -nocase {^\.(option|options|include)\s+\S} $line]} {
            continue
        } else {
            fail "$file:$number: garbled header line: $line"
        }
    }
    if {$section eq ""} {
        fail "$file: the header names no MOS corner section"
    }
    if {$temperature eq ""} {
        fail "$file: the header sets no temperature"
    }
    if {$supply eq ""} {
        fail "$file: the header sets no vdd"
    }
    if {$supply != $vdd} {
        fail "$file: the header sets vdd=$supply, the bench drives $vdd V"
    }
    return [dict create section $section temperature $temperature vdd $supply]
}

# deck

proc levels::body {options family circuit} {
    variable edge
    variable rise
    set vdd [dict get $options vdd]
    set cell [dict get $options cell]
    set load [dict get $options load]
    set ramp [format "pwl(0 0 %.6g 0 %.6g %s)" $edge [expr {$edge + $rise}] $vdd]

    # The default tolerances let the step grow while a full-swing output
    # still settles by tens of microvolts, which moves the fall by a few
    # percent and the level 6 ns on by more.
    set lines [list "* written by benches/hardened_levels.tcl" \
        ".include [file normalize [dict get $options header]]" \
        ".include [file normalize [dict get $options netlist]]" \
        ".options reltol=1e-5 chgtol=1e-17" \
        "vsupply VDD 0 $vdd" "vground VSS 0 0"]
    foreach port [dict get $family rise] {
        lappend lines "v[string tolower $port] $port 0 $ramp"
    }
    foreach port [dict get $family low] {
        lappend lines "v[string tolower $port] $port 0 0"
    }
    lappend lines "xdut [join [dict get $circuit ports]] $cell" \
        "cload [dict get $family output] 0 $load"

    # A second instance holds its inputs high, so the operating point the
    # transient starts from is its DC level.
    set held {}
    foreach port [dict get $circuit ports] {
        if {$port in [dict get $family rise]} {
            lappend held VDD
        } elseif {$port in [dict get $family low]} {
            lappend held VSS
        } elseif {$port eq [dict get $family output]} {
            lappend held held
        } else {
            lappend held $port
        }
    }
    lappend lines "xheld [join $held] $cell"
    return $lines
}

proc levels::measures {options family} {
    variable edge
    variable rise
    variable delay
    variable upper
    variable lower
    set vdd [dict get $options vdd]
    set input [lindex [dict get $family rise] 0]
    set output v([dict get $family output])
    set half [expr {$edge + $rise / 2.0}]
    set high [format %.6g [expr {$upper * $vdd}]]
    set low [format %.6g [expr {$lower * $vdd}]]
    return [list \
        [list before "find $output at=[format %.6g $edge]"] \
        [list low_6ns "find $output at=[format %.6g [expr {$half + $delay}]]"] \
        [list low_dc "find v(held) at=0"] \
        [list fall_30 "trig v($input) val=[format %.6g [expr {$vdd / 2.0}]] rise=1 targ $output val=$low fall=1"] \
        [list fall_70_30 "trig $output val=$high fall=1 targ $output val=$low fall=1"]]
}

# Runs the deck and returns every measure, a failed one as failed. The
# runner stops at the first failed measure, so after one fails each is read
# again alone from the printout. By then the runner has accepted the
# transient itself.
proc levels::run {folder body stop measures} {
    variable step
    if {![catch {injection::simulate $folder levels $body $stop $measures $step} values options]} {
        return $values
    }
    if {![regexp {: measure \S+ failed$} $values]} {
        return -options $options $values
    }
    set channel [open [file join $folder levels.log] r]
    set output [read $channel]
    close $channel
    set result {}
    foreach measure $measures {
        set label [lindex $measure 0]
        if {[catch {injection::read_measures [file join $folder levels.sp] $output $stop [list $measure] 0} value]} {
            dict set result $label failed
        } else {
            dict set result $label [dict get $value $label]
        }
    }
    return $result
}

# figures

proc levels::figures {values vdd} {
    variable upper
    set before [dict get $values before]
    if {![injection::positive $before] || $before <= $upper * $vdd} {
        fail "the output starts at $before V, not above [expr {round($upper * 100)}] % of the supply"
    }
    set result {}
    foreach {figure label scale} {low_6ns_v low_6ns 1 low_dc_v low_dc 1 fall_30_ns fall_30 1e9 fall_70_30_ns fall_70_30 1e9} {
        set value [dict get $values $label]
        if {$value eq "failed"} {
            dict set result $figure failed
        } else {
            dict set result $figure [format %.4g [expr {$value * $scale}]]
        }
    }
    return $result
}

proc levels::main {arguments} {
    variable families
    variable edge
    variable rise
    set options [options $arguments]
    set cell [dict get $options cell]
    set family [dict get $families [dict get $options family]]

    # cell and corner
    set circuit [injection::read_subckt [dict get $options netlist] $cell]
    if {[lsort [dict get $circuit ports]] ne [lsort [dict get $family ports]]} {
        fail "$cell has ports [dict get $circuit ports], the family [dict get $options family] has [dict get $family ports]"
    }
    read_header [dict get $options header] [dict get $options vdd]

    # transient
    set folder [dict get $options dir]
    file mkdir $folder
    injection::spiceinit $folder
    set window [dict get $options window]
    set stop [expr {$edge + $rise / 2.0 + $window}]
    set values [run $folder [body $options $family $circuit] $stop [measures $options $family]]
    set figures [figures $values [dict get $options vdd]]

    # printout
    set failed {}
    dict for {figure value} $figures {
        puts "$figure = $value"
        if {$value eq "failed"} {
            lappend failed $figure
        }
    }
    puts "transients = $injection::transients"
    if {[llength $failed]} {
        fail "$cell: no [join $failed {, }] within [format %.4g [expr {$window * 1e9}]] ns of the input's half swing"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {levels::main $argv} problem]} {
        puts stderr "hardened_levels: $problem"
        exit 1
    }
}
