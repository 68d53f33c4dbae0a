namespace eval flare::circuit {
    # flag latch presets, sizes in nm as {w l}
    variable latches {
        standard {
            clear      {500 130}
            keep_p     {150 1000}
            keep_n     {300 130}
            hold       {300 130}
            feedback_n {300 130}
            feedback_p {650 130}
            out_n      {500 130}
            out_p      {650 130}
        }
    }
    variable models {n sg13_lv_nmos p sg13_lv_pmos}

    # one unit of drive in nm, the devices of sg13g2_inv_1
    variable unit {n 740 p 1120}

    # hardened gates by circuit: pull-down expression, output and port order
    variable hardened_circuits {
        inverter {
            stages {{"" A Y}}
            ports {{A input} {Y output} {VDD inout} {VSS inout}}
        }
        majority {
            stages {{"" {A&B | B&C | A&C} Y}}
            ports {{A input} {B input} {C input} {Y output} {VDD inout} {VSS inout}}
        }
        loop {
            stages {{s1 Q QB} {s2 QB Q}}
            ports {{Q output} {QB output} {VDD inout} {VSS inout}}
        }
        alarm {
            stages {{first {SET | store & CLR_N} store_n} {second store_n store} {output store_n Q}}
            ports {{SET input} {CLR_N input} {Q output} {VDD inout} {VSS inout}}
            nets {store store_n}
            skewed first
            shared {first second}
        }
    }

    # island estimate in nm before any layout: the row template's island height,
    # NWell enclosure of p Activ (NW.c), the models' drain length, and the ring
    # that the kit's isolbox model adds to the inner p-well on each axis
    variable island {height 1200 enclosure 310 diffusion 340 ring 2100}
}

proc flare::circuit::device {name type drain gate source width length {body {}}} {
    variable models
    if {$body eq ""} {
        set body [expr {$type eq "n" ? "VSS" : "VDD"}]
    }
    dict create name $name model [dict get $models $type] \
        d $drain g $gate s $source b $body \
        w [flare::params::microns $width] l [flare::params::microns $length]
}

proc flare::circuit::latch_size {preset part} {
    variable latches
    if {![dict exists $latches $preset $part]} {
        error "circuit: latch preset $preset has no size for $part"
    }
    dict get $latches $preset $part
}

proc flare::circuit::build {params source} {
    set family [dict get $params family]
    set circuit [flare::circuit::$family $params]
    dict set circuit source $source
    return $circuit
}

