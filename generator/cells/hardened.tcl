namespace eval flare::cells::hardened {
    # heights in nm above the lower VDD rail
    # The upper half is a normal row with the rail devices. The islands and the
    # p-wells hang from just under the VSS rail into the lower half, whose VDD
    # edge keeps no NWell of its own, and the gate inputs run on Metal2 below them.
    # end_tie is the least tie past the last p-well whose pSD box meets pSD.k.
    variable level {
        n1_base     4260
        p1_top      7080
        lower_top   3400
        nwell_base  5530
        nwell_top   7950
        ntap        {7410 7710}
        ptap        {3630 3930}
        ns_gate     370
        tie_height  600
        ptap_width  480
        end_tie     700
        jumper      {3235 4325}
        jumper_pad  145
        jumper_width 320
        tie_clear   300
        jumper_pair 200
    }

    # Metal2 track centres: gate inputs, the lower bands (output, inner, supply
    # side), and the upper bands from their base outwards
    variable tracks {
        bus   {560 970 1380 1790}
        lower {3210 2800 2390}
        n1    {4540 4950 5360}
        p1    {6870 6460 6050}
    }

    # widest finger each band holds
    variable widest {p1 1120 n1 740 island 900 pwell 1150}
    variable landings {}

    # {net kind x y} of every isolated well, a point at its centre in nm
    variable wells {}

    # the least strap height that meets M1.d at a contact's width
    variable least_strap 565
}

proc flare::cells::hardened::height {} {
    flare::rules::get double_height
}

proc flare::cells::hardened::fail {message} {
    return -code error -errorcode {FLARE LAYOUT} "hardened: $message"
}

proc flare::cells::hardened::nm {microns} {
    expr {int(round($microns * 1000))}
}

proc flare::cells::hardened::level {name} {
    variable level
    dict get $level $name
}

proc flare::cells::hardened::track {group index} {
    variable tracks
    set list [dict get $tracks $group]
    if {$index >= [llength $list]} {
        fail "no $group track $index left"
    }
    lindex $list $index
}

# devices of each stage by role, from the transform's names
proc flare::cells::hardened::stages {params circuit} {
    set entry [dict get $flare::circuit::hardened_circuits [dict get $params circuit]]
    set result {}
    foreach stage [dict get $entry stages] {
        lassign $stage prefix expression output
        set lead [expr {$prefix eq "" ? "M" : "M[string toupper $prefix]_"}]
        set roles {}
        foreach device [dict get $circuit devices] {
            set name [dict get $device name]
            if {[regexp "^${lead}(P1|N1|P2|N2)_(\[0-9\]+)\$" $name -> role index]} {
                dict set roles $role $index $device
            } elseif {[regexp "^${lead}(PS|NS)\$" $name -> role]} {
                dict set roles $role $device
            }
        }
        foreach role {P1 N1 P2 N2 PS NS} {
            if {![dict exists $roles $role]} {
                fail "stage $prefix has no $role device"
            }
        }
        set count [dict size [dict get $roles P1]]
        foreach role {N1 P2 N2} {
            if {[dict size [dict get $roles $role]] != $count} {
                fail "stage $prefix has [dict size [dict get $roles $role]] $role devices and $count P1"
            }
        }
        dict set roles prefix $prefix
        dict set roles output $output
        dict set roles kp [dict get $roles PS s]
        dict set roles kn [dict get $roles NS s]
        lappend result $roles
    }
    return $result
}

# fingers: the least count that keeps every device of the roles within its band
proc flare::cells::hardened::fingers {roles limits} {
    for {set count 1} {$count <= 8} {incr count} {
        set fits 1
        foreach {role band} $limits {
            dict for {index device} [dict get $roles $role] {
                if {[nm [dict get $device w]] > $count * $band} {
                    set fits 0
                }
            }
        }
        if {$fits} {
            return $count
        }
    }
    fail "a device of [dict get $roles prefix] needs more than 8 fingers"
}

proc flare::cells::hardened::finger_width {device count} {
    expr {5 * int(round([nm [dict get $device w]] / 5.0 / $count))}
}

# one gate position: per band its terminals, width and length
proc flare::cells::hardened::element {devices count} {
    set bands {}
    foreach {band device} $devices {
        dict set bands $band [dict create \
            a [dict get $device d] b [dict get $device s] gate [dict get $device g] \
            width [finger_width $device $count] length [nm [dict get $device l]]]
    }
    return $bands
}

# The gate sequence repeated once a finger, every other copy reversed, so that a
# series path and its fingers share diffusion end to end.
proc flare::cells::hardened::sequence {roles pairs count} {
    set indices [lsort -integer [dict keys [dict get $roles [lindex $pairs 1]]]]
    set elements {}
    for {set copy 0} {$copy < $count} {incr copy} {
        set order [expr {$copy % 2 ? [lreverse $indices] : $indices}]
        foreach index $order {
            set devices {}
            foreach {band role} $pairs {
                lappend devices $band [dict get $roles $role $index]
            }
            lappend elements [element $devices $count]
        }
    }
    return $elements
}

proc flare::cells::hardened::repeat {device band count} {
    set elements {}
    for {set copy 0} {$copy < $count} {incr copy} {
        lappend elements [element [list $band $device] $count]
    }
    return $elements
}

# diffusion chains

