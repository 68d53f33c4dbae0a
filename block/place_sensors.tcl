proc sensor_fail {message} {
    puts stderr "place_sensors: $message"
    exit 1
}

set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
lassign $::env(SENSOR_PITCH) pitch_x pitch_y
lassign $::env(SENSOR_GRID) columns rows
set pitch_x [expr {round($pitch_x * $units)}]
set pitch_y [expr {round($pitch_y * $units)}]

# rows of the core, bottom up
set core_rows [lsort -integer -index 0 [lmap row [$block getRows] {
    list [lindex [$row getOrigin] 1] [lindex [$row getOrigin] 0] [$row getOrient] [[$row getSite] getWidth] [[$row getSite] getHeight]
}]]
lassign [lindex $core_rows 0] - - - site_width row_height
if {$pitch_x % $site_width || $pitch_y % $row_height} {
    sensor_fail "pitch $::env(SENSOR_PITCH) is not a whole number of sites and rows"
}
set rows_per_pitch [expr {$pitch_y / $row_height}]
if {$rows_per_pitch < 2} {
    sensor_fail "pitch $::env(SENSOR_PITCH) is under two rows, so the grid rows cannot alternate their orientation"
}
if {$rows * $rows_per_pitch > [llength $core_rows]} {
    sensor_fail "$rows grid rows of $rows_per_pitch core rows do not fit in [llength $core_rows]"
}
set core_width [[[lindex [$block getRows] 0] getBBox] dx]
if {$columns * $pitch_x > $core_width} {
    sensor_fail [format "%d columns at %.2f um do not fit in the core's %.2f um" $columns [expr {double($pitch_x) / $units}] [expr {double($core_width) / $units}]]
}

# each sensor to the middle of its grid cell
set placed {}
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {![string match flare_sensor_* [$master getName]]} {
        continue
    }
    set name [$inst getName]
    if {![regexp {row\\?\[(\d+)\\?\]\.column\\?\[(\d+)\\?\]} $name -> r c]} {
        sensor_fail "$name has no grid row and column in its name"
    }
    if {$r >= $rows || $c >= $columns || [dict exists $placed $r,$c]} {
        sensor_fail "$name is outside the $columns by $rows grid or shares its place"
    }
    dict set placed $r,$c $name

    # alternate grid rows fall on rows of either orientation
    set core_row [lindex $core_rows [expr {$r * $rows_per_pitch + $rows_per_pitch / 2 - $r % 2}]]
    lassign $core_row y x orient
    set centre [expr {$x + $c * $pitch_x + $pitch_x / 2}]
    set sites [expr {($centre - [$master getWidth] / 2 - $x) / $site_width}]
    $inst setOrient $orient
    $inst setLocation [expr {$x + $sites * $site_width}] $y
    $inst setPlacementStatus FIRM
    puts "place_sensors: $name [$master getName] at [expr {double($x + $sites * $site_width) / $units}] [expr {double($y) / $units}] $orient"
}
if {[dict size $placed] != $rows * $columns} {
    sensor_fail "[dict size $placed] sensors for a $columns by $rows grid"
}