proc flare::circuit::sensor {params} {
    set stages [dict get $params stages]
    set restore_w [dict get $params restore_w]
    set restore_l [dict get $params restore_l]
    set restore_n_l [dict get $params restore_n_l]
    set bias_l [dict get $params bias_l]
    set collect_w [dict get $params collect_w]
    set set_w [dict get $params set_w]
    set preset [dict get $params latch]
    set devices {}

    # restore gates on the rails, or on a mirror of one bias branch
    # A restore device with its gate on a rail must be long to be weak, and the charge in
    # its channel then follows the node it holds. A mirrored device carries the branch's
    # small current at a low overdrive, so it holds the node with little channel charge.
    if {$bias_l eq "rail"} {
        set gate_p VSS
        set gate_n VDD
    } else {
        set gate_p bias_p
        set gate_n bias_n
        lappend devices \
            [device MPM p bias_p bias_p VDD $restore_w $restore_l] \
            [device MNB n bias_p VDD bias_n $restore_w $bias_l] \
            [device MNM n bias_n bias_n VSS $restore_w $restore_n_l]
    }

    # string of stages starved on the side that holds the idle level
    # With TEST low an odd node idles high and an even node low. Only the device pair that
    # restores that level carries the restore device, so a hit is restored slowly while the
    # next stage still switches at full strength.
    set input TEST
    for {set k 1} {$k <= $stages} {incr k} {
        set node n$k
        if {$k % 2} {
            lappend devices \
                [device MPR$k p mp$k $gate_p VDD $restore_w $restore_l] \
                [device MPC$k p $node $input mp$k $collect_w 130] \
                [device MNC$k n $node $input VSS $collect_w 130]
        } else {
            lappend devices \
                [device MNR$k n mn$k $gate_n VSS $restore_w $restore_n_l] \
                [device MNC$k n $node $input mn$k $collect_w 130] \
                [device MPC$k p $node $input VDD $collect_w 130]
        }
        set input $node
    }

    # flag latch, set through the string, cleared by CLR_N
    # The n keeper holds a set flag through its own CLR_N device, so a clear does not fight
    # it and it can be strong enough that a hit on qb does not erase the flag.
    foreach part {clear keep_p keep_n hold feedback_n feedback_p out_n out_p} {
        lassign [latch_size $preset $part] width($part) length($part)
    }
    lappend devices \
        [device MNE n enable CLR_N VSS $set_w 130] \
        [device MNS n qb $input enable $set_w 130] \
        [device MPL p qb CLR_N VDD $width(clear) $length(clear)] \
        [device MPK p qb q VDD $width(keep_p) $length(keep_p)] \
        [device MNK n qb q hold $width(keep_n) $length(keep_n)] \
        [device MNH n hold CLR_N VSS $width(hold) $length(hold)] \
        [device MNF n q qb VSS $width(feedback_n) $length(feedback_n)] \
        [device MPF p q qb VDD $width(feedback_p) $length(feedback_p)] \
        [device MNO n FLAG qb VSS $width(out_n) $length(out_n)] \
        [device MPO p FLAG qb VDD $width(out_p) $length(out_p)]

    dict create cell [dict get $params cell] \
        ports {{TEST input} {CLR_N input} {FLAG output} {VDD inout} {VSS inout}} \
        devices $devices
}

# pull-down expressions

proc flare::circuit::fail_expression {expression reason} {
    return -code error -errorcode {FLARE CIRCUIT} "circuit: pull-down expression \"$expression\": $reason"
}

proc flare::circuit::tokens {expression} {
    set tokens {}
    set rest $expression
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest name]} {
            lappend tokens [list name $name]
            set rest [string range $rest [string length $name] end]
        } elseif {[string index $rest 0] in {& | ( )}} {
            lappend tokens [list [string index $rest 0]]
            set rest [string range $rest 1 end]
        } else {
            fail_expression $expression "\"[string index $rest 0]\" is not series-parallel (only &, |, parentheses and input names)"
        }
    }
    return $tokens
}

# Parses an expression of & and | over inputs into a tree of {and ...},
# {or ...} and {input NAME}. Negation has no place in one pull-down network.
proc flare::circuit::parse {expression inputs} {
    set tokens [tokens $expression]
    if {![llength $tokens]} {
        fail_expression $expression "names no input"
    }
    set position 0
    set tree [parse_sum $expression $tokens position]
    if {$position < [llength $tokens]} {
        fail_expression $expression "unexpected \"[lindex $tokens $position end]\""
    }
    foreach name [tree_inputs $tree] {
        if {$name ni $inputs} {
            fail_expression $expression "$name is not an input ([join $inputs {, }])"
        }
    }
    return $tree
}

# a chain of terms joined by | (a sum of products) or by & (a product of factors)
proc flare::circuit::parse_sum {expression tokens positionVar} {
    upvar 1 $positionVar position
    parse_chain $expression $tokens position | or parse_product
}

proc flare::circuit::parse_product {expression tokens positionVar} {
    upvar 1 $positionVar position
    parse_chain $expression $tokens position & and parse_factor
}

proc flare::circuit::parse_chain {expression tokens positionVar operator name next} {
    upvar 1 $positionVar position
    set parts [list [$next $expression $tokens position]]
    while {[lindex $tokens $position 0] eq $operator} {
        incr position
        lappend parts [$next $expression $tokens position]
    }
    if {[llength $parts] == 1} {
        return [lindex $parts 0]
    }
    return [list $name {*}$parts]
}