# Items of a chain: {contact NETS} with a net per band, {gate ELEMENT}, and
# break. Each gate is turned so that its left terminal is the net of the
# contact before it, and the chain breaks where no turn joins.
proc flare::cells::hardened::chain {elements {start {}}} {
    set items {}
    set previous $start
    set count [llength $elements]
    for {set index 0} {$index < $count} {incr index} {
        set element [lindex $elements $index]
        set joined [expr {[dict size $previous] > 0}]
        dict for {band part} $element {
            if {![dict exists $previous $band] || [dict get $previous $band] ni [list [dict get $part a] [dict get $part b]]} {
                set joined 0
            }
        }
        if {!$joined} {
            if {[dict size $previous]} {
                lappend items [list contact $previous] break
            }
            set next [lindex $elements $index+1]
            set previous {}
            dict for {band part} $element {
                set a [dict get $part a]
                set b [dict get $part b]
                set left $a
                if {[dict exists $next $band]} {
                    set following [list [dict get $next $band a] [dict get $next $band b]]
                    if {$a in $following && $b ni $following} {
                        set left $b
                    }
                }
                dict set previous $band $left
            }
        }
        lappend items [list contact $previous] [list gate $element]
        set right {}
        dict for {band part} $element {
            set a [dict get $part a]
            dict set right $band [expr {[dict get $previous $band] eq $a ? [dict get $part b] : $a}]
        }
        set previous $right
    }
    lappend items [list contact $previous]
    return $items
}

# x of every item from a left Activ edge; gates centre in a slot of their longest length
proc flare::cells::hardened::place {items left} {
    namespace path ::flare::layout
    set cursor $left
    set after_gate 0
    set placed {}
    foreach item $items {
        switch -- [lindex $item 0] {
            contact {
                set cont [expr {$cursor + ($after_gate ? [rule cont_gate] : [rule activ_cont])}]
                lappend placed [list contact [lindex $item 1] $cont]
                set cursor [expr {$cont + [rule cont]}]
                set after_gate 0
            }
            gate {
                set element [lindex $item 1]
                set length 0
                dict for {band part} $element {
                    set length [expr {max($length, [dict get $part length])}]
                }
                set slot [expr {$cursor + [rule cont_gate]}]
                lappend placed [list gate $element [expr {$slot + $length / 2}]]
                set cursor [expr {$slot + $length}]
                set after_gate 1
            }
            break {
                set cursor [expr {$cursor + [rule activ_cont] + [rule activ_space]}]
                set after_gate 0
            }
        }
    }
    return $placed
}

proc flare::cells::hardened::right_edge {placed} {
    expr {[lindex $placed end 2] + [flare::rules::get cont] + [flare::rules::get activ_cont]}
}

# band spans: anchored at the top or at the bottom
proc flare::cells::hardened::span {anchor side height} {
    if {$side eq "top"} {
        return [list [expr {$anchor - $height}] $anchor]
    }
    list $anchor [expr {$anchor + $height}]
}

proc flare::cells::hardened::neighbour {placed index step band} {
    set item [lindex $placed [expr {$index + $step}]]
    if {[lindex $item 0] eq "gate" && [dict exists [lindex $item 1] $band]} {
        return [dict get [lindex $item 1] $band width]
    }
    return 0
}

# Diffusion, cuts and straps of one band. Returns each contact's strap as
# {net x bottom top}; bands is {band {type anchor side}}.
proc flare::cells::hardened::draw_band {placed band type anchor side} {
    namespace path ::flare::layout
    set cut [rule cont]
    set pitch [expr {$cut + [rule cont_space]}]
    set edge [rule activ_cont]
    set straps {}
    set count [llength $placed]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $placed $index] kind what x
        if {$kind eq "contact"} {
            if {![dict exists $what $band]} {
                continue
            }
            set height [expr {max([rule activ_pad], [neighbour $placed $index -1 $band], [neighbour $placed $index 1 $band])}]
            lassign [span $anchor $side $height] y0 y1
            rect $type [expr {$x - $edge}] $y0 [expr {$x + $cut + $edge}] $y1
            set rows [expr {1 + ($height - [rule activ_pad]) / $pitch}]
            set low ""
            set high ""
            for {set row 0} {$row < $rows} {incr row} {
                if {$side eq "top"} {
                    set top [expr {$anchor - $edge - $row * $pitch}]
                    set bottom [expr {$top - $cut}]
                } else {
                    set bottom [expr {$anchor + $edge + $row * $pitch}]
                    set top [expr {$bottom + $cut}]
                }
                rect ${type}c $x $bottom [expr {$x + $cut}] $top
                set low [expr {$low eq "" ? $bottom : min($low, $bottom)}]
                set high [expr {$high eq "" ? $top : max($high, $top)}]
            }
            set bottom [expr {$low - [rule m1_endcap]}]
            set top [expr {$high + [rule m1_endcap]}]
            rect m1 $x $bottom [expr {$x + $cut}] $top
            lappend straps [list [dict get $what $band] $x $bottom $top]
        } elseif {[dict exists $what $band]} {
            set width [dict get $what $band width]
            lassign [span $anchor $side $width] y0 y1
            set left [lindex $placed [expr {$index - 1}] 2]
            set right [lindex $placed [expr {$index + 1}] 2]
            rect $type [expr {$left + $cut + $edge}] $y0 [expr {$right - $edge}] $y1
        }
    }
    return $straps
}

