package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set deck [file join $root tests cases hits_alarm confirm.sp]
set after_clear [file join $root tests cases hits_alarm after_clear.sp]
set cell [file join $root build extracted flare_alarm_1.spice]
set vdd 1.2

# least laser charge of the hits_alarm bench at typ on this layout, in fC, on
# junction stored_0:first_kn/n
set charge_fc 184.6

set scratch_handle [file tempfile scratch flare_hits_confirm]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Writes a run folder with the typical header, the cell and the kit's diodes,
# runs the deck there and returns ngspice's output.
proc confirm {name text cell} {
    if {![file exists $cell]} {
        error "$cell is missing; run make extract first"
    }
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

    # run folder
    set init [list "set num_threads=1"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend init "osdi $kit/osdi/$model.osdi"
    }
    write_file [file join $folder .spiceinit] [join $init \n]
    write_file [file join $folder header.spice] [join [list ".lib $kit/models/cornerMOSlv.lib mos_tt" \
        ".temp 25" ".param vdd=$::vdd" ".param charge=${::charge_fc}f"] \n]
    file copy $cell [file join $folder cell.spice]
    file copy $kit/models/diodes.lib [file join $folder diodes.lib]
    write_file [file join $folder confirm.sp] $text

    # ngspice
    set here [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b confirm.sp 2>@1} output]
    cd $here
    write_file [file join $folder confirm.log] $output
    if {$failed} {
        set problem [lindex [split [string trim $output] \n] end]
        regexp -nocase -line {^.*error.*$} $output problem
        error "ngspice failed in $folder: [string trim $problem]"
    }
    return $output
}

