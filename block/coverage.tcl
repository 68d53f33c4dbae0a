namespace eval coverage {
    variable sensor_pattern flare_sensor_*
    variable orientations {N S FN FS E W FE FW}
    variable turned {E W FE FW}
    variable placements {PLACED FIXED COVER}

    # component attributes that leave the box where it is
    variable other_attributes {EEQMASTER GENERATE SOURCE WEIGHT REGION HALO ROUTEHALO PROPERTY MASKSHIFT}

    # the word reader shared by the LEF and DEF parsers
    variable source ""
    variable lines {}
    variable next_row 0
    variable row 0
    variable queue {}
}

proc coverage::fail {message} {
    return -code error -errorcode {FLARE COVERAGE} $message
}

proc coverage::text {file} {
    if {![file exists $file]} {
        fail "$file: no such file"
    }
    if {![file isfile $file]} {
        fail "$file: not a regular file"
    }
    if {[catch {
        set channel [open $file r]
        set content [read $channel]
        close $channel
    } problem]} {
        fail "$file: cannot read: $problem"
    }
    return $content
}

# word reader

proc coverage::reader {file content} {
    variable source $file
    variable lines [split $content \n]
    variable next_row 0
    variable row 0
    variable queue {}
}

# Quoted strings stay one word, and a # that starts a word comments out the
# rest of the line, so an escaped name such as a\#b is left whole.
proc coverage::split_words {line} {
    set words {}
    foreach word [regexp -all -inline {"(?:[^"\\]|\\.)*"|\S+} $line] {
        if {[string index $word 0] eq "#"} {
            break
        }
        lappend words $word
    }
    return $words
}

# the next word, or an empty string at the end of the file
proc coverage::word {} {
    variable lines
    variable next_row
    variable row
    variable queue
    while {[llength $queue] == 0} {
        if {$next_row >= [llength $lines]} {
            return ""
        }
        set queue [split_words [lindex $lines $next_row]]
        incr next_row
        set row $next_row
    }
    set queue [lassign $queue word]
    return $word
}

proc coverage::where {} {
    variable source
    variable row
    return $source:$row
}

# the words up to the closing semicolon
proc coverage::statement {what} {
    set start [where]
    set words {}
    while {[set word [word]] ne ";"} {
        if {$word eq ""} {
            fail "$start: $what has no closing semicolon"
        }
        lappend words $word
    }
    return $words
}

# Skips up to END name, or up to a bare END when name is empty. A keyword
# name such as PROPERTYDEFINITIONS matches in any case, as LEF and DEF keywords do.
proc coverage::skip_block {what name {keyword 0}} {
    set start [where]
    set previous ""
    while {1} {
        set word [word]
        if {$word eq ""} {
            fail "$start: $what has no END[expr {$name eq "" ? "" : " $name"}]"
        }
        if {$name eq ""} {
            if {[string toupper $word] eq "END"} {
                return
            }
        } elseif {[string toupper $previous] eq "END"
                && ($word eq $name || ($keyword && [string toupper $word] eq $name))} {
            return
        }
        set previous $word
    }
}

# numbers

# Lengths are kept as {digits decimals} so that they convert to DEF units exactly.
proc coverage::decimal {text} {
    if {![regexp {^([0-9]*)(?:\.([0-9]*))?$} $text -> whole fraction] || "$whole$fraction" eq ""} {
        return {}
    }
    set digits [string trimleft $whole$fraction 0]
    if {$digits eq ""} {
        set digits 0
    }
    return [list $digits [string length $fraction]]
}

proc coverage::integer {text} {
    if {![regexp {^-?[0-9]+$} $text]} {
        return {}
    }
    scan $text %d value
    return $value
}

proc coverage::in_units {length units} {
    lassign $length digits decimals
    set scale [expr {10 ** $decimals}]
    set product [expr {$digits * $units}]
    if {$product % $scale != 0} {
        return {}
    }
    return [expr {$product / $scale}]
}

# LEF