proc flare::circuit::parse_factor {expression tokens positionVar} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    incr position
    switch -- [lindex $token 0] {
        name {
            return [list input [lindex $token 1]]
        }
        ( {
            set tree [parse_sum $expression $tokens position]
            if {[lindex $tokens $position 0] ne ")"} {
                fail_expression $expression "unbalanced parentheses"
            }
            incr position
            return $tree
        }
        "" {
            fail_expression $expression "ends where an input name should follow"
        }
        default {
            fail_expression $expression "\"[lindex $token 0]\" where an input name should follow"
        }
    }
}

proc flare::circuit::tree_inputs {tree} {
    if {[lindex $tree 0] eq "input"} {
        return [list [lindex $tree 1]]
    }
    set names {}
    foreach part [lrange $tree 1 end] {
        lappend names {*}[tree_inputs $part]
    }
    return $names
}

# Edges {gate drain source} of a network between its drain and source
# sides. An n network puts an and in series, a p network is the dual.
proc flare::circuit::edges {tree type drain source stem countVar {series 0}} {
    upvar 1 $countVar count
    set operator [lindex $tree 0]
    if {$operator eq "input"} {
        return [list [list [lindex $tree 1] $drain $source $series]]
    }
    set parts [lrange $tree 1 end]
    set result {}
    if {($operator eq "and") == ($type eq "n")} {
        set from $drain
        set last [expr {[llength $parts] - 1}]
        foreach part $parts index [lsearch -all $parts *] {
            set to [expr {$index == $last ? $source : "$stem[incr count]"}]
            lappend result {*}[edges $part $type $from $to $stem count 1]
            set from $to
        }
    } else {
        foreach part $parts {
            lappend result {*}[edges $part $type $drain $source $stem count $series]
        }
    }
    return $result
}

# hardening transform

# Hardened gate of a pull-down expression in the bulk or triple-well
# variant (architecture, Isolated-well hardening). Sizes in nm: rail and
# isolated are factors of one unit, the shunts and P4 are given. Returns
# the devices and the isolated wells, each with its estimated size.
proc flare::circuit::harden {expression inputs output variant sizes {prefix {}}} {
    variable unit
    if {$variant ni {bulk triple}} {
        return -code error -errorcode {FLARE CIRCUIT} "circuit: variant $variant is neither bulk nor triple"
    }
    set tree [parse $expression $inputs]
    set net [expr {$prefix eq "" ? "" : "${prefix}_"}]
    set kp ${net}kp
    set kn ${net}kn
    set rail [dict get $sizes rail]
    set isolated [dict get $sizes isolated]
    set minimum 130
    set p_length [expr {[dict exists $sizes p_l] ? [dict get $sizes p_l] : $minimum}]
    set n_series [expr {[dict exists $sizes n_series_l] ? [dict get $sizes n_series_l] : ""}]

    # rail devices, whose drains see the field
    set p1 [network $tree p P1 $prefix $kp VDD VDD [expr {$rail * [dict get $unit p]}] $p_length]
    set n1 [network $tree n N1 $prefix $kn VSS VSS [expr {$rail * [dict get $unit n]}] $minimum $n_series]

    # isolated pull-up and its shunt in the kp island
    set p2 [network $tree p P2 $prefix $output $kp $kp [expr {$isolated * [dict get $unit p]}] $p_length]
    set shunt_p [device M[name $prefix PS] p $output VSS $kp [dict get $sizes shunt_w] [dict get $sizes shunt_l] $kp]
    set devices [concat $p1 $p2 [list $shunt_p] $n1]
    set islands [list [island $kp nwell [concat $p2 [list $shunt_p]]]]

    if {$variant eq "bulk"} {
        # P4 passes the low from kn in its own well, driven by a plain gate
        set inb ${net}inb
        set pass [device M[name $prefix P4] p $kn $inb $output [dict get $sizes pass_w] $minimum $inb]
        set p5 [network $tree p P5 $prefix $inb VDD VDD [dict get $unit p] $minimum]
        set n5 [network $tree n N5 $prefix $inb VSS VSS [dict get $unit n] $minimum]
        lappend devices $pass {*}$p5 {*}$n5
        lappend islands [island $inb nwell [list $pass]]
    } else {
        # isolated pull-down and its shunt in a p-well over nBuLay
        set n2 [network $tree n N2 $prefix $output $kn $kn [expr {$isolated * [dict get $unit n]}] $minimum $n_series]
        set shunt_n [device M[name $prefix NS] n $output VDD $kn [dict get $sizes n_shunt_w] [dict get $sizes n_shunt_l] $kn]
        lappend devices {*}$n2 $shunt_n
        lappend islands [island $kn pwell [concat $n2 [list $shunt_n]]]
    }
    dict create devices $devices islands $islands
}

