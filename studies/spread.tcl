set spread_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $spread_root generator params.tcl]

namespace eval spread {
    # chi-square quantiles at 2.5 % and 97.5 %, by degrees of freedom
    variable quantiles {29 {16.047 45.722}}

    variable keys {params config bench samples target budget points}
    variable work build/spread
    variable report reports/threshold_spread.md
    variable limits signoff/flare.limits.toml
    variable corner typ
    variable cores 3
}

proc spread::fail {message} {
    return -code error -errorcode {FLARE SPREAD} $message
}

# Plain decimals only, because string is double also takes nan, inf and hex.
proc spread::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc spread::whole {text} {
    regexp {^[0-9]+$} $text
}

# statistics

# The values are summed in sorted order so that every order of the
# same samples gives a bit-equal result.
proc spread::statistics {values count} {
    variable quantiles
    if {[llength $values] != $count} {
        fail "[llength $values] samples, the study needs $count"
    }
    foreach value $values {
        if {![number $value]} {
            fail "sample value '$value' is not a number"
        }
    }
    set dof [expr {$count - 1}]
    if {![dict exists $quantiles $dof]} {
        fail "no chi-square quantiles for $dof degrees of freedom"
    }
    set sorted [lsort -real $values]
    if {[lindex $sorted 0] == [lindex $sorted end]} {
        fail "all $count samples gave [lindex $sorted 0] fC, so nothing shows that mismatch acts"
    }

    set sum 0.0
    foreach value $sorted {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    if {$mean <= 0} {
        fail "the mean critical charge is [format %.4g $mean] fC, so sigma over mean is undefined"
    }
    set squares 0.0
    foreach value $sorted {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / $dof)}]
    set ratio [expr {$sigma / $mean}]

    # chi-square interval of sigma, with the mean taken as known
    lassign [dict get $quantiles $dof] lower upper
    set low [expr {$ratio * sqrt($dof / $upper)}]
    set high [expr {$ratio * sqrt($dof / $lower)}]
    return [dict create samples $count mean $mean sigma $sigma ratio $ratio low $low high $high \
        least [lindex $sorted 0] greatest [lindex $sorted end]]
}

proc spread::misses {result target} {
    expr {[dict get $result ratio] > $target}
}

proc spread::ratio {value} {
    format %.4f $value
}

# one line for each point over the target, in point order
proc spread::miss_lines {points target} {
    set lines {}
    foreach point $points {
        if {![dict exists $point result]} {
            continue
        }
        set result [dict get $point result]
        if {[misses $result $target]} {
            lappend lines "miss: [dict get $point name] sigma/mean [ratio [dict get $result ratio]]\
                (95 % interval [ratio [dict get $result low]] to [ratio [dict get $result high]])\
                over the target $target"
        }
    }
    return $lines
}

# bench output

proc spread::read_text {file} {
    if {![file readable $file]} {
        fail "$file: no bench output"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# Every 'name = value' line must hold a number, and each name may appear once.
proc spread::figures {file text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} $line -> name value]} {
            continue
        }
        if {[dict exists $figures $name]} {
            fail "$file: $name printed twice"
        }
        if {![number $value]} {
            fail "$file: $name = '$value' is not a number"
        }
        dict set figures $name $value
    }
    foreach name {qcrit_fc transients} {
        if {![dict exists $figures $name]} {
            fail "$file: no $name line"
        }
    }
    if {![whole [dict get $figures transients]]} {
        fail "$file: transients = '[dict get $figures transients]' is not a whole number"
    }
    return $figures
}

# The junction that gives the charge must lie inside the searched decade,
# because a charge at an end of it is a bound, not a threshold.
proc spread::check_bound {file text charge} {
    foreach line [split $text \n] {
        if {[regexp {junction(?: [0-9]+)? \(laser[^)]*\): \S+ (\S+) fC \((above|below) the searched decade\)$} \
                $line -> value bound] && [number $value] && $value == $charge} {
            fail "$file: undecided, $line"
        }
    }
    if {[regexp -line {^note: no string junction upsets .*$} $text line]} {
        fail "$file: undecided, $line"
    }
}