proc coverage::read_lef {file} {
    reader $file [text $file]
    set macros {}
    set sites {}
    while {[set word [word]] ne ""} {
        switch -- [string toupper $word] {
            MACRO {
                lassign [macro] name macro
                if {[dict exists $macros $name]} {
                    fail "$file:[dict get $macro line]: macro $name is defined twice"
                }
                dict set macros $name $macro
            }
            SITE {
                lassign [site] name site
                if {[dict exists $sites $name]} {
                    fail "$file:[dict get $site line]: site $name is defined twice"
                }
                dict set sites $name $site
            }
            PROPERTYDEFINITIONS - UNITS - SPACING {
                skip_block $word [string toupper $word] 1
            }
            BEGINEXT {
                set start [where]
                while {[string toupper [set word [word]]] ne "ENDEXT"} {
                    if {$word eq ""} {
                        fail "$start: BEGINEXT has no ENDEXT"
                    }
                }
            }
            LAYER - VIA - VIARULE - NONDEFAULTRULE - ARRAY {
                set name [word]
                skip_block "$word $name" $name
            }
            END {
                set closing [word]
                if {[string toupper $closing] ne "LIBRARY"} {
                    fail "[where]: END $closing outside any block"
                }
                break
            }
            default {
                statement $word
            }
        }
    }
    return [list $macros $sites]
}

proc coverage::macro {} {
    variable source
    variable row
    set name [word]
    set start [where]
    set line $row
    if {$name eq "" || $name eq ";"} {
        fail "$start: MACRO has no name"
    }
    set class {}
    set size {}
    while {1} {
        set word [word]
        switch -- [string toupper $word] {
            "" {
                fail "$start: macro $name has no END $name"
            }
            CLASS {
                if {[llength $class] > 0} {
                    fail "[where]: macro $name has a second CLASS"
                }
                set class [statement "CLASS of macro $name"]
                if {[llength $class] == 0} {
                    fail "[where]: macro $name has an empty CLASS"
                }
            }
            SIZE {
                if {[llength $size] > 0} {
                    fail "[where]: macro $name has a second SIZE"
                }
                set size_line [where]
                set size [statement "SIZE of macro $name"]
                if {[llength $size] == 0} {
                    fail "$size_line: macro $name has an empty SIZE"
                }
            }
            PIN {
                set pin [word]
                skip_block "pin $pin of macro $name" $pin
            }
            OBS - DENSITY {
                skip_block "$word of macro $name" ""
            }
            END {
                set closing [word]
                if {$closing ne $name} {
                    fail "[where]: macro $name closes with END $closing"
                }
                break
            }
            default {
                statement "$word of macro $name"
            }
        }
    }

    if {[llength $class] == 0} {
        fail "$start: macro $name has no CLASS"
    }
    if {[llength $size] == 0} {
        fail "$start: macro $name has no SIZE"
    }
    lassign [size "macro $name" $size_line $size] width height
    return [list $name [dict create class [string toupper [join $class]] width $width height $height \
        file $source line $line size [join $size]]]
}

proc coverage::site {} {
    variable source
    variable row
    set name [word]
    set start [where]
    set line $row
    if {$name eq "" || $name eq ";"} {
        fail "$start: SITE has no name"
    }
    set size {}
    while {1} {
        set word [word]
        switch -- [string toupper $word] {
            "" {
                fail "$start: site $name has no END $name"
            }
            SIZE {
                if {[llength $size] > 0} {
                    fail "[where]: site $name has a second SIZE"
                }
                set size_line [where]
                set size [statement "SIZE of site $name"]
                if {[llength $size] == 0} {
                    fail "$size_line: site $name has an empty SIZE"
                }
            }
            END {
                set closing [word]
                if {$closing ne $name} {
                    fail "[where]: site $name closes with END $closing"
                }
                break
            }
            default {
                statement "$word of site $name"
            }
        }
    }

    if {[llength $size] == 0} {
        fail "$start: site $name has no SIZE"
    }
    lassign [size "site $name" $size_line $size] width height
    return [list $name [dict create width $width height $height file $source line $line size [join $size]]]
}

# the width and height of a SIZE statement, as decimals
proc coverage::size {what line words} {
    set width [decimal [lindex $words 0]]
    set height [decimal [lindex $words 2]]
    if {[llength $words] != 3 || [string toupper [lindex $words 1]] ne "BY" || $width eq {} || $height eq {}} {
        fail "$line: $what: cannot read SIZE [join $words]"
    }
    if {[lindex $width 0] == 0 || [lindex $height 0] == 0} {
        fail "$line: $what: SIZE [join $words] has a zero side"
    }
    return [list $width $height]
}

# DEF

