namespace eval flare::layout {
    # shapes are {type x0 y0 x1 y1} in nm, in Magic's layer names
    variable shapes {}
    variable labels {}
    variable slots {}
    variable order {}
}

proc flare::layout::reset {} {
    variable shapes {}
    variable labels {}
    variable slots {}
    variable order {}
}

proc flare::layout::rule {name} {
    flare::rules::get $name
}

proc flare::layout::rect {type x0 y0 x1 y1} {
    variable shapes
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "layout: empty $type rectangle $x0 $y0 $x1 $y1"
    }
    lappend shapes [list $type $x0 $y0 $x1 $y1]
}

proc flare::layout::label {name type x0 y0 x1 y1 use} {
    variable labels
    lappend labels [list $name $type $x0 $y0 $x1 $y1 $use]
}

# slots

# A slot is one column of the row. Each band (n and p) holds one of:
#   {contact NET}  a contact column on NET
#   {gate WIDTH}   a gate of the given channel width
#   gap            uncontacted diffusion between two gates
#   through        diffusion passing under the slot
#   none           no diffusion
proc flare::layout::slot {name width n p {extra {}}} {
    variable slots
    variable order
    set left [next_left]
    set entry [dict create left $left right [expr {$left + $width}] n $n p $p]
    dict for {key value} $extra {
        dict set entry $key $value
    }
    dict set slots $name $entry
    lappend order $name
    return $name
}

# contact column: diffusion edge or gate before, the cut, gate or edge after
proc flare::layout::contact_slot {name n p before after} {
    set width [expr {$before + [rule cont] + $after}]
    set roles {}
    foreach net [list $n $p] {
        lappend roles [expr {$net eq "" ? "none" : [list contact $net]}]
    }
    slot $name $width {*}$roles [dict create cont [expr {[next_left] + $before}]]
}

proc flare::layout::next_left {} {
    variable slots
    variable order
    if {[llength $order]} {
        return [dict get $slots [lindex $order end] right]
    }
    return [rule edge_activ]
}

proc flare::layout::change {name key value} {
    variable slots
    if {![dict exists $slots $name]} {
        error "layout: no slot $name"
    }
    dict set slots $name $key $value
}

proc flare::layout::get {name key} {
    variable slots
    if {![dict exists $slots $name $key]} {
        error "layout: slot $name has no $key"
    }
    dict get $slots $name $key
}

proc flare::layout::centre {name} {
    expr {([get $name left] + [get $name right]) / 2}
}

proc flare::layout::role {name band} {
    lindex [get $name $band] 0
}

# diffusion

proc flare::layout::band_range {band height} {
    if {$band eq "n"} {
        set base [rule nmos_base]
        return [list $base [expr {$base + $height}]]
    }
    set base [rule pmos_base]
    return [list [expr {$base - $height}] $base]
}

# nearest gate width in a band, looking past slots that diffusion runs through
proc flare::layout::neighbour_width {index band step} {
    variable order
    for {set i [expr {$index + $step}]} {$i >= 0 && $i < [llength $order]} {incr i $step} {
        set value [get [lindex $order $i] $band]
        switch -- [lindex $value 0] {
            gate {return [lindex $value 1]}
            through {continue}
            default {return 0}
        }
    }
    return 0
}

proc flare::layout::pad_height {index band} {
    set height [rule activ_pad]
    foreach step {-1 1} {
        set width [neighbour_width $index $band $step]
        if {$width > $height} {
            set height $width
        }
    }
    return $height
}

# the diffusion edge facing a gate: a contact pad edge, or the far side of a gap
proc flare::layout::diffusion_edge {index band step} {
    variable order
    for {set i [expr {$index + $step}]} {$i >= 0 && $i < [llength $order]} {incr i $step} {
        set name [lindex $order $i]
        switch -- [role $name $band] {
            through {continue}
            contact {
                set cont [get $name cont]
                if {$step < 0} {
                    return [expr {$cont + [rule cont] + [rule activ_cont]}]
                }
                return [expr {$cont - [rule activ_cont]}]
            }
            gap {
                return [get $name [expr {$step < 0 ? "right" : "left"}]]
            }
            default {
                error "layout: gate in band $band at [lindex $order [expr {$i - $step}]] has no diffusion on one side"
            }
        }
    }
    error "layout: gate in band $band runs off the row"
}

