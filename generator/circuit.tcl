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
}

proc flare::circuit::device {name type drain gate source width length} {
    variable models
    set body [expr {$type eq "n" ? "VSS" : "VDD"}]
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
