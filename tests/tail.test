package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches powerup_tail.tcl]
source $bench
set cases [file join $root tests cases tail]

set scratch_handle [file tempfile scratch flare_tail]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    set errorcode {}
    if {[dict exists $options -errorcode]} {
        set errorcode [dict get $options -errorcode]
    }
    return [list $code $errorcode $message]
}

proc typical {} {
    return [join [list "* typ" \
        ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".option seed=1" ".temp 25" ".param vdd=1.2"] \n]
}

# run the bench on a stand-in cell and return its exit and printout
proc run_bench {cell samples} {
    set folder [file join $::scratch $cell$samples]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel [typical]
    close $channel
    set status [catch {
        exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[file join $::cases flag_divider.spice] \
            SIGNOFF_DIR=$folder SIGNOFF_VDD=1.2 tclsh $::bench --cell $cell --samples $samples 2>@1
    } output]
    list $status $output
}

# header
test tail-1.1 "the corner section becomes its mismatch section with the sample's seed" -body {
    set text [tail::header [typical] 7]
    list [regexp -line {cornerMOSlv.lib mos_tt_mismatch$} $text] \
        [regexp -all -line {^\.option seed=} $text] [regexp -line {^\.option seed=7$} $text]
} -result {1 1 1}

test tail-1.2 "a header without a MOS corner section fails" -body {
    failure {tail::header "* typ\n.temp 25" 1}
} -result {1 {FLARE TAIL} {the header names no MOS corner section to sample}}

test tail-1.3 "a section already sampled is not sampled twice" -body {
    failure {tail::header [string map {mos_tt mos_tt_mismatch} [typical]] 1}
} -result {1 {FLARE TAIL} {the header names no MOS corner section to sample}}

# options
test tail-2.1 "no sample count fails" -body {
    failure {tail::options {--cell flare_sensor_s1}}
} -result {1 {FLARE INJECTION} {--samples needs a count above 0}}

test tail-2.2 "a count of 0 fails" -body {
    failure {tail::options {--cell flare_sensor_s1 --samples 0}}
} -result {1 {FLARE INJECTION} {--samples needs a count above 0}}

test tail-2.3 "a count that is no whole number fails" -body {
    failure {tail::options {--cell flare_sensor_s1 --samples 2.5}}
} -result {1 {FLARE INJECTION} {--samples needs a count above 0}}

# counts on stand-in cells
test tail-3.1 "a flag just above half the supply is set in every sample" -body {
    lassign [run_bench flare_sensor_above 2] status output
    list $status [regexp -line {^unset = 0$} $output] [regexp -line {^transients = 2$} $output]
} -result {0 1 1}

test tail-3.2 "a flag just below half the supply counts in every sample" -body {
    lassign [run_bench flare_sensor_below 2] status output
    list $status [regexp -line {^unset = 2$} $output]
} -result {0 1}

test tail-3.3 "a cell missing from the netlist fails" -body {
    lassign [run_bench flare_sensor_absent 1] status output
    list $status [string match "*no subcircuit flare_sensor_absent*" $output]
} -result {1 1}

foreach folder [glob -nocomplain -directory $scratch *] {
    file delete -force $folder
}
cleanupTests
file delete -force $scratch