# a column of cuts in a tie's Activ, with its strap; returns the strap
proc flare::cells::hardened::tie_cuts {type x bottom top} {
    namespace path ::flare::layout
    set cut [rule cont]
    set low ""
    for {set y [expr {$bottom + [rule activ_cont]}]} {$y + $cut + [rule activ_cont] <= $top} {incr y [expr {$cut + [rule cont_space]}]} {
        rect $type $x $y [expr {$x + $cut}] [expr {$y + $cut}]
        if {$low eq ""} {
            set low $y
        }
        set high [expr {$y + $cut}]
    }
    set low [expr {$low - [rule m1_endcap]}]
    set high [expr {$high + [rule m1_endcap]}]
    rect m1 $x $low [expr {$x + $cut}] $high
    list $x $low $high
}

# Tie cuts on the site grid, as the kit's cells place them, so that the cuts of
# two rows sharing a rail land on one another.
proc flare::cells::hardened::grid_cuts {type x0 x1 y0 y1} {
    namespace path ::flare::layout
    set cut [rule cont]
    set pitch [rule tie_pitch]
    set offset [rule tie_offset]
    set first [expr {$x0 + [rule activ_cont] - $offset}]
    set x [expr {(($first + $pitch - 1) / $pitch) * $pitch + $offset}]
    for {} {$x + $cut + [rule activ_cont] <= $x1} {incr x $pitch} {
        rect $type $x [expr {$y0 + [rule activ_cont]}] [expr {$x + $cut}] [expr {$y1 - [rule activ_cont]}]
    }
}

# poly of a gate position over its bands, and a column to its contact height
proc flare::cells::hardened::draw_gate {x element bands {contact {}}} {
    namespace path ::flare::layout
    set low ""
    set high ""
    dict for {band part} $element {
        lassign [dict get $bands $band] type anchor side
        lassign [span $anchor $side [dict get $part width]] y0 y1
        set y0 [expr {$y0 - [rule endcap]}]
        set y1 [expr {$y1 + [rule endcap]}]
        set length [dict get $part length]
        set left [expr {$x - $length / 2}]
        rect poly $left $y0 [expr {$left + $length}] $y1
        set low [expr {$low eq "" ? $y0 : min($low, $y0)}]
        set high [expr {$high eq "" ? $y1 : max($high, $y1)}]
    }
    if {$contact ne ""} {
        set pad [expr {[rule cont] / 2 + [rule poly_cont]}]
        set low [expr {min($low, $contact - $pad)}]
        set high [expr {max($high, $contact + $pad)}]
    }
    set half [expr {[rule poly_width] / 2}]
    rect poly [expr {$x - $half}] $low [expr {$x + $half}] $high
    if {$contact ne ""} {
        gate_landing $x $contact
    }
}

