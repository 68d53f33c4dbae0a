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
proc run_bench {cell samples {netlist flag_divider.spice}} {
    set folder [file join $::scratch $cell$samples]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel [typical]
    close $channel
    set status [catch {
        exec env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[file join $::cases $netlist] \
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

# cells by their ports
test tail-4.1 "a latch's ports in any order hold SET low and measure Q" -body {
    list [tail::kind flare_alarm_1 {SET CLR_N Q VDD VSS}] [tail::kind flare_alarm_1 {VSS VDD Q CLR_N SET}]
} -result [lrepeat 2 {ports {SET CLR_N Q VDD VSS} input SET output Q}]

test tail-4.2 "a sensor's ports hold TEST low and measure FLAG" -body {
    tail::kind flare_sensor_s1 {TEST CLR_N FLAG VDD VSS}
} -result {ports {TEST CLR_N FLAG VDD VSS} input TEST output FLAG}

test tail-4.3 "a cell with an inverted output in place of Q is refused" -body {
    failure {tail::kind flare_latch_inverted {SET CLR_N QB VDD VSS}}
} -result {1 {FLARE TAIL} {flare_latch_inverted has ports SET CLR_N QB VDD VSS, not those of a sensor or a latch}}

test tail-4.4 "a latch with a port more is refused" -body {
    failure {tail::kind flare_latch_wide {SET CLR_N Q QB VDD VSS}}
} -result {1 {FLARE TAIL} {flare_latch_wide has ports SET CLR_N Q QB VDD VSS, not those of a sensor or a latch}}

test tail-4.5 "a cell with the ports of both a sensor and a latch is refused" -body {
    failure {tail::kind flare_mixed {TEST SET CLR_N Q VDD VSS}}
} -result {1 {FLARE TAIL} {flare_mixed has ports TEST SET CLR_N Q VDD VSS, not those of a sensor or a latch}}

# decision on one sample
test tail-5.1 "an output just below half the supply is low, and one at or just above it is not" -body {
    list [tail::powered_low {output 0.5999} 1.2] [tail::powered_low {output 0.6} 1.2] \
        [tail::powered_low {output 0.6001} 1.2] [tail::powered_low {output -1e-07} 1.08]
} -result {1 0 0 1}

test tail-5.2 "a sample without its output measure fails" -body {
    failure {tail::powered_low {flag 1.2} 1.2}
} -result {1 {FLARE TAIL} {no output measure}}

foreach {index value} {3 nan 4 -inf 5 0x1 6 1.2.3 7 {} 8 failed} {
    test tail-5.$index "the output measure '$value' fails" -body {
        failure {tail::powered_low [list output $value] 1.2}
    } -result [list 1 {FLARE TAIL} "output measure '$value' is no number"]
}

# counts on stand-in latches
test tail-6.1 "a Q just above half the supply is set in every sample" -body {
    lassign [run_bench flare_latch_above 2 latch_divider.spice] status output
    list $status [regexp -line {^unset = 0$} $output] [regexp -line {^transients = 2$} $output]
} -result {0 1 1}

test tail-6.2 "a Q just below half the supply counts in every sample" -body {
    lassign [run_bench flare_latch_below 2 latch_divider.spice] status output
    list $status [regexp -line {^unset = 2$} $output] \
        [regexp -line {^note: samples whose Q powered up low: 1, 2$} $output]
} -result {0 1 1}

test tail-6.3 "a cell with other ports fails before any run" -body {
    lassign [run_bench flare_latch_inverted 1 latch_divider.spice] status output
    list $status [string match "*flare_latch_inverted has ports SET CLR_N QB VDD VSS, not those of a sensor or a latch*" $output] \
        [file exists [file join $scratch flare_latch_inverted1 tail]]
} -result {1 1 0}

foreach folder [glob -nocomplain -directory $scratch *] {
    file delete -force $folder
}
cleanupTests
file delete -force $scratch