proc spread::read_sample {file} {
    set text [read_text $file]
    set figures [figures $file $text]
    check_bound $file $text [dict get $figures qcrit_fc]
    return [dict create qcrit [dict get $figures qcrit_fc] transients [dict get $figures transients]]
}

proc spread::read_nominal {file} {
    set text [read_text $file]
    set figures [figures $file $text]
    check_bound $file $text [dict get $figures qcrit_fc]
    set found [regexp -all -line {^note: weakest junctions: (\S+)$} $text]
    if {$found == 0} {
        fail "$file: no weakest junctions at nominal, so the samples have none to bisect"
    }
    if {$found > 1} {
        fail "$file: weakest junctions printed twice"
    }
    regexp -line {^note: weakest junctions: (\S+)$} $text -> names
    return [dict create qcrit [dict get $figures qcrit_fc] transients [dict get $figures transients] \
        weakest [split $names ,]]
}

# Sample folders are numbered from 1, as signoff seeds them.
proc spread::read_samples {folder count} {
    variable corner
    set values {}
    set transients 0
    for {set seed 1} {$seed <= $count} {incr seed} {
        set sample [read_sample [file join $folder ${corner}_sample_$seed command.log]]
        lappend values [dict get $sample qcrit]
        incr transients [dict get $sample transients]
    }
    return [dict create values $values transients $transients]
}

# input

proc spread::read_input {file} {
    variable keys
    set text [read_text $file]
    if {[catch {llength $text} count] || $count % 2 || [dict size $text] * 2 != $count} {
        fail "$file: not a dict of keys and values, each key once"
    }
    foreach key [dict keys $text] {
        if {$key ni $keys} {
            fail "$file: unknown key $key"
        }
    }
    foreach key $keys {
        if {![dict exists $text $key]} {
            fail "$file: key $key missing"
        }
    }
    set target [dict get $text target]
    if {![number $target] || $target <= 0} {
        fail "$file: target '$target' is not a number above 0"
    }
    foreach key {samples budget} {
        if {![whole [dict get $text $key]]} {
            fail "$file: $key '[dict get $text $key]' is not a whole number"
        }
    }
    set points [dict get $text points]
    if {[catch {llength $points} count] || $count % 2 || $count == 0 || [dict size $points] * 2 != $count} {
        fail "$file: points is not a dict of names and changes, each name once"
    }
    dict for {name change} $points {
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || $name eq "committed"} {
            fail "$file: point name '$name' is not of the form \[a-z\]\[a-z0-9_\]* or is taken"
        }
        if {[llength $change] != 2} {
            fail "$file: point $name: '$change' is not a size and a factor"
        }
        lassign $change key factor
        if {![number $factor] || $factor <= 0} {
            fail "$file: point $name: factor '$factor' is not a number above 0"
        }
    }
    return $text
}

# points

# A scaled size is rounded to the generator's grid and then checked by
# the parameter reader like any committed set.
proc spread::scaled {nm factor} {
    set grid $flare::params::grid
    expr {entier(round($nm * $factor / $grid)) * $grid}
}

# the keys of a family that the reader takes as a width, a length or a bias length
proc spread::size_keys {family} {
    set keys {}
    dict for {key kind} [dict get $flare::params::families $family] {
        if {$kind in {width length bias}} {
            lappend keys $key
        }
    }
    return $keys
}

# The variant keeps the committed file's own entries, so keys that the
# study does not know pass through unchanged.
proc spread::variant_text {committed_file cell key nm} {
    set lines {}
    dict for {name value} [read_text $committed_file] {
        if {$name eq "cell"} {
            set value $cell
        } elseif {$name eq $key} {
            set value [flare::params::microns $nm]
        }
        lappend lines [format "%-9s %s" $name $value]
    }
    return "[join $lines \n]\n"
}

proc spread::points {input committed_file folder} {
    set committed [flare::params::read $committed_file]
    set cell [dict get $committed cell]
    set sizes [size_keys [dict get $committed family]]
    set points [list [dict create name committed cell $cell file $committed_file params $committed \
        change {}]]
    dict for {name change} [dict get $input points] {
        lassign $change key factor
        if {$key ni $sizes} {
            fail "point $name: $key is not a size of the family [dict get $committed family] ([join $sizes {, }])"
        }
        if {![string is digit -strict [dict get $committed $key]]} {
            fail "point $name: $key is [dict get $committed $key] in the committed set, which has no size to scale"
        }
        set variant $cell\_$name
        set file [file join $folder $variant.tcl]
        write $file [variant_text $committed_file $variant $key [scaled [dict get $committed $key] $factor]]
        if {[catch {flare::params::read $file} params]} {
            fail "point $name: $params"
        }
        lappend points [dict create name $name cell $variant file $file params $params change $change]
    }
    return $points
}