# device name of a role in a stage: P1, or S1_P1 in stage s1
proc flare::circuit::name {prefix role} {
    if {$prefix eq ""} {
        return $role
    }
    return "[string toupper $prefix]_$role"
}

# one network of a role, its devices numbered and its inner nets named by role
# Devices in a series path take series_length when one is given.
proc flare::circuit::network {tree type role prefix drain source body width length {series_length {}}} {
    set net [expr {$prefix eq "" ? "" : "${prefix}_"}]
    set count 0
    set devices {}
    set index 0
    foreach edge [edges $tree $type $drain $source "${net}[string tolower $role]_" count] {
        lassign $edge gate from to series
        set size [expr {$series && $series_length ne "" ? $series_length : $length}]
        lappend devices [device M[name $prefix $role]_[incr index] $type $from $gate $to $width $size $body]
    }
    return $devices
}

# Size of an isolated well before layout: devices side by side in the
# row template's island, each folded to the Activ height the enclosure
# leaves, and the isolbox ring around a p-well.
proc flare::circuit::island {net kind devices} {
    variable island
    set height [dict get $island height]
    set enclosure [dict get $island enclosure]
    set diffusion [dict get $island diffusion]
    set activ [expr {$height - 2 * $enclosure}]
    set width [expr {2 * $enclosure}]
    set names {}
    foreach device $devices {
        set w [nanometres [dict get $device w]]
        set l [nanometres [dict get $device l]]
        set fingers [expr {($w + $activ - 1) / $activ}]
        incr width [expr {$fingers * ($l + $diffusion) + $diffusion}]
        lappend names [dict get $device name]
    }
    if {$kind eq "pwell"} {
        incr width [dict get $island ring]
        incr height [dict get $island ring]
    }
    dict create net $net kind $kind devices $names width $width length $height
}

proc flare::circuit::nanometres {microns} {
    expr {int(round($microns * 1000))}
}

proc flare::circuit::hardened_bulk {params} {
    hardened $params bulk
}

proc flare::circuit::hardened_triple {params} {
    hardened $params triple
}

# the drawn hardened cells, triple-well
proc flare::circuit::hardened {params {variant triple}} {
    variable hardened_circuits
    set circuit [dict get $params circuit]
    set entry [dict get $hardened_circuits $circuit]
    set sizes [dict filter $params key rail isolated shunt_w shunt_l pass_w n_shunt_w n_shunt_l]
    set inputs {}
    foreach port [dict get $entry ports] {
        if {[lindex $port 0] ni {VDD VSS}} {
            lappend inputs [lindex $port 0]
        }
    }
    if {[dict exists $entry nets]} {
        lappend inputs {*}[dict get $entry nets]
    }
    set devices {}
    set islands {}
    foreach stage [dict get $entry stages] {
        lassign $stage prefix expression output
        set stage_sizes $sizes

        # The stage whose output must power up low gets its own lengths. In the
        # kit's models a longer n device leaks more near threshold, so longer
        # series n devices pull that output low on a slow ramp.
        if {[dict exists $entry skewed] && [dict get $entry skewed] eq $prefix} {
            dict set stage_sizes p_l [dict get $params skew_p_l]
            dict set stage_sizes n_series_l [dict get $params skew_n_l]
        }
        set gate [harden $expression $inputs $output $variant $stage_sizes $prefix]
        lappend devices {*}[dict get $gate devices]
        lappend islands {*}[dict get $gate islands]
    }
    dict create cell [dict get $params cell] \
        ports [dict get $entry ports] \
        devices $devices islands $islands \
        stages [dict get $entry stages]
}
