namespace eval injection {
    variable shapes {
        laser {rise 20e-12 fall 400e-12}
        ion   {rise 5e-12 fall 50e-12}
    }

    # the decade below twice the reference, bisected on a log scale
    variable decade 10.0
    variable resolution 1.02

    # a transient that needs more accepted points than this has crawled
    variable point_limit 20000

    variable bias_share 0.1
    variable transients 0
}

proc injection::fail {message} {
    return -code error -errorcode {FLARE INJECTION} $message
}

# plain decimal numbers only, because Tcl also reads nan, inf and hex
proc injection::positive {text} {
    if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$|^\.[0-9]+([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {$text > 0}]
}

proc injection::environment {} {
    set result {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
        dict set result $name $::env($name)
    }
    if {![positive [dict get $result SIGNOFF_VDD]]} {
        fail "SIGNOFF_VDD is no supply in volts"
    }
    foreach name {SIGNOFF_SEED SIGNOFF_PROCESS} {
        dict set result $name [expr {[info exists ::env($name)] ? $::env($name) : ""}]
    }
    return $result
}

# netlist

proc injection::read_subckt {file cell} {
    if {![file readable $file]} {
        fail "$file: cannot read the netlist"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set ports {}
    set devices {}
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        switch -glob -- $first {
            x* - m* {
                lappend devices [device $file $words]
            }
            c* - r* {
                if {[llength $words] < 4} {
                    fail "$file: garbled line in $cell: $line"
                }
            }
            default {
                fail "$file: unexpected line in $cell: $line"
            }
        }
    }
    if {!$found} {
        fail "$file: no subcircuit $cell"
    }
    if {$inside} {
        fail "$file: subcircuit $cell has no .ends"
    }
    if {[llength $devices] == 0} {
        fail "$file: subcircuit $cell has no transistors"
    }
    if {[llength $ports] == 0} {
        fail "$file: subcircuit $cell has no ports"
    }
    return [dict create ports $ports devices $devices]
}

proc injection::device {file words} {
    set name [lindex $words 0]
    if {[llength $words] < 6} {
        fail "$file: garbled device line: [join $words]"
    }
    set model [lindex $words 5]
    if {[string first = $model] >= 0} {
        fail "$file: garbled device line: [join $words]"
    }
    switch -glob -- [string tolower $model] {
        *nmos* {set type n}
        *pmos* {set type p}
        default {
            fail "$file: device $name has model $model, which is no transistor the bench knows"
        }
    }
    lassign [lrange $words 1 4] drain gate source body
    return [dict create name $name type $type drain $drain gate $gate source $source body $body]
}

# junctions: every drain and source not tied to its own body
proc injection::junctions {devices} {
    set seen {}
    foreach device $devices {
        set body [dict get $device body]
        foreach terminal {drain source} {
            set net [dict get $device $terminal]
            if {$net eq $body} {
                continue
            }
            set key "$net/[dict get $device type]"
            if {![dict exists $seen $key]} {
                dict set seen $key [dict create name $key net $net \
                    type [dict get $device type] body $body]
            }
        }
    }
    set result {}
    foreach key [lsort [dict keys $seen]] {
        lappend result [dict get $seen $key]
    }
    return $result
}

# n diffusion is reverse-biased above its body, p diffusion below it
proc injection::reverse_bias {junction voltages} {
    foreach net [list [dict get $junction net] [dict get $junction body]] {
        if {![dict exists $voltages $net]} {
            fail "no voltage for net $net of junction [dict get $junction name]"
        }
    }
    set node [dict get $voltages [dict get $junction net]]
    set body [dict get $voltages [dict get $junction body]]
    if {[dict get $junction type] eq "n"} {
        return [expr {$node - $body}]
    }
    return [expr {$body - $node}]
}

proc injection::split_by_bias {junctions voltages vdd} {
    variable bias_share
    set hit {}
    set low {}
    foreach junction $junctions {
        set bias [reverse_bias $junction $voltages]
        dict set junction bias $bias
        if {$bias > $bias_share * $vdd} {
            lappend hit $junction
        } else {
            lappend low $junction
        }
    }
    return [list $hit $low]
}

# hit source

proc injection::current {charge shape} {
    variable shapes
    if {![dict exists $shapes $shape]} {
        fail "unknown pulse shape $shape"
    }
    set rise [dict get $shapes $shape rise]
    set fall [dict get $shapes $shape fall]
    return [expr {$charge / ($fall - $rise)}]
}

# the source pulls an n node towards its body and pushes a p node away from it
proc injection::hit_line {junction node body charge shape start} {
    variable shapes
    set peak [current $charge $shape]
    set rise [dict get $shapes $shape rise]
    set fall [dict get $shapes $shape fall]
    set wave [format "exp(0 %.6g %.6g %.6g %.6g %.6g)" $peak $start $rise $start $fall]
    if {[dict get $junction type] eq "n"} {
        return "ihit $node $body $wave"
    }
    return "ihit $body $node $wave"
}

# ngspice

proc injection::spiceinit {folder} {
    set lines {"set num_threads=1" "set ng_nomodcheck" "set numdgt=10"}
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# Runs one transient deck and returns its measures. The deck body holds
# the circuit; the control block adds the point limit and the measures,
# each given as {name expression}. The step is also the largest step.
proc injection::simulate {folder name body stop measures {step {}}} {
    variable point_limit
    variable transients

    if {$step eq ""} {
        set step [expr {$stop / 500.0}]
    }
    set control [list ".control" "stop after $point_limit" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $step] \
        "let points = length(time)" "let finish = time\[length(time) - 1\]" \
        "print points" "print finish"]
    foreach measure $measures {
        lassign $measure label expression
        lappend control "meas tran $label $expression"
    }
    lappend control ".endc" ".end"

    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* flare charge injection $name"
    puts $channel [join $body \n]
    puts $channel [join $control \n]
    close $channel

    incr transients
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b $name.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    return [read_measures $deck $output $stop $measures $status]
}

proc injection::read_measures {deck output stop measures status} {
    variable point_limit
    if {$status} {
        set problem [lindex [split [string trim $output] \n] end]
        regexp -nocase -line {^.*error.*$} $output problem
        fail "deck $deck: ngspice failed: $problem"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> label value]} {
            if {[string is double -strict $value]} {
                dict set values [string tolower $label] $value
            }
        }
    }
    if {[regexp -line {condition met: stop\s+after} $output]} {
        fail "deck $deck: crawled: the transient needed more than $point_limit points"
    }
    foreach label {points finish} {
        if {![dict exists $values $label]} {
            fail "deck $deck: no transient ([lindex [split [string trim $output] \n] end])"
        }
    }
    if {[dict get $values finish] < $stop * (1.0 - 1e-6)} {
        fail "deck $deck: the transient stopped at [dict get $values finish] s of $stop s"
    }
    set result {}
    foreach measure $measures {
        set label [string tolower [lindex $measure 0]]
        if {![dict exists $values $label]} {
            fail "deck $deck: measure $label failed"
        }
        dict set result $label [dict get $values $label]
    }
    return $result
}