# the sizes the points change, in the order they first appear
proc spread::swept {points} {
    set keys {}
    foreach point $points {
        set key [lindex [dict get $point change] 0]
        if {$key ne "" && $key ni $keys} {
            lappend keys $key
        }
    }
    return $keys
}

proc spread::bench {point} {
    return spread_[dict get $point name]
}

# signoff

# The [[bench]] entries of a signoff configuration, each a dict of its
# quoted values. Only plain strings are read, which is all a bench uses.
proc spread::bench_entries {file} {
    set entries {}
    set entry {}
    set inside 0
    foreach line [split [read_text $file] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend entries $entry
            }
            set inside [expr {$line eq {[[bench]]}}]
            set entry {}
        } elseif {$inside && [regexp {^([a-z_]+)\s*=\s*"([^"\\]*)"$} $line -> key value]} {
            dict set entry $key $value
        }
    }
    if {$inside} {
        lappend entries $entry
    }
    return $entries
}

# The sign-off's own command for the class, checked to name the class's cell once.
proc spread::signoff_command {file bench cell} {
    foreach entry [bench_entries $file] {
        if {[dict exists $entry name] && [dict get $entry name] eq $bench} {
            foreach key {cell command} {
                if {![dict exists $entry $key]} {
                    fail "$file: bench $bench has no plain $key"
                }
            }
            if {[dict get $entry cell] ne $cell} {
                fail "$file: bench $bench is for [dict get $entry cell], not $cell"
            }
            set command [dict get $entry command]
            if {[regexp -all -- "--cell ${cell}(?=\\s|\$)" $command] != 1} {
                fail "$file: the command of bench $bench does not name --cell $cell once"
            }
            return $command
        }
    }
    fail "$file: no bench $bench"
}

# the sign-off's command with the point's cell and junctions
proc spread::command {template committed point} {
    regsub -all -- {\s--weakest\s+\S+} $template {} command
    regsub -- "--cell ${committed}(?=\\s|\$)" $command "--cell [dict get $point cell]" command
    if {[dict exists $point weakest]} {
        append command " --weakest [join [dict get $point weakest] ,]"
    }
    return $command
}

proc spread::config {template points} {
    variable work
    variable limits
    set committed [dict get [lindex $points 0] cell]
    set cells [lmap point $points {format {"%s"} [dict get $point cell]}]
    set lines [list "include = \"$limits\"" "" {[library]} "cells = \[[join $cells {, }]\]" \
        "layout = \"$work/views/gds/{cell}.gds\"" "schematic = \"$work/views/netlist/{cell}.spice\""]
    foreach point $points {
        lappend lines "" {[[bench]]} "name = \"[bench $point]\"" "cell = \"[dict get $point cell]\"" \
            "command = \"[command $template $committed $point]\""
    }
    return "[join $lines \n]\n"
}

proc spread::write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Runs signoff with its output in a log, and answers whether it exited 0.
proc spread::signoff {log arguments} {
    set status [catch {exec signoff {*}$arguments >& $log}]
    puts "signoff [join $arguments]: [expr {$status ? "failed, see $log" : "done"}]"
    return [expr {!$status}]
}

# report

proc spread::microns {nm} {
    format %.2f [expr {$nm / 1000.0}]
}

proc spread::cell_text {point key} {
    set text [microns [dict get $point params $key]]
    if {[lindex [dict get $point change] 0] eq $key} {
        return "**$text**"
    }
    return $text
}

