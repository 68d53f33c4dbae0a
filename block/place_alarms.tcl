proc alarm_fail {message} {
    puts stderr "place_alarms: $message"
    exit 1
}

# The supply pins of a cell's rails from its lower edge up, one a row line, as
# it lies in the given orientation, or nothing where a line has no single rail.
# A rail is a Metal1 box of a power or ground pin that straddles the line.
proc alarm_rails {master orient row_height} {
    set height [$master getHeight]
    if {$height % $row_height} {
        alarm_fail "[$master getName] is [$master getHeight] units tall, no whole number of rows"
    }
    set rails {}
    for {set line 0} {$line <= $height} {incr line $row_height} {
        set found {}
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] ni {POWER GROUND}} {
                continue
            }
            set supply [$mterm getName]
            foreach mpin [$mterm getMPins] {
                foreach box [$mpin getGeometry] {
                    if {[[$box getTechLayer] getName] ne "Metal1"} {
                        continue
                    }
                    set low [$box yMin]
                    set high [$box yMax]
                    if {$orient in {MX R180}} {
                        lassign [list [expr {$height - $high}] [expr {$height - $low}]] low high
                    }
                    if {$low < $line && $line < $high && $supply ni $found} {
                        lappend found $supply
                    }
                }
            }
        }
        if {[llength $found] != 1} {
            return {}
        }
        lappend rails [lindex $found 0]
    }
    return $rails
}

set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]

# rows of the core, bottom up
set core_rows [lsort -integer -index 0 [lmap row [$block getRows] {
    list [lindex [$row getOrigin] 1] [lindex [$row getOrigin] 0] [$row getOrient] [$row getSite] [$row getBBox] [$row getName]
}]]
lassign [lindex $core_rows 0] - - - site
set site_width [$site getWidth]
set row_height [$site getHeight]

# Each row's rails are those of the one-row cells of its site, which must all agree.
set row_rails {}
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        if {[$master getType] ne "CORE" || [$master getSite] ne $site || [$master getHeight] != $row_height} {
            continue
        }
        foreach orient {R0 MX} {
            set rails [alarm_rails $master $orient $row_height]
            if {![llength $rails]} {
                continue
            }
            if {[dict exists $row_rails $orient] && [dict get $row_rails $orient] ne $rails} {
                alarm_fail "the one-row cells disagree on the rails of an $orient row: [$master getName] has $rails"
            }
            dict set row_rails $orient $rails
        }
    }
}
foreach orient {R0 MX} {
    if {![dict exists $row_rails $orient]} {
        alarm_fail "no one-row cell of site [$site getName] gives the rails of an $orient row"
    }
}

# places in um, a pair for each branch
if {[llength $::env(ALARM_PLACES)] % 2 || ![llength $::env(ALARM_PLACES)]} {
    alarm_fail "ALARM_PLACES must give an x and a y for each latch: $::env(ALARM_PLACES)"
}
set places {}
foreach {x y} $::env(ALARM_PLACES) {
    set place {}
    foreach value [list $x $y] {
        if {![string is double -strict $value] || abs($value * $units - round($value * $units)) > 1e-6} {
            alarm_fail "ALARM_PLACES holds $value, which is no length in database units"
        }
        lappend place [expr {round($value * $units)}]
    }
    lappend places $place
}

# latches by branch
set latches {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne "flare_alarm_1"} {
        continue
    }
    set name [$inst getName]
    if {![regexp {branch\\?\[(\d+)\\?\]} $name -> branch]} {
        alarm_fail "$name has no branch in its name"
    }
    if {$branch >= [llength $places] || [dict exists $latches $branch]} {
        alarm_fail "$name is outside the [llength $places] places or shares its place"
    }
    dict set latches $branch $inst
}
if {[dict size $latches] != [llength $places]} {
    alarm_fail "[dict size $latches] latches for [llength $places] places"
}

# cells fixed before the latches
set fixed {}
foreach inst [$block getInsts] {
    if {[$inst getPlacementStatus] in {FIRM LOCKED FIXED COVER}} {
        lappend fixed $inst
    }
}

# each latch R0 with its lower half on a flipped row
foreach branch [lsort -integer [dict keys $latches]] {
    set inst [dict get $latches $branch]
    set name [$inst getName]
    set master [$inst getMaster]
    lassign [lindex $places $branch] x y
    set where [format "%.2f %.2f" [expr {double($x) / $units}] [expr {double($y) / $units}]]

    set row_index [lsearch -exact -integer -index 0 $core_rows $y]
    if {$row_index < 0} {
        alarm_fail "$name at $where: $where is on no row's lower edge"
    }
    set spanned [expr {[$master getHeight] / $row_height}]
    if {$row_index + $spanned > [llength $core_rows]} {
        alarm_fail "$name at $where: the core has no row above for its upper half"
    }
    lassign [lindex $core_rows $row_index] - row_x - - box
    if {($x - $row_x) % $site_width} {
        alarm_fail "$name at $where: $where is not on a whole site"
    }
    if {$x < [$box xMin] || $x + [$master getWidth] > [$box xMax]} {
        alarm_fail "$name at $where: the latch reaches out of the core"
    }

    set left $x
    set bottom $y
    set right [expr {$x + [$master getWidth]}]
    set top [expr {$y + [$master getHeight]}]
    set overlapped {}
    foreach other $fixed {
        set other_box [$other getBBox]
        if {$left < [$other_box xMax] && [$other_box xMin] < $right
                && $bottom < [$other_box yMax] && [$other_box yMin] < $top} {
            lappend overlapped [$other getName]
        }
    }
    if {[llength $overlapped]} {
        alarm_fail "$name at $where overlaps [join [lsort $overlapped] {, }]"
    }

    $inst setOrient R0
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    lappend fixed $inst

    # rails of the latch against the rows' lines, its lower edge on VDD
    set spanned_rows [lrange $core_rows $row_index [expr {$row_index + $spanned - 1}]]
    set orients [join [lmap row $spanned_rows {lindex $row 2}] /]
    set lines {}
    foreach row $spanned_rows {
        if {![dict exists $row_rails [lindex $row 2]]} {
            alarm_fail "$name at $where: [lindex $row 5] is of orientation [lindex $row 2], whose rails are not known"
        }
        set row_lines [dict get $row_rails [lindex $row 2]]
        if {[llength $lines] && [lindex $lines end] ne [lindex $row_lines 0]} {
            alarm_fail "$name at $where: the rows $orients do not share their lines"
        }
        set lines [list {*}[lrange $lines 0 end-1] {*}$row_lines]
    }
    set rails [alarm_rails $master [$inst getOrient] $row_height]
    if {[lindex $lines 0] ne "VDD"} {
        alarm_fail "$name at $where: its lower edge lies on a [lindex $lines 0] line of $orients rows"
    }
    if {$rails ne $lines} {
        alarm_fail "$name at $where: its rails [join $rails /] do not match the lines [join $lines /] of $orients rows"
    }
    puts "place_alarms: $name [$master getName] at $where [$inst getOrient] on [lindex $core_rows $row_index 5] ($orients)"
}