# Reads on to END DESIGN, so that a ROW or DIEAREA after the components is
# still counted and a file cut short fails.
proc coverage::read_def {file} {
    reader $file [text $file]
    set units {}
    set die {}
    set rows {}
    set components {}
    set read_components 0
    set closed 0
    while {[set word [word]] ne ""} {
        switch -- [string toupper $word] {
            UNITS {
                set start [where]
                set words [statement UNITS]
                set units [integer [lindex $words 2]]
                if {[llength $words] != 3 || [string toupper [lrange $words 0 1]] ne {DISTANCE MICRONS} || $units eq {} || $units <= 0} {
                    fail "$start: cannot read UNITS [join $words]"
                }
            }
            DIEAREA {
                set start [where]
                if {[llength $die] > 0} {
                    fail "$start: a second DIEAREA"
                }
                set die [die_area $start [statement DIEAREA]]
            }
            ROW {
                set start [where]
                lappend rows [core_row $start [statement ROW]]
            }
            COMPONENTS {
                if {$units eq {}} {
                    fail "[where]: no UNITS DISTANCE MICRONS before COMPONENTS"
                }
                if {$read_components} {
                    fail "[where]: a second COMPONENTS section"
                }
                set components [components]
                set read_components 1
            }
            PROPERTYDEFINITIONS {
                skip_block $word [string toupper $word] 1
            }
            BEGINEXT {
                set start [where]
                while {[string toupper [set word [word]]] ne "ENDEXT"} {
                    if {$word eq ""} {
                        fail "$start: BEGINEXT has no ENDEXT"
                    }
                }
            }
            END {
                if {[string toupper [word]] eq "DESIGN"} {
                    set closed 1
                    break
                }
            }
            default {
                statement $word
            }
        }
    }
    if {$units eq {}} {
        fail "$file: no UNITS DISTANCE MICRONS"
    }
    if {!$read_components} {
        fail "$file: no COMPONENTS section"
    }
    if {!$closed} {
        fail "$file: no END DESIGN"
    }
    return [list $units $die $rows $components]
}

# the width and height of a two-point DIEAREA
proc coverage::die_area {line words} {
    set points {}
    foreach {open x y close} $words {
        set x [integer $x]
        set y [integer $y]
        if {$open ne "(" || $close ne ")" || $x eq {} || $y eq {}} {
            fail "$line: cannot read DIEAREA [join $words]"
        }
        lappend points [list $x $y]
    }
    if {[llength $points] < 2} {
        fail "$line: cannot read DIEAREA [join $words]"
    }
    if {[llength $points] > 2} {
        fail "$line: DIEAREA is a polygon of [llength $points] points, not a rectangle"
    }
    lassign $points lower upper
    set width [expr {abs([lindex $upper 0] - [lindex $lower 0])}]
    set height [expr {abs([lindex $upper 1] - [lindex $lower 1])}]
    if {$width == 0 || $height == 0} {
        fail "$line: DIEAREA [join $words] has a zero side"
    }
    return [list $width $height]
}

# Only the full form ROW name site x y orientation DO count_x BY count_y STEP
# step_x step_y is taken, so the shorter forms that DEF allows fail as unread.
proc coverage::core_row {line words} {
    variable orientations
    lassign $words name site x y orientation do count_x by count_y step step_x step_y
    set numbers {}
    foreach value [list $x $y $count_x $count_y $step_x $step_y] {
        lappend numbers [integer $value]
    }
    lassign $numbers x y count_x count_y step_x step_y
    if {[llength $words] != 12 || [string toupper [list $do $by $step]] ne {DO BY STEP}
            || {} in $numbers || [string toupper $orientation] ni $orientations
            || $count_x < 1 || $count_y < 1 || $step_x < 0 || $step_y < 0} {
        fail "$line: cannot read ROW [join $words]"
    }
    return [dict create name $name site $site x $x y $y orientation [string toupper $orientation] \
        count_x $count_x count_y $count_y step_x $step_x step_y $step_y line $line]
}

proc coverage::components {} {
    set start [where]
    set words [statement COMPONENTS]
    set count [integer [lindex $words 0]]
    if {[llength $words] != 1 || $count eq {} || $count < 0} {
        fail "$start: cannot read COMPONENTS [join $words]"
    }

    set components {}
    while {1} {
        set word [word]
        if {$word eq "-"} {
            set line [where]
            lassign [component $line [statement "component entry"]] name component
            if {[dict exists $components $name]} {
                fail "$line: component $name is placed twice"
            }
            dict set components $name [dict merge $component [dict create line $line]]
        } elseif {[string toupper $word] eq "END"} {
            set closing [word]
            if {[string toupper $closing] ne "COMPONENTS"} {
                fail "[where]: END $closing inside COMPONENTS"
            }
            break
        } elseif {$word eq ""} {
            fail "$start: COMPONENTS has no END COMPONENTS"
        } else {
            fail "[where]: cannot read component entry starting with $word"
        }
    }

    if {[dict size $components] != $count} {
        fail "$start: COMPONENTS gives $count, the section holds [dict size $components]"
    }
    return $components
}

