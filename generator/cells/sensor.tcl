namespace eval flare::cells::sensor {}

# a device's width or length from the circuit, in nm
proc flare::cells::sensor::size_of {circuit device key} {
    foreach entry [dict get $circuit devices] {
        if {[dict get $entry name] eq $device} {
            return [nm [dict get $entry $key]]
        }
    }
    error "sensor: no device $device"
}

proc flare::cells::sensor::nm {microns} {
    expr {int(round($microns * 1000))}
}

proc flare::cells::sensor::draw {params circuit} {
    namespace path ::flare::layout
    reset
    set gate [rule cont_gate]
    set wired [rule cont_gate_wire]
    set edge [rule activ_cont]
    set stages [dict get $params stages]
    set half [expr {[rule m1_width] / 2}]

    # string stages: rail contact, restore gate, mid column, input gate, node
    # Odd stages restore through the p side and even stages through the n side.
    for {set k 1} {$k <= $stages} {incr k} {
        set restore [expr {$k % 2 ? "MPR$k" : "MNR$k"}]
        set restore_w [size_of $circuit $restore w]
        set restore_l [size_of $circuit $restore l]
        set collect_w [size_of $circuit MNC$k w]
        if {$k > 1} {
            slot break$k [rule activ_space] none none
        }
        if {$k % 2} {
            contact_slot rail$k "" VDD $edge $gate
            slot restore$k $restore_l none [list gate $restore_w]
            contact_slot mid$k VSS "" $gate $gate
            change mid$k p gap
        } else {
            contact_slot rail$k VSS "" $edge $gate
            slot restore$k $restore_l [list gate $restore_w] none
            contact_slot mid$k "" VDD $gate $gate
            change mid$k n gap
        }
        slot input$k [rule poly_width] [list gate $collect_w] [list gate $collect_w]
        contact_slot node$k n$k n$k $gate $edge
    }

    # flag latch
    set set_w [size_of $circuit MNS w]
    set clear_w [size_of $circuit MPL w]
    set keep_w [size_of $circuit MNK w]
    set keep_l [size_of $circuit MNK l]
    set feedback_nw [size_of $circuit MNF w]
    set feedback_pw [size_of $circuit MPF w]
    set out_nw [size_of $circuit MNO w]
    set out_pw [size_of $circuit MPO w]
    slot latch_break [rule activ_space] none none
    contact_slot rail_left VSS VDD $edge $gate
    slot clear [rule poly_width] [list gate $set_w] [list gate $clear_w]
    slot enable [rule gate_pad_space] gap through
    slot set [rule poly_width] [list gate $set_w] through
    contact_slot storage qb qb $wired $gate
    slot keep $keep_l [list gate $keep_w] [list gate $keep_w]
    contact_slot rail_middle VSS VDD $gate $gate
    slot feedback [rule poly_width] [list gate $feedback_nw] [list gate $feedback_pw]
    contact_slot held q q $wired $edge
    slot out_break [rule activ_space] none none
    contact_slot flag FLAG FLAG $edge $gate
    slot output [rule poly_width] [list gate $out_nw] [list gate $out_pw]
    contact_slot rail_right VSS VDD $gate $edge

    # stretch the last column to the cell edge so its pSD meets the neighbour's
    set width [cell_width]
    change rail_right extend [expr {$width - [rule edge_activ]}]

    diffusion n
    diffusion p
    contacts
    row $width

    # string wiring
    set previous ""
    for {set k 1} {$k <= $stages} {incr k} {
        if {$k % 2} {
            # restore p gate to VSS through the mid column's tie
            to_rail rail$k p
            set x [expr {min([centre restore$k], [get restore$k right] - 150)}]
            gate_column restore$k 1 $x
            to_rail mid$k n [expr {[flare::rules::track 1] + $half}]
            wire 1 $x [expr {[get mid$k cont] + [rule cont]}]
        } else {
            # restore n gate to VDD through the mid column's tie
            to_rail rail$k n
            set x [expr {min([centre restore$k], [get restore$k right] - 150)}]
            gate_column restore$k 4 $x
            to_rail mid$k p [expr {[flare::rules::track 4] - $half}]
            wire 4 $x [expr {[get mid$k cont] + [rule cont]}]
        }

        # input gate and the wire from the previous node
        # The contact sits left of the gate, so the landing keeps M1.b from the node strap
        # without widening the node's diffusion.
        set x [expr {[get input$k left] - [rule input_offset]}]
        gate_column input$k 2 $x
        strap node$k

        # the TEST pin grows upwards, away from the restore p landing on track 1
        if {$previous eq ""} {
            pin TEST $x 2 $half 440
        } else {
            wire 2 [get $previous cont] $x
        }
        set previous node$k
    }

    # latch wiring
    to_rail rail_left n
    to_rail rail_left p
    to_rail rail_middle n
    to_rail rail_middle p
    to_rail rail_right n
    to_rail rail_right p

    gate_column clear 2
    pin CLR_N [centre clear] 2 260 260

    # the set wire runs above the clear pin
    gate_column set 4
    wire 4 [get $previous cont] [centre set]

    strap storage
    gate_column keep 4
    gate_column feedback 2
    wire 2 [get storage cont] [centre feedback]

    strap held
    wire 4 [get held cont] [centre keep]

    # output gate shares the storage node through a poly bridge
    lassign [poly_span output] bottom top
    gate_poly output $bottom $top
    set y [flare::rules::track 2]
    rect poly [centre feedback] [expr {$y - 100}] [get output right] [expr {$y + 100}]

    set pin [strap flag 50]
    label FLAG m1 {*}$pin output

    return $width
}
