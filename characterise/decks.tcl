namespace eval characterise {
    # the kit's first grid slew, used for edges that set a state
    variable sharp_slew 0.0186e-9

    # thresholds of the Liberty, as the kit's library states them
    variable delay_share 0.5
    variable slew_low 0.2
    variable slew_high 0.8

    # measures at the end of a transient stop this short of it
    variable tail 10e-12
}

proc characterise::header {corner} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    lappend lines ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"
    return $lines
}

# full ramp of a straight edge whose 20 to 80 % time is the slew
proc characterise::ramp {slew} {
    variable slew_low
    variable slew_high
    return [expr {$slew / ($slew_high - $slew_low)}]
}

proc characterise::pwl {name node points} {
    set words {}
    foreach {time level} $points {
        lappend words [format "%.6g %.6g" $time $level]
    }
    return "v$name $node 0 pwl([join $words { }])"
}

# A pulse whose width is taken between its half-swing crossings. One
# narrower than its edges becomes a triangle that peaks above half swing.
proc characterise::pulse {start ramp width base top} {
    if {$width >= $ramp} {
        return [list 0 $base $start $base [expr {$start + $ramp}] $top \
            [expr {$start + $width}] $top [expr {$start + $width + $ramp}] $base]
    }
    set peak [expr {$start + ($width + $ramp) / 2.0}]
    set level [expr {$base + ($top - $base) * ($width + $ramp) / (2.0 * $ramp)}]
    return [list 0 $base $start $base $peak $level [expr {2.0 * $peak - $start}] $base]
}

# Wraps the circuit lines in a deck: a bounded transient and the measures,
# each {label expression}. The step is also the largest step.
proc characterise::deck {title corner netlist circuit stop step measures} {
    set lines [list "* $title"]
    lappend lines {*}[header $corner]
    lappend lines ".include [file normalize $netlist]"
    lappend lines {*}$circuit
    lappend lines ".control" "stop after $injection::point_limit" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $step] \
        "let points = length(time)" "let finish = time\[length(time) - 1\]" \
        "print points" "print finish"
    foreach measure $measures {
        lappend lines "meas tran [lindex $measure 0] [lindex $measure 1]"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# the stop as the deck writes it, which is where ngspice ends
proc characterise::job {name text stop measures} {
    return [dict create name $name text $text stop [format %.6g $stop] measures $measures]
}