# Reads the words after the dash of one entry into its name and its macro,
# status, lower-left corner and orientation.
proc coverage::component {line words} {
    variable orientations
    variable placements
    variable other_attributes

    lassign $words name macro
    if {[llength $words] < 2 || "+" in [list $name $macro]} {
        fail "$line: cannot read component entry - [join $words]"
    }

    set placement {}
    set index 2
    while {$index < [llength $words]} {
        if {[lindex $words $index] ne "+"} {
            fail "$line: component $name: cannot read [lindex $words $index] where + was expected"
        }
        set keyword [string toupper [lindex $words [incr index]]]
        set arguments {}
        while {[incr index] < [llength $words] && [lindex $words $index] ne "+"} {
            lappend arguments [lindex $words $index]
        }

        if {$keyword in $placements} {
            if {[llength $placement] > 0} {
                fail "$line: component $name has two placements"
            }
            lassign $arguments open x y close orientation
            set x [integer $x]
            set y [integer $y]
            set orientation [string toupper $orientation]
            if {[llength $arguments] != 5 || $open ne "(" || $close ne ")" || $x eq {} || $y eq {}
                    || $orientation ni $orientations} {
                fail "$line: component $name: cannot read $keyword [join $arguments]"
            }
            set placement [dict create macro $macro status $keyword x $x y $y orientation $orientation]
        } elseif {$keyword eq "UNPLACED"} {
            fail "$line: component $name is UNPLACED"
        } elseif {$keyword ni $other_attributes} {
            fail "$line: component $name: cannot read attribute + $keyword"
        }
    }

    if {[llength $placement] == 0} {
        fail "$line: component $name has no placement"
    }
    return [list $name $placement]
}

# measurement