proc spread::report_text {input input_file template points commands errors total target} {
    variable corner
    set class [dict get [lindex $points 0] cell]
    set samples [dict get $input samples]
    lappend lines "Generated by `make spread-study` (`tclsh studies/spread.tcl $input_file`). Do not edit."
    lappend lines "" "# Threshold spread of $class" ""
    lappend lines "The study varies the sizes of `$class` one at a time around the committed parameter set\
        `[dict get $input params]` and measures the spread of its laser critical charge over $samples mismatch samples\
        at the typical corner. The target is a sigma over mean of at most $target."

    lappend lines "" "## Method" ""
    lappend lines "Each point is generated into `build/spread/views` and extracted once its layout matches the\
        schematic. The bench is the sign-off's `[dict get $input bench]` from `[dict get $input config]`, whose\
        command is `$template`. Each point runs it with `--cell` naming the point's cell, first at nominal without\
        `--weakest`, which lists the junctions that were weakest there, three at most. Every mismatch sample then\
        bisects only those junctions, given with `--weakest`, with the kit's mismatch models and the seeds 1 to\
        $samples that `signoff sim` sets for its own rows. The same seeds serve every point."
    lappend lines ""
    lappend lines "Sigma is the sample standard deviation with n - 1 in the denominator, divided by the mean of the\
        same samples. The 95 % interval is the chi-square interval of sigma with [expr {$samples - 1}] degrees of\
        freedom divided by the mean. The mean is taken as known, because its relative error is the ratio divided by\
        the square root of $samples. The interval is printed because $samples samples give a loose estimate, and a\
        point whose true spread is 0.12 meets the target about one time in nine (Design review findings, finding 9).\
        The bench bisects each charge to within 2 %, so the charges fall on a few discrete steps and a spread close\
        to that step is resolved only roughly."
    lappend lines ""
    lappend lines "| Run | Command |" "|---|---|"
    foreach {label command} $commands {
        lappend lines "| $label | `$command` |"
    }

    lappend lines "" "## Results" ""
    lappend lines "Sizes are in um, and the size changed at a point is in bold. Nominal charges come from run N and\
        the sample figures from run S."
    lappend lines ""
    set swept [swept $points]
    set headings [concat Point $swept {{Nominal (fC)} {Weakest at nominal} {Mean (fC)} {Least (fC)} {Greatest (fC)}
        Sigma/mean {95 % interval} Result Transients}]
    lappend lines "| [join $headings { | }] |" "|[string repeat ---| [llength $headings]]"
    foreach point $points {
        set row [list [dict get $point name]]
        foreach key $swept {
            lappend row [cell_text $point $key]
        }
        if {[dict exists $point nominal]} {
            lappend row [format %.3f [dict get $point nominal]] [join [dict get $point weakest] {, }]
        } else {
            lappend row - -
        }
        if {[dict exists $point result]} {
            set result [dict get $point result]
            lappend row [format %.3f [dict get $result mean]] [format %.3f [dict get $result least]] \
                [format %.3f [dict get $result greatest]] [ratio [dict get $result ratio]] \
                "[ratio [dict get $result low]] to [ratio [dict get $result high]]" \
                [expr {[misses $result $target] ? "misses" : "meets"}]
        } else {
            lappend row - - - - - "failed: [dict get $point problem]"
        }
        lappend row [dict get $point transients]
        lappend lines "| [join $row { | }] |"
    }

    set missed [miss_lines $points $target]
    set failed [lmap point $points {expr {[dict exists $point problem] ? [dict get $point name] : [continue]}}]
    lappend lines ""
    if {[llength $missed] == 0 && [llength $failed] == 0} {
        lappend lines "Every point meets the target."
    } else {
        if {[llength $missed] > 0} {
            lappend lines "Points that miss the target: [join [lmap line $missed {lindex $line 1}] {, }]."
        }
        if {[llength $failed] > 0} {
            lappend lines "Points that gave no result: [join $failed {, }]."
        }
    }
    foreach error $errors {
        lappend lines "" $error
    }
    lappend lines "" "The study ran $total transients in runs N and S, against a budget of [dict get $input budget]."
    return "[join $lines \n]\n"
}

# study