# Any error or failed measure voids the run.
proc figure {output name} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [string match -nocase *failed* $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

# Each deck runs once for the tests that read it, and a failed run fails each.
proc run {{deck {}}} {
    if {$deck eq ""} {
        set deck $::deck
    }
    set name [file rootname [file tail $deck]]
    if {![info exists ::runs($name)]} {
        set ::runs($name) [list [catch {confirm $name [read_file $deck] $::cell} output] $output]
    }
    lassign $::runs($name) failed output
    if {$failed} {
        error $output
    }
    return $output
}

# Q against half the supply; exactly half is neither level.
proc level {volts} {
    set half [expr {$::vdd / 2.0}]
    if {$volts < $half} {
        return low
    }
    if {$volts > $half} {
        return high
    }
    error "Q at $volts V is exactly half the supply"
}

proc q_level {output name} {
    set volts [figure $output $name]
    return "[level $volts] at [format %.4f $volts] V"
}

# The charge through vsense, into VSS, must be the scaled charge to 1 %.
proc carried {output side scale} {
    set charge [expr {[figure $output charge_$side] * 1e15}]
    set expected [expr {$scale * $::charge_fc}]
    if {abs($charge / $expected - 1.0) > 0.01} {
        error "the $side hit carried [format %.1f $charge] fC out of first_kn into VSS, not [format %.1f $expected] fC"
    }
    return "within 1 %"
}

# An n hit pulls first_kn towards VSS, so the node must fall by more than a
# tenth of the supply 0.2 ns into the hit.
proc lowered {output side} {
    set before [figure $output kn_before_$side]
    set hit [figure $output kn_hit_$side]
    if {$before - $hit <= $::vdd / 10.0} {
        error "the $side hit took first_kn from [format %.3f $before] V to [format %.3f $hit] V"
    }
    return lowered
}

# confirmation
test hits_confirm-1.1 "the latch holds Q low before both hits" -body {
    list [q_level [run] q_before_below] [q_level [run] q_before_above]
} -match glob -result {{low at *} {low at *}}

test hits_confirm-1.2 "each hit carries its share of the charge out of first_kn into VSS" -body {
    list [carried [run] below 0.97] [carried [run] above 1.03]
} -result {{within 1 %} {within 1 %}}

test hits_confirm-1.3 "each hit lowers first_kn" -body {
    list [lowered [run] below] [lowered [run] above]
} -result {lowered lowered}

test hits_confirm-1.4 "0.97 times the charge leaves Q low at 10 ns" -body {
    q_level [run] q_below
} -match glob -result {low at *}

test hits_confirm-1.5 "1.03 times the charge leaves Q high at 10 ns" -body {
    q_level [run] q_above
} -match glob -result {high at *}

# A hit soon after a clear finds first_kn still charging (0.82 V 3.75 ns
# after the clear, against 1.04 V held), so it needs less than the held
# latch's charge.
test hits_confirm-5.1 "3.75 ns after a clear, 0.97 times the held charge leaves Q low at 10 ns" -body {
    q_level [run $after_clear] q_below
} -match glob -result {low at *}

test hits_confirm-5.2 "3.75 ns after a clear, 1.03 times the held charge leaves Q high at 10 ns" -body {
    list [q_level [run $after_clear] q_before_above] [q_level [run $after_clear] q_above]
} -match glob -result {{low at *} {high at *}}

# a hit of the wrong sense
test hits_confirm-2.1 "a hit driven into first_kn is caught by its charge and by the node" -body {
    set text [read_file $deck]
    if {[regsub -line {^ihit (\S+) (\S+) } $text {ihit \2 \1 } text] != 1} {
        error "the deck has no ihit line"
    }
    set output [confirm swapped $text $cell]
    list [catch {carried $output below 0.97} one] $one [catch {lowered $output below} two] $two
} -match glob -result {1 {the below hit carried -179.* fC out of first_kn into VSS, not 179.1 fC} 1 {the below hit took first_kn from * V to * V}}

# runs that must fail
test hits_confirm-3.1 "a missing extracted netlist is an error" -body {
    confirm missing [read_file $deck] [file join $scratch none.spice]
} -returnCodes error -result "[file join $scratch none.spice] is missing; run make extract first"

test hits_confirm-3.2 "a netlist without the latch is an error" -body {
    confirm empty [read_file $deck] [makeFile "* no cell" empty.spice]
} -returnCodes error -match glob -result {ngspice failed in *}

test hits_confirm-3.3 "a measure past the end of the transient is an error" -body {
    set text [string map {"tran 10p 10n 0 10p" "tran 10p 4n 0 10p"} [read_file $deck]]
    figure [confirm short $text $cell] q_below
} -returnCodes error -match glob -result {ngspice reported: Error: measure*out of interval*}

test hits_confirm-3.4 "a figure printed as failed, not printed or not a number is an error" -body {
    list [catch {figure "q_below             =   failed" q_below} one] $one \
        [catch {figure "q_above = 0.1" q_below} two] $two \
        [catch {figure "q_below = nan0" q_below} three] $three
} -result {1 {ngspice reported: q_below             =   failed} 1 {no figure q_below} 1 {no figure q_below}}

# limits of the checks
test hits_confirm-4.1 "Q just below half the supply is low, just above is high, and half is neither" -body {
    list [level 0.5999] [level 0.6001] [catch {level 0.6} problem] $problem
} -result {low high 1 {Q at 0.6 V is exactly half the supply}}

test hits_confirm-4.2 "a charge 1 % off passes and one just past it fails, on either side" -body {
    set inside [expr {0.97 * $charge_fc * 1.0099e-15}]
    set high [expr {0.97 * $charge_fc * 1.0101e-15}]
    set low [expr {0.97 * $charge_fc * 0.9899e-15}]
    list [carried "charge_below = $inside" below 0.97] \
        [catch {carried "charge_below = $high" below 0.97}] [catch {carried "charge_below = $low" below 0.97}]
} -result {{within 1 %} 1 1}

test hits_confirm-4.3 "first_kn falling by just over a tenth of the supply passes, and by just under fails" -body {
    list [lowered "kn_before_below = 1.0\nkn_hit_below = 0.879" below] \
        [catch {lowered "kn_before_below = 1.0\nkn_hit_below = 0.881" below} problem] $problem
} -result {lowered 1 {the below hit took first_kn from 1.000 V to 0.881 V}}

file delete -force $scratch
cleanupTests
