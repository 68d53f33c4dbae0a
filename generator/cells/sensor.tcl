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

proc flare::cells::sensor::has {circuit device} {
    foreach entry [dict get $circuit devices] {
        if {[dict get $entry name] eq $device} {
            return 1
        }
    }
    return 0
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
    set pad [expr {[rule cont] / 2 + [rule poly_cont]}]

    # bias branch: n diode, bias device, p diode
    set mirror [has $circuit MPM]
    if {$mirror} {
        set bias_w [size_of $circuit MNB w]
        contact_slot bias_ground VSS "" $edge $gate
        slot bias_diode_n [size_of $circuit MNM l] [list gate $bias_w] none
        set bias_l [size_of $circuit MNB l]

        # a short bias device would bring its gate landing within M1.b of the bias_n via
        set clear [expr {[rule via1_pad] / 2 + [rule m1_space] + [rule m1_endcap] + $pad}]
        contact_slot bias_n bias_n "" $gate [expr {max($gate, $clear - $bias_l)}]
        slot bias_source $bias_l [list gate $bias_w] none
        contact_slot bias_supply bias_p VDD $gate $gate
        slot bias_diode_p [size_of $circuit MPM l] none [list gate $bias_w]
        contact_slot bias_p "" bias_p $gate $edge
        slot bias_break [rule activ_space] none none
    }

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
    foreach device {MNS MPL MPK MNK MNH MNF MPF MNO MPO} {
        set device_width($device) [size_of $circuit $device w]
        set device_length($device) [size_of $circuit $device l]
    }
    slot latch_break [rule activ_space] none none
    contact_slot rail_left VSS VDD $edge $gate
    slot clear [rule poly_width] [list gate $device_width(MNS)] [list gate $device_width(MPL)]
    slot enable [rule gate_pad_space] gap through
    slot set [rule poly_width] [list gate $device_width(MNS)] through
    contact_slot storage qb qb [rule cont_gate_bridge] [rule cont_gate_pad]
    slot keep_p $device_length(MPK) through [list gate $device_width(MPK)]
    slot keep_n $device_length(MNK) [list gate $device_width(MNK)] through
    slot hold_gap [rule gate_pad_space] gap through
    slot hold $device_length(MNH) [list gate $device_width(MNH)] through
    contact_slot rail_middle VSS VDD $gate $gate
    slot feedback $device_length(MNF) [list gate $device_width(MNF)] [list gate $device_width(MPF)]
    contact_slot held q q $wired $edge
    slot out_break [rule activ_space] none none
    contact_slot flag FLAG FLAG $edge $gate
    slot output $device_length(MNO) [list gate $device_width(MNO)] [list gate $device_width(MPO)]
    contact_slot rail_right VSS VDD $gate $edge

    set width [cell_width]

    diffusion n
    diffusion p
    contacts
    row $width

    # bias branch wiring
    # The bias nets reach the restore gates on metal 2, which passes over the node
    # straps, as the kit's sg13g2_sdfbbp_1 carries one net on metal 2.
    if {$mirror} {
        to_rail bias_ground n
        set x [expr {min([centre bias_diode_n], [get bias_diode_n right] - $pad)}]
        gate_column bias_diode_n 1 $x
        reach bias_n n [flare::rules::track 4]
        wire 1 $x [expr {[get bias_n cont] + [rule cont]}]
        set bias_n_x [expr {[get bias_n cont] + [rule cont] / 2}]
        via $bias_n_x 4

        set x [expr {[get bias_source right] - $pad}]
        gate_column bias_source 3 $x
        to_rail bias_supply p [expr {[flare::rules::track 3] - $half}]
        wire 3 $x [expr {[get bias_supply cont] + [rule cont]}]

        reach bias_supply n [flare::rules::track 2]
        gate_column bias_diode_p 2 [centre bias_diode_p]
        reach bias_p p [flare::rules::track 1]
        wire 2 [get bias_supply cont] [expr {[get bias_p cont] + [rule cont]}]
        set bias_p_x [expr {[get bias_p cont] + [rule cont] / 2}]
        via $bias_p_x 1

        # fill the notch between the via pad and the track 2 wire of the same net
        set y0 [flare::rules::track 1]
        set y1 [flare::rules::track 2]
        rect m1 [expr {$bias_p_x - [rule via1_pad] / 2}] $y0 [expr {$bias_p_x + [rule via1_pad] / 2}] $y1
        set reach_p $bias_p_x
        set reach_n $bias_n_x
    }

    # string wiring
    set previous ""
    for {set k 1} {$k <= $stages} {incr k} {
        if {$mirror} {
            set x [expr {min([centre restore$k], [get restore$k right] - $pad)}]
            if {$k % 2} {
                to_rail rail$k p
                to_rail mid$k n
                gate_column restore$k 1 $x
                via $x 1
                set reach_p $x
            } else {
                to_rail rail$k n
                to_rail mid$k p
                gate_column restore$k 4 $x
                via $x 4
                set reach_n $x
            }
        } elseif {$k % 2} {
            # restore p gate to VSS through the mid column's tie
            to_rail rail$k p
            set x [expr {min([centre restore$k], [get restore$k right] - $pad)}]
            gate_column restore$k 1 $x
            to_rail mid$k n [expr {[flare::rules::track 1] + $half}]
            wire 1 $x [expr {[get mid$k cont] + [rule cont]}]
        } else {
            # restore n gate to VDD through the mid column's tie
            to_rail rail$k n
            set x [expr {min([centre restore$k], [get restore$k right] - $pad)}]
            gate_column restore$k 4 $x
            to_rail mid$k p [expr {[flare::rules::track 4] - $half}]
            wire 4 $x [expr {[get mid$k cont] + [rule cont]}]
        }

        # input gate and the wire from the previous node
        # The contact sits left of the gate, so the landing keeps M1.b from the node strap
        # without widening the node's diffusion. In a mirrored string the wire into a later
        # odd stage runs on track 3, because its restore via on track 1 is too tall for
        # M1.b below track 2.
        set x [expr {[get input$k left] - [rule input_offset]}]
        set track [expr {$mirror && $k > 1 && $k % 2 ? 3 : 2}]
        gate_column input$k $track $x
        strap node$k

        # The TEST pin ends on the right with the contact's landing, clear of the node strap,
        # and grows left and upwards, away from the restore p landing on track 1.
        if {$previous eq ""} {
            set right [expr {$x + [rule cont] / 2 + [rule m1_endcap]}]
            pin TEST [expr {$right - [rule pin_width]}] 2 $half 440
        } else {
            wire $track [get $previous cont] $x
        }
        set previous node$k
    }

    if {$mirror} {
        line 1 $bias_p_x $reach_p
        line 4 $bias_n_x $reach_n
    }

    # latch wiring
    to_rail rail_left n
    to_rail rail_left p
    to_rail rail_middle n
    to_rail rail_middle p
    to_rail rail_right n
    to_rail rail_right p

    gate_column clear 2
    pin CLR_N [expr {[centre clear] - [rule pin_width] / 2}] 2 260 260

    # the set wire runs above the clear pin
    gate_column set 4
    wire 4 [get $previous cont] [centre set]

    # storage node: its n and p contacts join through a poly bridge from track 1 to track 3,
    # which lets the clear wire on track 2 pass to the keeper's CLR_N device
    set x [expr {[get storage cont] + [rule cont] / 2}]
    lassign [get storage m1n] bottom
    rect m1 [get storage cont] $bottom [expr {[get storage cont] + [rule cont]}] [flare::rules::track 1]
    lassign [get storage m1p] bottom top
    rect m1 [get storage cont] [flare::rules::track 3] [expr {[get storage cont] + [rule cont]}] $top
    gate_contact storage 1 $x
    gate_contact storage 3 $x
    rect poly [expr {$x - [rule cont] / 2}] [flare::rules::track 1] \
        [expr {$x + [rule cont] / 2}] [flare::rules::track 3]

    # both keeper gates share one poly, which the set flag's q wire reaches on track 4
    lassign [poly_span keep_p] bottom top
    gate_poly keep_p [expr {[flare::rules::track 4] - [rule cont] / 2 - [rule poly_cont]}] $top
    gate_contact keep_p 4
    lassign [poly_span keep_n] bottom top
    gate_poly keep_n $bottom [expr {[flare::rules::track 4] + [rule cont] / 2 + [rule poly_cont]}]

    gate_column hold 2
    wire 2 [centre clear] [centre hold]

    gate_column feedback 1
    wire 1 $x [centre feedback]

    strap held
    wire 4 [get held cont] [centre keep_p]

    # output gate shares the storage node through a poly bridge
    lassign [poly_span output] bottom top
    gate_poly output $bottom $top
    set y [flare::rules::track 1]
    rect poly [centre feedback] [expr {$y - 100}] [get output right] [expr {$y + 100}]

    set pin [strap flag [expr {([rule pin_width] - [rule cont]) / 2}]]
    label FLAG m1 {*}$pin output

    return $width
}

proc flare::cells::sensor::height {} {
    flare::rules::get row_height
}