proc spread::main {arguments} {
    global spread_root
    variable work
    variable report
    variable corner
    variable cores

    if {[llength $arguments] != 1} {
        fail "usage: spread.tcl INPUT"
    }
    set input_file [lindex $arguments 0]
    set input [read_input [file normalize $input_file]]
    cd $spread_root
    set target [dict get $input target]
    set count [dict get $input samples]

    # points and their views
    file delete -force $work
    file mkdir [file join $work params]
    set points [points $input [dict get $input params] [file join $work params]]
    set template [signoff_command [dict get $input config] [dict get $input bench] [dict get [lindex $points 0] cell]]
    set files [lmap point $points {dict get $point file}]
    if {[catch {exec tclsh generator/flare.tcl --out [file join $work views] {*}$files 2>@1} problem]} {
        fail "generator: $problem"
    }
    set config [file join $work study.toml]
    write $config [config $template $points]
    if {![signoff [file join $work validate.log] [list validate $config]]} {
        fail "the study configuration is not valid, see [file join $work validate.log]"
    }

    # layout against schematic
    set cells [lmap point $points {dict get $point cell}]
    if {![signoff [file join $work extract.log] [list extract $config {*}$cells -j $cores \
            --to [file join $work extracted] --out [file join $work signoff extract]]]} {
        fail "a layout does not match its schematic, see [file join $work extract.log]"
    }

    # nominal
    set benches [lmap point $points {bench $point}]
    set nominal_out [file join $work signoff nominal]
    set nominal_arguments [list sim $config {*}$benches --corner $corner -j $cores --out $nominal_out]
    set errors {}
    if {![signoff [file join $work nominal.log] $nominal_arguments]} {
        lappend errors "Run N exited with an error, see `[file join $work nominal.log]`."
    }
    set commands [list N "signoff [join $nominal_arguments]"]
    set updated {}
    foreach point $points {
        dict set point transients 0
        set log [file join $nominal_out spec [bench $point] $corner command.log]
        if {[catch {read_nominal $log} nominal]} {
            dict set point problem $nominal
        } else {
            dict set point nominal [dict get $nominal qcrit]
            dict set point weakest [dict get $nominal weakest]
            dict set point transients [dict get $nominal transients]
        }
        lappend updated $point
    }
    set points $updated

    # mismatch samples
    write $config [config $template $points]
    set ready [lmap point $points {expr {[dict exists $point problem] ? [continue] : [bench $point]}}]
    set samples_out [file join $work signoff samples]
    set samples_arguments [list sim $config {*}$ready --corner $corner --samples $count -j $cores --out $samples_out]
    if {[llength $ready] > 0 && ![signoff [file join $work samples.log] $samples_arguments]} {
        lappend errors "Run S exited with an error, see `[file join $work samples.log]`."
    }
    lappend commands S "signoff [join $samples_arguments]"
    set updated {}
    foreach point $points {
        if {![dict exists $point problem]} {
            set folder [file join $samples_out spec [bench $point]]
            if {[catch {read_samples $folder $count} samples]} {
                dict set point problem $samples
            } else {
                dict incr point transients [dict get $samples transients]
                if {[catch {statistics [dict get $samples values] $count} result]} {
                    dict set point problem $result
                } else {
                    dict set point result $result
                }
            }
        }
        lappend updated $point
    }
    set points $updated

    # report
    set total 0
    foreach point $points {
        incr total [dict get $point transients]
    }
    write $report [report_text $input $input_file $template $points $commands $errors $total $target]
    puts "wrote $report"

    foreach point $points {
        set line "[dict get $point name]: "
        if {[dict exists $point result]} {
            set result [dict get $point result]
            append line "sigma/mean [ratio [dict get $result ratio]]\
                ([ratio [dict get $result low]] to [ratio [dict get $result high]]),\
                [dict get $point transients] transients"
        } else {
            append line "failed: [dict get $point problem]"
        }
        puts $line
    }
    set missed [miss_lines $points $target]
    foreach line $missed {
        puts $line
    }
    puts "transients: $total of a budget of [dict get $input budget]"

    set failed [llength [lmap point $points {expr {[dict exists $point problem] ? 1 : [continue]}}]]
    if {$failed > 0} {
        fail "$failed points gave no result"
    }
    if {[llength $errors] > 0} {
        fail [join $errors " "]
    }
    if {$total > [dict get $input budget]} {
        fail "$total transients, over the budget of [dict get $input budget]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spread::main $argv} problem]} {
        puts stderr "spread: $problem"
        exit 1
    }
}