# Returns the figures in print order, with the farthest distance squared in
# half DEF units (the centres are kept doubled) and the DEF units.
proc coverage::measure {def_file lef_files} {
    variable sensor_pattern
    variable turned

    # macros and sites of every LEF
    set macros {}
    set sites {}
    foreach file $lef_files {
        lassign [read_lef $file] file_macros file_sites
        dict for {name macro} $file_macros {
            if {[dict exists $macros $name]} {
                fail "$file:[dict get $macro line]: macro $name is also defined in [dict get $macros $name file]"
            }
            dict set macros $name $macro
        }
        dict for {name site} $file_sites {
            if {[dict exists $sites $name]} {
                fail "$file:[dict get $site line]: site $name is also defined in [dict get $sites $name file]"
            }
            dict set sites $name $site
        }
    }

    lassign [read_def $def_file] units die rows components

    # centres, boxes and classes
    set sensors {}
    set cells {}
    set boxes {}
    set classes {}
    set sensor_macros {}
    set sensor_orientations {}
    set left_out {}
    set sensor_area 0
    set cell_area 0
    foreach name [lsort [dict keys $components]] {
        set component [dict get $components $name]
        set macro_name [dict get $component macro]
        if {![dict exists $macros $macro_name]} {
            fail "[dict get $component line]: component $name: no LEF defines macro $macro_name"
        }
        set macro [dict get $macros $macro_name]
        set width [in_units [dict get $macro width] $units]
        set height [in_units [dict get $macro height] $units]
        if {$width eq {} || $height eq {}} {
            fail "[dict get $macro file]:[dict get $macro line]: macro $macro_name: SIZE [dict get $macro size] is no whole number of DEF units at $units a micron"
        }
        if {[dict get $component orientation] in $turned} {
            lassign [list $height $width] width height
        }
        set centre [list [expr {2 * [dict get $component x] + $width}] [expr {2 * [dict get $component y] + $height}]]
        set class [dict get $macro class]
        dict set boxes $name [list [dict get $component x] [dict get $component y] $width $height]
        dict set classes $name $class

        if {[string match $sensor_pattern $macro_name]} {
            if {$class ne "CORE"} {
                fail "[dict get $macro file]:[dict get $macro line]: sensor macro $macro_name has CLASS $class, not CORE"
            }
            dict set sensors $name $centre
            dict incr sensor_macros $macro_name
            dict incr sensor_orientations ${macro_name}_[dict get $component orientation]
            incr sensor_area [expr {$width * $height}]
        } elseif {$class eq "CORE"} {
            dict set cells $name $centre
            incr cell_area [expr {$width * $height}]
        } else {
            dict incr left_out $class
        }
    }
    if {[dict size $sensors] == 0} {
        fail "$def_file: no sensor (no component of a $sensor_pattern macro)"
    }
    if {[dict size $cells] == 0} {
        fail "$def_file: no placed CORE cell to measure"
    }

    # Names are in sorted order and only a strictly better distance replaces
    # the one held, so a tie goes to the name that sorts first.
    set farthest {}
    foreach {cell centre} $cells {
        lassign $centre x y
        set nearest {}
        foreach {sensor place} $sensors {
            lassign $place sensor_x sensor_y
            set squared [expr {($x - $sensor_x) ** 2 + ($y - $sensor_y) ** 2}]
            if {[llength $nearest] == 0 || $squared < [lindex $nearest 1]} {
                set nearest [list $sensor $squared]
            }
        }
        if {[llength $farthest] == 0 || [lindex $nearest 1] > [lindex $farthest 2]} {
            set farthest [list $cell {*}$nearest]
        }
    }
    lassign $farthest farthest_cell nearest_sensor squared

    # die and rows
    if {[llength $die] == 0} {
        fail "$def_file: no DIEAREA"
    }
    set core_area [core_area $def_file $rows $sites $units]

    # sensor neighbours
    set right_edges {}
    set left_edges {}
    dict for {name box} $boxes {
        lassign $box x y width height
        dict lappend right_edges [list [expr {$x + $width}] $y $height] $name
        dict lappend left_edges [list $x $y $height] $name
    }
    set abutting [dict create logic 0 spacer 0 sensor 0 none 0]
    set logic_masters {}
    foreach sensor [dict keys $sensors] {
        lassign [dict get $boxes $sensor] x y width height
        set line [dict get $components $sensor line]
        foreach side {left right} edges [list $right_edges $left_edges] edge [list $x [expr {$x + $width}]] {
            set key [list $edge $y $height]
            set neighbours {}
            if {[dict exists $edges $key]} {
                set neighbours [dict get $edges $key]
            }
            if {[llength $neighbours] == 0} {
                dict incr abutting none
                continue
            }
            if {[llength $neighbours] > 1} {
                fail "$line: sensor $sensor: more than one component abuts its $side edge: [join $neighbours {, }]"
            }
            set neighbour [lindex $neighbours 0]
            set master [dict get $components $neighbour macro]
            set class [dict get $classes $neighbour]
            if {[string match $sensor_pattern $master]} {
                dict incr abutting sensor
            } elseif {$class eq "CORE"} {
                dict incr abutting logic
                lappend logic_masters $master
            } elseif {$class eq "CORE SPACER"} {
                dict incr abutting spacer
            } else {
                fail "$line: sensor $sensor: $neighbour on its $side edge is of CLASS $class, neither logic, spacer nor sensor"
            }
        }
    }

    # figures
    set square_microns [expr {double($units) ** 2}]
    set figures [dict create \
        coverage_um [format %.6f [expr {sqrt($squared) / (2.0 * $units)}]] \
        farthest_cell $farthest_cell \
        nearest_sensor $nearest_sensor \
        cells [dict size $cells] \
        sensors [dict size $sensors]]
    foreach macro_name [lsort [dict keys $sensor_macros]] {
        dict set figures sensors_$macro_name [dict get $sensor_macros $macro_name]
    }
    set total_area [expr {$sensor_area + $cell_area}]
    dict set figures sensor_area_um2 [format %.6f [expr {$sensor_area / $square_microns}]]
    dict set figures cell_area_um2 [format %.6f [expr {$total_area / $square_microns}]]
    dict set figures sensor_share [format %.6f [expr {double($sensor_area) / $total_area}]]
    set left_count 0
    dict for {class count} $left_out {
        incr left_count $count
    }
    dict set figures left_out $left_count
    foreach class [lsort [dict keys $left_out]] {
        dict set figures left_out_[string tolower [join $class _]] [dict get $left_out $class]
    }
    lassign $die die_width die_height
    dict set figures die_width_um [format %.6f [expr {$die_width / double($units)}]]
    dict set figures die_height_um [format %.6f [expr {$die_height / double($units)}]]
    dict set figures core_area_um2 [format %.6f [expr {$core_area / $square_microns}]]
    dict set figures utilisation [format %.6f [expr {double($total_area) / $core_area}]]
    foreach key [lsort [dict keys $sensor_orientations]] {
        dict set figures orientation_$key [dict get $sensor_orientations $key]
    }
    dict for {kind count} $abutting {
        dict set figures abutting_$kind $count
    }
    set logic_masters [lsort -unique $logic_masters]
    dict set figures abutting_logic_masters [expr {[llength $logic_masters] > 0 ? [join $logic_masters] : "none"}]
    return [list $figures $squared $units]
}