proc flare::layout::diffusion {band} {
    variable order
    set type [expr {$band eq "n" ? "ndiff" : "pdiff"}]
    set count [llength $order]
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $order $index]
        set value [get $name $band]
        switch -- [lindex $value 0] {
            contact {
                set cont [get $name cont]
                lassign [band_range $band [pad_height $index $band]] y0 y1
                set x0 [expr {$cont - [rule activ_cont]}]
                set x1 [expr {$cont + [rule cont] + [rule activ_cont]}]
                rect $type $x0 $y0 $x1 $y1
            }
            gate {
                set width [lindex $value 1]
                lassign [band_range $band $width] y0 y1
                set x0 [diffusion_edge $index $band -1]
                set x1 [diffusion_edge $index $band 1]
                rect $type $x0 $y0 $x1 $y1
            }
            gap {
                set left [neighbour_width $index $band -1]
                set right [neighbour_width $index $band 1]
                set x0 [get $name left]
                set x1 [get $name right]
                set jog [rule poly_activ]
                lassign [band_range $band [expr {min($left, $right)}]] y0 y1
                rect $type $x0 $y0 $x1 $y1
                if {$left > $right} {
                    lassign [band_range $band $left] y0 y1
                    rect $type $x0 $y0 [expr {$x1 - $jog}] $y1
                } elseif {$right > $left} {
                    lassign [band_range $band $right] y0 y1
                    rect $type [expr {$x0 + $jog}] $y0 $x1 $y1
                }
            }
        }
    }
}

# contacts and their metal

proc flare::layout::cut_rows {index band} {
    set height [pad_height $index $band]
    set pitch [expr {[rule cont] + [rule cont_space]}]
    set count [expr {1 + ($height - [rule activ_pad]) / $pitch}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        if {$band eq "n"} {
            set y0 [expr {[rule nmos_base] + [rule activ_cont] + $i * $pitch}]
        } else {
            set y0 [expr {[rule pmos_base] - [rule activ_cont] - [rule cont] - $i * $pitch}]
        }
        lappend rows $y0
    }
    return [lsort -integer $rows]
}

proc flare::layout::contacts {} {
    variable order
    variable slots
    set count [llength $order]
    for {set index 0} {$index < $count} {incr index} {
        set name [lindex $order $index]
        foreach band {n p} type {ndiffc pdiffc} {
            if {[role $name $band] ne "contact"} {
                continue
            }
            set cont [get $name cont]
            set rows [cut_rows $index $band]
            foreach y0 $rows {
                rect $type $cont $y0 [expr {$cont + [rule cont]}] [expr {$y0 + [rule cont]}]
            }
            set bottom [expr {[lindex $rows 0] - [rule m1_endcap]}]
            set top [expr {[lindex $rows end] + [rule cont] + [rule m1_endcap]}]
            rect m1 $cont $bottom [expr {$cont + [rule cont]}] $top
            dict set slots $name m1$band [list $bottom $top]
        }
    }
}

# metal routes

proc flare::layout::to_rail {name band {reach {}}} {
    set cont [get $name cont]
    lassign [get $name m1$band] bottom top
    if {$band eq "n"} {
        set top [expr {$reach eq "" ? $top : max($top, $reach)}]
        rect m1 $cont 0 [expr {$cont + [rule cont]}] $top
    } else {
        set bottom [expr {$reach eq "" ? $bottom : min($bottom, $reach)}]
        rect m1 $cont $bottom [expr {$cont + [rule cont]}] [rule row_height]
    }
}

# metal from a contact column to a height between the bands
proc flare::layout::reach {name band y} {
    set cont [get $name cont]
    lassign [get $name m1$band] bottom top
    set half [expr {[rule m1_width] / 2}]
    if {$band eq "n"} {
        rect m1 $cont $bottom [expr {$cont + [rule cont]}] [expr {$y + $half}]
    } else {
        rect m1 $cont [expr {$y - $half}] [expr {$cont + [rule cont]}] $top
    }
}