# search

# Bisects on a log scale between low and high for the least charge that
# upsets. The command gets a charge and answers 1 for an upset. A charge
# at an end that was never tried is tried once, so a result outside the
# range is reported as such, never as a charge inside it.
proc injection::bisect {upset low high {high_known 0}} {
    variable resolution
    if {!($low > 0 && $high > $low)} {
        fail "bisection needs 0 < low < high, got $low and $high"
    }
    set bottom $low
    set seen_pass 0
    set seen_upset $high_known
    set runs 0
    while {$high / $low > $resolution} {
        set middle [expr {sqrt($low * $high)}]
        incr runs
        if {[{*}$upset $middle]} {
            set high $middle
            set seen_upset 1
        } else {
            set low $middle
            set seen_pass 1
        }
    }
    set bound inside
    if {!$seen_upset} {
        incr runs
        if {![{*}$upset $high]} {
            set bound above
        }
    } elseif {!$seen_pass} {
        incr runs
        if {[{*}$upset $bottom]} {
            set bound below
            set high $bottom
        }
    }
    return [dict create charge $high bound $bound runs $runs]
}

# Finds the count weakest of the candidates, which all upset at high.
# After count of them are bisected, each further one is first tried at the
# greatest charge kept so far, and bisected below it only if it upsets.
proc injection::weakest {candidates upset low high count} {
    set kept {}
    set runs 0
    foreach candidate $candidates {
        if {[llength $kept] < $count} {
            set result [bisect [list {*}$upset $candidate] $low $high 1]
        } else {
            set limit [dict get [lindex $kept end] charge]
            incr runs
            if {![{*}$upset $candidate $limit]} {
                continue
            }
            set result [bisect [list {*}$upset $candidate] $low $limit 1]
        }
        incr runs [dict get $result runs]
        lappend kept [dict merge $result [dict create target $candidate]]
        set kept [lrange [lsort -command injection::by_charge $kept] 0 [expr {$count - 1}]]
    }
    return [dict create kept $kept runs $runs]
}

proc injection::by_charge {first second} {
    set a [dict get $first charge]
    set b [dict get $second charge]
    expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}
}