# Sums the rows' sites in square DEF units. Sites that overlap, in one row or
# in two, would be counted twice, so they fail.
proc coverage::core_area {def_file rows sites units} {
    variable turned
    if {[llength $rows] == 0} {
        fail "$def_file: no ROW"
    }

    # row boxes and area
    set area 0
    set row_boxes {}
    foreach row $rows {
        dict with row {}
        if {![dict exists $sites $site]} {
            fail "$line: row $name: no LEF defines site $site"
        }
        set lef_site [dict get $sites $site]
        set width [in_units [dict get $lef_site width] $units]
        set height [in_units [dict get $lef_site height] $units]
        if {$width eq {} || $height eq {}} {
            fail "[dict get $lef_site file]:[dict get $lef_site line]: site $site: SIZE [dict get $lef_site size] is no whole number of DEF units at $units a micron"
        }
        if {$orientation in $turned} {
            lassign [list $height $width] width height
        }
        if {$count_x > 1 && $step_x < $width} {
            fail "$line: row $name: STEP $step_x is less than the site width $width, so its sites overlap"
        }
        if {$count_y > 1 && $step_y < $height} {
            fail "$line: row $name: STEP $step_y is less than the site height $height, so its sites overlap"
        }
        incr area [expr {$count_x * $count_y * $width * $height}]
        lappend row_boxes [list $x $y [expr {$x + ($count_x - 1) * $step_x + $width}] \
            [expr {$y + ($count_y - 1) * $step_y + $height}] $name $line]
    }

    # overlapping rows
    set row_boxes [lsort -integer -index 1 $row_boxes]
    set index 0
    foreach box $row_boxes {
        lassign $box left bottom right top name
        foreach other [lrange $row_boxes [incr index] end] {
            lassign $other other_left other_bottom other_right other_top other_name other_line
            if {$other_bottom >= $top} {
                break
            }
            if {$other_left < $right && $left < $other_right} {
                fail "$other_line: row $other_name overlaps row $name"
            }
        }
    }
    return $area
}

# Compares sqrt(squared) / (2 units) with the limit digits / 10^decimals in
# integers, so a figure exactly at the limit passes.
proc coverage::exceeds {squared units limit} {
    lassign $limit digits decimals
    expr {$squared * 10 ** (2 * $decimals) > (2 * $units * $digits) ** 2}
}

# command

proc coverage::main {arguments} {
    set known {--def --lef --max}
    set lef_files {}
    set options {}
    if {[llength $arguments] % 2 != 0} {
        fail "option [lindex $arguments end] has no value"
    }
    foreach {key value} $arguments {
        if {$key ni $known} {
            fail "unknown option $key (known are --def, --lef and --max)"
        }
        if {$key eq "--lef"} {
            lappend lef_files $value
            continue
        }
        if {[dict exists $options $key]} {
            fail "option $key is given twice"
        }
        dict set options $key $value
    }
    if {![dict exists $options --def]} {
        fail "no --def given"
    }
    if {[llength $lef_files] == 0} {
        fail "no --lef given"
    }
    set limit {}
    if {[dict exists $options --max]} {
        set limit [decimal [dict get $options --max]]
        if {$limit eq {}} {
            fail "--max [dict get $options --max] is no length in um"
        }
    }

    lassign [measure [dict get $options --def] $lef_files] figures squared units
    dict for {name value} $figures {
        puts "$name = $value"
    }
    if {$limit ne {} && [exceeds $squared $units $limit]} {
        puts stderr "coverage: coverage_um [dict get $figures coverage_um] exceeds --max [dict get $options --max]"
        return 1
    }
    return 0
}

# A failure to measure exits 2, so that it stays apart from a figure over --max.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {coverage::main $argv} result]} {
        puts stderr "coverage: [string map {\n { }} $result]"
        exit 2
    }
    exit $result
}