# a via from metal 1 up to a metal 2 line on a track, ends along the line
# The Metal1 pad is wide enough for M1.d on its own.
proc flare::layout::via {x track} {
    set y [flare::rules::track $track]
    set half [expr {[rule via1] / 2}]
    set side [expr {$half + [rule via1_end]}]
    set edge [expr {$half + [rule via1_enclosure]}]
    set pad [expr {[rule via1_pad] / 2}]
    rect m1 [expr {$x - $pad}] [expr {$y - $edge}] [expr {$x + $pad}] [expr {$y + $edge}]
    rect m2 [expr {$x - $side}] [expr {$y - $half}] [expr {$x + $side}] [expr {$y + $half}]
    rect v1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc flare::layout::line {track x0 x1} {
    set y [flare::rules::track $track]
    set half [expr {[rule m2_width] / 2}]
    rect m2 [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

proc flare::layout::strap {name {widen 0}} {
    set cont [get $name cont]
    set bottom [lindex [get $name m1n] 0]
    set top [lindex [get $name m1p] 1]
    rect m1 [expr {$cont - $widen}] $bottom [expr {$cont + [rule cont] + $widen}] $top
    return [list [expr {$cont - $widen}] $bottom [expr {$cont + [rule cont] + $widen}] $top]
}

proc flare::layout::wire {track x0 x1} {
    set y [flare::rules::track $track]
    set half [expr {[rule m1_width] / 2}]
    rect m1 [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# poly

proc flare::layout::gate_poly {name bottom top} {
    rect poly [get $name left] $bottom [get $name right] $top
}

proc flare::layout::poly_span {name} {
    set bottom ""
    set top ""
    if {[role $name n] eq "gate"} {
        set bottom [expr {[rule nmos_base] - [rule endcap]}]
    }
    if {[role $name p] eq "gate"} {
        set top [expr {[rule pmos_base] + [rule endcap]}]
    }
    list $bottom $top
}

# gate contact on a track: poly pad, cut and a metal landing
proc flare::layout::gate_contact {name track {x ""}} {
    if {$x eq ""} {
        set x [centre $name]
    }
    set y [flare::rules::track $track]
    set half [expr {[rule cont] / 2}]
    set pad [expr {$half + [rule poly_cont]}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect m1 [expr {$x - $half - [rule m1_endcap]}] [expr {$y - $half}] \
        [expr {$x + $half + [rule m1_endcap]}] [expr {$y + $half}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    return $x
}

# input pin over a gate contact, wide enough for a via from above
proc flare::layout::pin {name left track below above} {
    set y [flare::rules::track $track]
    set box [list $left [expr {$y - $below}] [expr {$left + [rule pin_width]}] [expr {$y + $above}]]
    rect m1 {*}$box
    label $name m1 {*}$box input
}

# poly column of a gate slot from its band end caps to its contact
proc flare::layout::gate_column {name track {x ""}} {
    lassign [poly_span $name] bottom top
    set y [flare::rules::track $track]
    set pad [expr {[rule cont] / 2 + [rule poly_cont]}]
    if {$bottom eq ""} {
        set bottom [expr {$y - $pad}]
    }
    if {$top eq ""} {
        set top [expr {$y + $pad}]
    }
    gate_poly $name $bottom $top
    gate_contact $name $track $x
}

# row template

proc flare::layout::row {width} {
    set height [rule row_height]
    set rail [rule rail_half]
    set tie [rule tie_half]
    set over [rule nwell_overhang]

    # rails and ties
    rect m1 0 -$rail $width $rail
    rect m1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]
    rect psd 0 -$tie $width $tie
    rect nsd 0 [expr {$height - $tie}] $width [expr {$height + $tie}]
    rect nwell -$over [rule nwell_bottom] [expr {$width + $over}] [rule nwell_top]

    # tie contacts every site
    set half [expr {[rule cont] / 2}]
    for {set x [rule tie_offset]} {$x + [rule cont] <= $width} {incr x [rule tie_pitch]} {
        rect psc $x -$half [expr {$x + [rule cont]}] $half
        rect nsc $x [expr {$height - $half}] [expr {$x + [rule cont]}] [expr {$height + $half}]
    }

    label VDD m1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] power
    label VSS m1 0 -$rail $width $rail ground
}

# cell width: whole sites past the last slot and the edge margin
proc flare::layout::cell_width {} {
    variable order
    set last [lindex $order end]
    set right [expr {[get $last right] + [rule edge_activ]}]
    set site [rule site_width]
    expr {(($right + $site - 1) / $site) * $site}
}

# painting inside Magic

proc flare::layout::micron {nm} {
    format %.3fum [expr {$nm / 1000.0}]
}

proc flare::layout::paint_order {} {
    list dnwell nwell pwell psd nsd ndiff pdiff poly m1 m2 ndiffc pdiffc pc psc nsc v1
}

proc flare::layout::paint {cell width ports {height {}}} {
    if {$height eq ""} {
        set height [rule row_height]
    }
    variable shapes
    variable labels
    foreach type [paint_order] {
        foreach shape $shapes {
            lassign $shape kind x0 y0 x1 y1
            if {$kind ne $type} {
                continue
            }
            magic::box [micron $x0] [micron $y0] [micron $x1] [micron $y1]
            magic::paint $type
        }
    }
    foreach shape $shapes {
        if {[lindex $shape 0] ni [paint_order]} {
            error "layout: no paint order for [lindex $shape 0]"
        }
    }

    # ports numbered in the circuit's order, which the LEF and the extraction follow
    foreach entry $labels {
        lassign $entry name type x0 y0 x1 y1 use
        set index [expr {[lsearch -exact $ports $name] + 1}]
        if {$index == 0} {
            error "layout: label $name is no port of $cell"
        }
        magic::box [micron $x0] [micron $y0] [micron $x1] [micron $y1]
        magic::label $name c $type
        magic::port make $index
        switch -- $use {
            power {magic::port use power; magic::port class inout; magic::port shape abutment}
            ground {magic::port use ground; magic::port class inout; magic::port shape abutment}
            input {magic::port use signal; magic::port class input}
            output {magic::port use signal; magic::port class output}
        }
    }

    foreach port $ports {
        if {[lsearch -exact -index 0 $labels $port] < 0} {
            error "layout: port $port of $cell has no label"
        }
    }

    magic::box 0um 0um [micron $width] [micron $height]
    magic::property FIXED_BBOX [magic::box values]
    magic::property LEFclass CORE
    magic::property LEFsite CoreSite
    magic::property LEFsymmetry "X Y"
}