# a poly contact with a Metal1 landing that also holds a Via1
proc flare::cells::hardened::gate_landing {x y} {
    namespace path ::flare::layout
    set half [expr {[rule cont] / 2}]
    set pad [expr {$half + [rule poly_cont]}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    landing $x $y
}

proc flare::cells::hardened::landing {x y} {
    namespace path ::flare::layout
    variable landings
    lappend landings [list $x $y]
    set wide [expr {[rule via1_pad] / 2}]
    set edge [expr {[rule via1] / 2 + [rule via1_enclosure]}]
    rect m1 [expr {$x - $wide}] [expr {$y - $edge}] [expr {$x + $wide}] [expr {$y + $edge}]
}

# a Via1 at x, y with a Metal2 stub; the Metal1 below is the caller's
proc flare::cells::hardened::via {x y} {
    namespace path ::flare::layout
    set half [expr {[rule via1] / 2}]
    rect v1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set side [expr {$half + [rule via1_end]}]
    rect m2 [expr {$x - $side}] [expr {$y - $half}] [expr {$x + $side}] [expr {$y + $half}]
}

# a via on a strap at a track, the strap grown to hold it
proc flare::cells::hardened::strap_via {strap y} {
    namespace path ::flare::layout
    lassign $strap net x bottom top
    set centre [expr {$x + [rule cont] / 2}]
    set half [expr {[rule via1] / 2 + [rule via1_enclosure]}]
    set end [rule via1_land_end]
    rect m1 [expr {$centre - $half}] [expr {$y - $end}] [expr {$centre + $half}] [expr {$y + $end}]

    # a one-cut strap with its via would be under M1.d, so it grows down
    set top [expr {max($top, $y + $end)}]
    set bottom [expr {min($bottom, $y - $end, $top - $flare::cells::hardened::least_strap)}]
    rect m1 $x $bottom [expr {$x + [rule cont]}] $top
    via $centre $y
    return $centre
}

proc flare::cells::hardened::m2_line {y x0 x1} {
    namespace path ::flare::layout
    set half [expr {[rule m2_width] / 2}]
    set reach [expr {[rule via1] / 2 + [rule via1_end]}]
    rect m2 [expr {min($x0, $x1) - $reach}] [expr {$y - $half}] [expr {max($x0, $x1) + $reach}] [expr {$y + $half}]
}

# A net crosses the VSS rail on poly under it, from a Metal2 column below to one
# above. The platform's power grid drops via stacks onto the rail wherever a
# stripe crosses it, with Metal2 pads 0.145 um each side, so no cell Metal2 may
# cross the rail band.
proc flare::cells::hardened::rail_jumper {x y_low y_high} {
    namespace path ::flare::layout
    variable level
    set cut [expr {[rule cont] / 2}]
    set pad [expr {$cut + [rule poly_cont]}]
    set half [expr {[dict get $level jumper_width] / 2}]
    lassign [dict get $level jumper] below above
    set via [expr {[rule via1] / 2}]
    foreach y [list $below $above] {
        rect pc [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
        rect m1 [expr {$x - $half}] [expr {$y - [dict get $level jumper_pad]}] [expr {$x + $half}] [expr {$y + [dict get $level jumper_pad]}]
        rect v1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
    }
    rect poly [expr {$x - $pad}] [expr {$below - $pad}] [expr {$x + $pad}] [expr {$above + $pad}]

    # the columns end past their vias along their length, not across
    set column [expr {[rule m2_width] / 2}]
    set end [expr {$via + [rule via1_end]}]
    rect m2 [expr {$x - $column}] [expr {min($y_low, $below) - $column}] [expr {$x + $column}] [expr {$below + $end}]
    rect m2 [expr {$x - $column}] [expr {$above - $end}] [expr {$x + $column}] [expr {max($y_high, $above) + $column}]
}

# poly from the lower VDD rail to the upper one
proc flare::cells::hardened::vdd_join {x} {
    namespace path ::flare::layout
    variable level
    set cut [expr {[rule cont] / 2}]
    set pad [expr {$cut + [rule poly_cont]}]
    set low [dict get $level ns_gate]
    set high [expr {[rule double_height] - $low}]
    foreach y [list $low $high] {
        rect pc [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    }
    rect m1 [expr {$x - $cut}] 0 [expr {$x + $cut}] [expr {$low + $cut + [rule m1_endcap]}]
    rect m1 [expr {$x - $cut}] [expr {$high - $cut - [rule m1_endcap]}] [expr {$x + $cut}] [rule double_height]
    rect poly [expr {$x - $pad}] [expr {$low - $pad}] [expr {$x + $pad}] [expr {$high + $pad}]
}

# Tie spans less the room around poly that crosses the VSS rail; a piece too
# short for pSD.k is left out.
proc flare::cells::hardened::clear_ties {ties keepouts} {
    variable level
    set clear [dict get $level tie_clear]
    set least [dict get $level end_tie]
    set result {}
    foreach tie $ties {
        set pieces [list $tie]
        foreach x $keepouts {
            set next {}
            foreach piece $pieces {
                lassign $piece x0 x1
                if {$x + $clear <= $x0 || $x - $clear >= $x1} {
                    lappend next $piece
                    continue
                }
                lappend next [list $x0 [expr {$x - $clear}]] [list [expr {$x + $clear}] $x1]
            }
            set pieces $next
        }
        foreach piece $pieces {
            lassign $piece x0 x1
            if {$x1 - $x0 >= $least} {
                lappend result $piece
            }
        }
    }
    return $result
}

# a track from a spine at x to the via farthest along it, ending flush with the spine
proc flare::cells::hardened::m2_from_spine {y spine far} {
    namespace path ::flare::layout
    set half [expr {[rule m2_width] / 2}]
    set reach [expr {[rule via1] / 2 + [rule via1_end]}]
    if {$far > $spine} {
        rect m2 [expr {$spine - $half}] [expr {$y - $half}] [expr {$far + $reach}] [expr {$y + $half}]
    } else {
        rect m2 [expr {$far - $reach}] [expr {$y - $half}] [expr {$spine + $half}] [expr {$y + $half}]
    }
}

proc flare::cells::hardened::m2_column {x y0 y1} {
    namespace path ::flare::layout
    set half [expr {[rule m2_width] / 2}]
    rect m2 [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# Tracks of a band's nets: the named ones first, the rest inward. Returns
# the x of every via, by net.
proc flare::cells::hardened::route_band {straps group assigned skip} {
    set levels $assigned
    set order [lsort -unique [lmap strap $straps {lindex $strap 0}]]
    set free [lsearch -all -inline -not -exact [dict get $flare::cells::hardened::tracks $group] {}]
    foreach value [dict values $assigned] {
        set free [lsearch -all -inline -not -exact $free $value]
    }
    foreach net $order {
        if {$net in $skip || [dict exists $levels $net]} {
            continue
        }
        if {![llength $free]} {
            fail "no $group track left for $net"
        }
        dict set levels $net [lindex $free 0]
        set free [lrange $free 1 end]
    }
    set vias {}
    foreach strap $straps {
        set net [lindex $strap 0]
        if {$net in $skip} {
            continue
        }
        dict lappend vias $net [strap_via $strap [dict get $levels $net]]
    }
    dict for {net xs} $vias {
        dict set vias $net [list [dict get $levels $net] $xs]
    }
    return $vias
}

# one stage: rail devices over the island, the p-well beside them
# One stage, its island starting at island_left, the ring tie on the side
# of the p-well that ring_side names.
proc flare::cells::hardened::tile {stage island_left bus ring_side} {
    namespace path ::flare::layout
    variable widest
    set cut [rule cont]
    set output [dict get $stage output]
    set kp [dict get $stage kp]
    set kn [dict get $stage kn]
    set terminals {}

    # shared gates: P1 and N1 in the upper half, P2 in the island
    set count [fingers $stage [list P1 [dict get $widest p1] N1 [dict get $widest n1] P2 [dict get $widest island]]]
    set bands [dict create \
        p1 [list pdiff [level p1_top] top] \
        n1 [list ndiff [level n1_base] bottom] \
        island [list pdiff [level lower_top] top] \
        pwell [list ndiff [level lower_top] top]]
    set activ_left [expr {$island_left + [rule nwell_enclosure]}]
    set shared [place [chain [sequence $stage {p1 P1 n1 N1 island P2} $count]] $activ_left]
    set shared_right [right_edge $shared]

    # shunt fingers go on in the island alone
    set shunt_count [fingers [dict create prefix [dict get $stage prefix] PS [dict create 1 [dict get $stage PS]]] \
        [list PS [dict get $widest island]]]
    set last [lindex $shared end]
    set start [dict create island [dict get [lindex $last 1] island]]
    set shunt_items [chain [repeat [dict get $stage PS] island $shunt_count] $start]
    set shunt [place [lrange $shunt_items 1 end] [expr {[lindex $last 2] + $cut}]]
    if {[lindex $shunt_items 1 0] eq "break"} {
        set shunt [place $shunt_items [expr {[lindex $last 2] - [rule activ_cont]}]]
        set shunt [lrange $shunt 1 end]
    }

    # kp tie after the shunt
    set tie_left [expr {[right_edge $shunt] + [rule activ_space] + [rule ptap_nwell]}]
    set tie_right [expr {$tie_left + [rule activ_pad]}]
    set island_right [expr {$tie_right + [rule ntap_enclosure]}]

    # upper bands
    set straps_p1 [draw_band $shared p1 pdiff [level p1_top] top]
    set straps_n1 [draw_band $shared n1 ndiff [level n1_base] bottom]
    set island_items [concat $shared $shunt]
    set straps_island [draw_band $island_items island pdiff [level lower_top] top]

    # gates and their landings on the input tracks
    foreach item $shared {
        lassign $item kind element x
        if {$kind eq "gate"} {
            set net [dict get $element p1 gate]
            set y [dict get $bus $net]
            draw_gate $x $element $bands $y
            via $x $y
            dict lappend terminals $net $x
        }
    }

    # shunt gates reach the VSS rail with a poly contact under it
    foreach item $shunt {
        lassign $item kind element x
        if {$kind eq "gate"} {
            draw_gate $x $element $bands
            set half [expr {$cut / 2}]
            set pad [expr {$half + [rule poly_cont]}]
            set rail [expr {[rule row_height]}]
            rect poly [expr {$x - [rule poly_width] / 2}] [level lower_top] [expr {$x + [rule poly_width] / 2}] $rail
            rect poly [expr {$x - $pad}] [expr {$rail - $pad}] [expr {$x + $pad}] [expr {$rail + $pad}]
            rect pc [expr {$x - $half}] [expr {$rail - $half}] [expr {$x + $half}] [expr {$rail + $half}]
        }
    }

    # island well and its kp tie
    set island_bottom [level lower_top]
    foreach item $island_items {
        if {[lindex $item 0] eq "gate"} {
            set island_bottom [expr {min($island_bottom, [level lower_top] - [dict get [lindex $item 1] island width])}]
        }
    }
    set island_bottom [expr {$island_bottom - [rule nwell_enclosure]}]
    set island_top [expr {[level lower_top] + [rule nwell_enclosure]}]
    rect nwell $island_left $island_bottom $island_right $island_top
    set tie_bottom [expr {[level lower_top] - [level tie_height]}]
    rect nsd $tie_left $tie_bottom $tie_right [level lower_top]
    set tie_x [expr {$tie_left + [rule activ_cont]}]
    lappend straps_island [list $kp {*}[tie_cuts nsc $tie_x $tie_bottom [level lower_top]]]

    # rails reached by the source straps
    set top [rule double_height]
    foreach strap $straps_p1 {
        lassign $strap net x bottom
        if {$net eq "VDD"} {
            rect m1 $x $bottom [expr {$x + $cut}] $top
        }
    }
    foreach strap $straps_n1 {
        lassign $strap net x bottom top_end
        if {$net eq "VSS"} {
            rect m1 $x [rule row_height] [expr {$x + $cut}] $top_end
        }
    }

    # band tracks
    set p1_nets [route_band $straps_p1 p1 [dict create $kp [track p1 0]] {VDD}]
    set n1_nets [route_band $straps_n1 n1 [dict create $kn [track n1 0]] {VSS}]
    set island_nets [route_band $straps_island lower [dict create $output [track lower 0] $kp [track lower 2]] {}]

    # p-well beside the island
    set count_n [fingers $stage [list N2 [dict get $widest pwell]]]
    set ns_count [fingers [dict create prefix [dict get $stage prefix] NS [dict create 1 [dict get $stage NS]]] [list NS [dict get $widest pwell]]]
    set pwell_elements [concat [sequence $stage {pwell N2} $count_n] [repeat [dict get $stage NS] pwell $ns_count]]
    set buried_left [expr {max($island_right + [rule buried_nwell], $shared_right + [rule buried_nactiv])}]

    # The output crosses the gap in Metal1 under the kn spine, with the output pin
    # between them where a router's Via1 keeps M2.b from both.
    set cross_left [expr {$island_right + 150}]
    set pin_x [expr {$cross_left + 500}]
    set spine [expr {$cross_left + 1000}]
    set cross_right [expr {$spine + 460}]
    set buried_left [expr {max($buried_left, $cross_right + 400)}]
    set hole_left [expr {$buried_left + [rule buried_activ] - [rule ring_activ]}]
    set ptap_left [expr {$buried_left + [rule buried_activ]}]
    set ptap_right [expr {$ptap_left + [level ptap_width]}]
    set pwell_items [place [chain $pwell_elements] [expr {$ptap_right + [rule activ_space] + [rule ptap_nwell]}]]
    set straps_pwell [draw_band $pwell_items pwell ndiff [level lower_top] top]
    set pwell_right [right_edge $pwell_items]
    set pwell_bottom [level lower_top]
    foreach item $pwell_items {
        if {[lindex $item 0] eq "gate"} {
            set pwell_bottom [expr {min($pwell_bottom, [level lower_top] - [dict get [lindex $item 1] pwell width])}]
        }
    }

    # p tie for kn
    set tie_bottom [expr {[level lower_top] - [level tie_height]}]
    rect psd $ptap_left $tie_bottom $ptap_right [level lower_top]
    set tie_x [expr {$ptap_left + [rule activ_cont]}]
    lappend straps_pwell [list $kn {*}[tie_cuts psc $tie_x $tie_bottom [level lower_top]]]

    # ring, nBuLay and the isolated p-well
    set buried_right [expr {$pwell_right + [rule buried_activ]}]
    set hole_right [expr {$pwell_right + [rule ring_activ]}]
    set buried_bottom [expr {min($pwell_bottom, $tie_bottom) - [rule buried_activ]}]
    set buried_top [expr {[level lower_top] + [rule buried_activ]}]
    set hole_bottom [expr {min($pwell_bottom, $tie_bottom) - [rule ring_activ]}]
    set hole_top [expr {[level lower_top] + [rule ring_activ]}]
    rect dnwell $buried_left $buried_bottom $buried_right $buried_top
    rect nwell $buried_left $buried_bottom $buried_right $buried_top
    rect pwell $hole_left $hole_bottom $hole_right $hole_top

    # ring tie on the right bar, strapped down to the VDD rail
    if {$ring_side eq "right"} {
        set ring_x [expr {($hole_right + $buried_right) / 2 - $cut / 2}]
    } else {
        set ring_x [expr {($hole_left + $buried_left) / 2 - $cut / 2}]
    }
    set ring_bottom [expr {[level lower_top] - [level tie_height]}]
    rect nsd [expr {$ring_x - [rule activ_cont]}] $ring_bottom [expr {$ring_x + $cut + [rule activ_cont]}] [level lower_top]
    lassign [tie_cuts nsc $ring_x $ring_bottom [level lower_top]] x bottom top
    rect m1 $ring_x 0 [expr {$ring_x + $cut}] $top

    # p-well gates: N2 to the input tracks, NS to the ring tie's VDD strap
    foreach item $pwell_items {
        lassign $item kind element x
        if {$kind ne "gate"} {
            continue
        }
        set net [dict get $element pwell gate]
        if {$net eq "VDD"} {
            # the shunt's gate reaches the lower VDD rail past the input tracks
            set y [level ns_gate]
            draw_gate $x $element $bands
            set half [expr {$cut / 2}]
            set pad [expr {$half + [rule poly_cont]}]
            rect poly [expr {$x - [rule poly_width] / 2}] $y [expr {$x + [rule poly_width] / 2}] [level lower_top]
            rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
            rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
            rect m1 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$y + $half + [rule m1_endcap]}]
        } else {
            set y [dict get $bus $net]
            draw_gate $x $element $bands $y
            via $x $y
            dict lappend terminals $net $x
        }
    }
    set pwell_nets [route_band $straps_pwell lower [dict create $output [track lower 0] $kn [track lower 2]] {}]

    # tracks within the tile
    foreach nets [list $p1_nets $n1_nets $island_nets $pwell_nets] {
        dict for {net entry} $nets {
            lassign $entry y xs
            if {$net ni [list $kp $kn $output]} {
                m2_line $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            }
        }
    }

    # kp spine in the left margin, from the P1 band to the island under the VSS rail
    set kp_spine [expr {$island_left - 690}]
    lassign [dict get $p1_nets $kp] y_p1 xs_p1
    lassign [dict get $island_nets $kp] y_island xs_island
    m2_from_spine $y_p1 $kp_spine [tcl::mathfunc::max {*}$xs_p1]
    m2_from_spine $y_island $kp_spine [tcl::mathfunc::max {*}$xs_island]
    rail_jumper $kp_spine $y_island $y_p1

    # kn spine in the right gap, from the N1 band down to the p-well
    lassign [dict get $n1_nets $kn] y_n1 xs_n1
    lassign [dict get $pwell_nets $kn] y_pwell xs_pwell
    m2_from_spine $y_n1 $spine [tcl::mathfunc::min {*}$xs_n1]
    m2_from_spine $y_pwell $spine [tcl::mathfunc::max {*}$xs_pwell]
    rail_jumper $spine $y_pwell $y_n1

    # output across the gap in Metal1, below the kn spine's jumper
    lassign [dict get $island_nets $output] y_out xs_out
    lassign [dict get $pwell_nets $output] y_well xs_well
    set y_cross [track lower 1]
    set half [expr {[rule via1] / 2 + [rule via1_enclosure]}]
    set end [rule via1_land_end]
    m2_line $y_out [tcl::mathfunc::min {*}$xs_out] $cross_left
    m2_line $y_well $cross_right [tcl::mathfunc::max {*}$xs_well]
    foreach x [list $cross_left $cross_right] {
        via $x $y_out
        rect m1 [expr {$x - $half}] [expr {$y_cross - $half}] [expr {$x + $half}] [expr {$y_out + $end}]
    }
    rect m1 $cross_left [expr {$y_cross - $half}] $cross_right [expr {$y_cross + $half}]

    # output down to its input track
    if {[dict exists $bus $output]} {
        set y [dict get $bus $output]
        rect m1 [expr {$cross_left - $half}] $y [expr {$cross_left + $half}] $y_cross
        landing $cross_left $y
        via $cross_left $y
        dict lappend terminals $output $cross_left
    }

    dict create terminals $terminals \
        island [list $island_left $island_right] \
        island_rows [list $island_bottom $island_top] \
        buried [list $buried_left $buried_right] \
        rows [list $buried_bottom $buried_top] \
        hole [list $hole_left $hole_right] \
        hole_rows [list $hole_bottom $hole_top] \
        jumpers [list $kp_spine $spine] \
        output [list $output $pin_x $y_cross]
}

# Mirrors what a tile drew since the given counts about x = axis, with its edges
# and terminals.
proc flare::cells::hardened::mirror {result axis shape_count landing_count} {
    variable landings
    set shapes $::flare::layout::shapes
    set turned [lrange $shapes 0 $shape_count-1]
    foreach shape [lrange $shapes $shape_count end] {
        lassign $shape type x0 y0 x1 y1
        lappend turned [list $type [expr {$axis - $x1}] $y0 [expr {$axis - $x0}] $y1]
    }
    set ::flare::layout::shapes $turned
    set moved [lrange $landings 0 $landing_count-1]
    foreach entry [lrange $landings $landing_count end] {
        lassign $entry x y
        lappend moved [list [expr {$axis - $x}] $y]
    }
    set landings $moved
    foreach key {island buried hole} {
        lassign [dict get $result $key] left right
        dict set result $key [list [expr {$axis - $right}] [expr {$axis - $left}]]
    }
    set terminals {}
    dict for {net xs} [dict get $result terminals] {
        dict set terminals $net [lmap x $xs {expr {$axis - $x}}]
    }
    dict set result terminals $terminals
    lassign [dict get $result output] net x y
    dict set result output [list $net [expr {$axis - $x}] $y]
    dict set result jumpers [lmap x [dict get $result jumpers] {expr {$axis - $x}}]
    return $result
}

proc flare::cells::hardened::draw {params circuit} {
    namespace path ::flare::layout
    variable landings {}
    variable wells {}
    reset
    set cut [rule cont]
    set stages [stages $params $circuit]

    # an input track for every gate net
    set inputs {}
    foreach port [dict get $circuit ports] {
        if {[lindex $port 1] eq "input"} {
            lappend inputs [lindex $port 0]
        }
    }
    set nets $inputs
    foreach stage $stages {
        foreach role {P1} {
            dict for {index device} [dict get $stage $role] {
                if {[dict get $device g] ni $nets} {
                    lappend nets [dict get $device g]
                }
            }
        }
    }
    set bus {}
    set index 0
    foreach net $nets {
        dict set bus $net [track bus $index]
        incr index
    }

    # input pins at the left end of their tracks
    set terminals {}
    set x 560
    foreach net $inputs {
        set y [dict get $bus $net]
        set half [expr {[rule pin_width] / 2}]
        set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
        rect m1 {*}$box
        label $net m1 {*}$box input
        via $x $y
        dict lappend terminals $net $x
        incr x 640
    }

    # Stages left to right. A stage that shares its nBuLay with the one before is
    # mirrored, so that the two p-wells sit side by side in one ring with their
    # ring ties on the outer bars; the stage after it starts from its island.
    set shared {}
    set entry [dict get $flare::circuit::hardened_circuits [dict get $params circuit]]
    if {[dict exists $entry shared]} {
        set shared [dict get $entry shared]
    }
    set ties {}
    set outputs {}
    set results {}
    set count [llength $stages]
    for {set index 0} {$index < $count} {incr index} {
        set stage [lindex $stages $index]
        set prefix [dict get $stage prefix]
        set next [expr {$index + 1 < $count ? [dict get [lindex $stages $index+1] prefix] : ""}]
        set before [expr {$index > 0 ? [dict get [lindex $stages $index-1] prefix] : ""}]
        set mirrored [expr {[list $before $prefix] eq $shared}]
        set ring_side [expr {$mirrored || [list $prefix $next] eq $shared ? "left" : "right"}]
        set shape_count [llength $::flare::layout::shapes]
        set landing_count [llength $landings]
        if {$index == 0} {
            set island_left [expr {[rule kit_nwell_side] + [rule island_space]}]
            lappend ties [list 0 [expr {$island_left - [rule ptap_nwell]}]]
        } elseif {$mirrored} {
            set island_left 0
        } else {
            set previous [lindex $results end]
            if {[dict get $previous mirrored]} {
                set from [lindex [dict get $previous island] 1]
                set island_left [expr {$from + [rule island_space] + [level jumper_pair]}]
                set tie_left [expr {$from + [rule ptap_nwell]}]
            } else {
                set from [lindex [dict get $previous buried] 1]
                set island_left [expr {$from + [rule buried_nwell]}]
                set tie_left [expr {$from + [rule buried_pactiv]}]
            }
            lappend ties [list $tie_left [expr {$island_left - [rule ptap_nwell]}]]
        }
        set result [tile $stage $island_left $bus $ring_side]
        if {$mirrored} {
            set shared_hole [lindex [dict get [lindex $results end] hole] 1]
            set axis [expr {$shared_hole + [rule ring_width] + [lindex [dict get $result hole] 1]}]
            set result [mirror $result $axis $shape_count $landing_count]
        }
        dict set result mirrored $mirrored
        lappend results $result

        # well map points at the centres of the island and the p-well's hole
        foreach {net kind columns rows} [list \
                [dict get $stage kp] nwell island island_rows [dict get $stage kn] pwell hole hole_rows] {
            lassign [dict get $result $columns] left right
            lassign [dict get $result $rows] bottom top
            lappend wells [list $net $kind [expr {($left + $right) / 2}] [expr {($bottom + $top) / 2}]]
        }

        dict for {net xs} [dict get $result terminals] {
            dict lappend terminals $net {*}$xs
        }
        lappend outputs [dict get $result output]
    }

    # the cell ends past the last p-well with a tie that abuts the kit's
    set last [lindex $results end]
    if {[dict get $last mirrored]} {
        fail "the last stage cannot share its p-well with the one before"
    }
    set buried_right [lindex [dict get $last buried] 1]
    set site [rule site_width]
    set tie_left [expr {$buried_right + [rule buried_pactiv] + [level tie_clear]}]
    set right [expr {max($buried_right + [rule nwell_space] + [rule kit_nwell_side], $tie_left + [level end_tie])}]
    set width [expr {(($right + $site - 1) / $site) * $site}]
    lappend ties [list $tie_left $width]

    # The two VDD rails meet on poly in the right margin, under the power grid's
    # via stacks, so that the kit's deck sees one VDD on the cell alone.
    set join_x [expr {$buried_right + [rule buried_pactiv] / 2 + [level tie_clear] / 2}]
    vdd_join $join_x
    set keepouts [list $join_x]
    foreach result $results {
        lappend keepouts {*}[dict get $result jumpers]
    }

    # input tracks
    dict for {net xs} $terminals {
        if {[llength $xs] > 1} {
            m2_line [dict get $bus $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }

    # Landings on one track belong to one net, so close ones are joined to keep M1.b.
    set wide [expr {[rule via1_pad] / 2}]
    set half [expr {[rule via1] / 2 + [rule via1_enclosure]}]
    foreach y [lsort -unique -integer [lmap entry $landings {lindex $entry 1}]] {
        set xs [lsort -integer [lmap entry $landings {expr {[lindex $entry 1] == $y ? [lindex $entry 0] : [continue]}}]]
        foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] {
            if {$x1 - $x0 < 2 * $wide + [rule m1_space]} {
                rect m1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            }
        }
    }

    # output pins on the Metal1 crossing
    set ports {}
    foreach port [dict get $circuit ports] {
        dict set ports [lindex $port 0] [lindex $port 1]
    }
    foreach entry $outputs {
        lassign $entry net x y
        if {[dict exists $ports $net] && [dict get $ports $net] eq "output"} {
            set half [expr {[rule pin_width] / 2}]
            set box [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
            rect m1 {*}$box
            label $net m1 {*}$box output
        }
    }

    # rails, with VSS ties only in the margins left of each stage
    set rail [rule rail_half]
    set middle [rule row_height]
    set top [rule double_height]
    rect m1 0 -$rail $width $rail
    rect m1 0 [expr {$middle - $rail}] $width [expr {$middle + $rail}]
    rect m1 0 [expr {$top - $rail}] $width [expr {$top + $rail}]
    lassign [level ptap] y0 y1
    foreach tie [clear_ties $ties $keepouts] {
        lassign $tie x0 x1
        rect psd $x0 $y0 $x1 $y1
        grid_cuts psc $x0 $x1 $y0 $y1
    }
    # upper NWell across the cell as in a kit row, tied under the VDD rail on the site grid
    set over [rule nwell_overhang]
    rect nwell -$over [level nwell_base] [expr {$width + $over}] [level nwell_top]
    lassign [level ntap] y0 y1
    rect nsd 0 $y0 $width $y1
    grid_cuts nsc 0 $width $y0 $y1

    label VDD m1 0 -$rail $width $rail power
    label VDD m1 0 [expr {$top - $rail}] $width [expr {$top + $rail}] power
    label VSS m1 0 [expr {$middle - $rail}] $width [expr {$middle + $rail}] ground
    return $width
}

# The well map: NET KIND X Y in um for each isolated well the last draw made.
proc flare::cells::hardened::write_wells {path} {
    variable wells
    set channel [open $path w]
    fconfigure $channel -translation lf
    foreach well $wells {
        lassign $well net kind x y
        puts $channel [format "%s %s %.3f %.3f" $net $kind [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
    }
    close $channel
}
