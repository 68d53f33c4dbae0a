namespace eval flare::rules {
    # name, value in nm, and the kit rule or row fact it comes from
    variable table {
        site_width      480   {CoreSite width}
        row_height      3780  {CoreSite height}
        rail_half       220   {sg13g2_inv_1 Metal1 rails}
        tie_half        150   {sg13g2_inv_1 tie Activ}
        tie_pitch       480   {sg13g2_inv_1 tie contacts}
        tie_offset      160   {sg13g2_inv_1 tie contacts}
        nwell_bottom    1750  {sg13g2_inv_1 NWell}
        nwell_top       4170  {sg13g2_inv_1 NWell}
        nwell_overhang  240   {sg13g2_inv_1 NWell}
        edge_activ      160   {Act.b against any neighbour's Activ}
        cont            160   Cnt.a
        cont_space      180   Cnt.b
        activ_cont      70    Cnt.c
        poly_cont       70    Cnt.d
        cont_gate       140   {Cnt.f and Gat.d}
        cont_gate_wire  270   M1.b
        activ_space     210   Act.b
        activ_pad       300   {Act.a and Cnt.c}
        poly_width      130   Gat.a
        poly_space      180   Gat.b
        poly_activ      70    Gat.d
        endcap          180   Gat.c
        m1_width        160   M1.a
        m1_space        180   M1.b
        m1_endcap       50    M1.c1
        nmos_base       480   pSD.j
        pmos_base       3300  pSD.i
        band_width      650   {Cnt.e and M1.b}
        pin_width       320   {sg13g2_inv_1 input pin}
        via1_landing    290   {V1.a and V1.c1}
        input_offset    50    M1.b
        gate_pad_space  270   Gat.b
        cont_gate_bridge 350   Gat.b
        cont_gate_pad   250   Gat.b
        via1            200   {V1.a with Magic's 5 nm border}
        via1_enclosure  5     V1.c
        via1_end        45    V1.c1
        m2_width        200   M2.a
        via1_pad        430   {M1.d over a via's Metal1}
        via1_land_end   145   {V1.c1 on a strap's via}
        double_height   7560  {two CoreSite rows}
        nwell_enclosure 310   NW.c
        ntap_enclosure  240   NW.e
        ptap_nwell      310   NW.d
        nwell_space     620   NW.b
        island_space    1800  NW.b1
        buried_space    1500  NBL.b
        buried_nets     3200  NBL.c
        buried_nwell    2200  NBL.d
        buried_nactiv   1000  NBL.e
        buried_pactiv   500   NBL.f
        buried_activ    1240  nmosi.b
        ring_activ      390   nmosi.c
        ring_width      620   nmosi.d
        latchup         20000 LU.b
        kit_nwell_side  300   {sg13g2_dlhq_1 NWell past its side}
        kit_nwell_low   1595  {sg13g2_dlhq_1 NWell above its VSS edge}
        kit_nwell_over  390   {sg13g2_inv_1 NWell past its VDD edge}
        kit_nactiv_side 110   {sg13g2_o21ai_1 N+ Activ from its side}
    }

    # cont_gate is Cnt.f plus room for a contact pad beside a narrower channel, so the pad
    # keeps Gat.d from the gate's end cap. cont_gate_wire keeps M1.b between a gate contact's
    # landing and the next strap, and gate_pad_space lets two neighbouring gates carry contact
    # pads on different tracks, each pad keeping Gat.b from the other gate. cont_gate_bridge and
    # cont_gate_pad place a contact column that carries gate contact pads of its own (the
    # storage node's poly bridge) clear of the gates and pads on either side.
    # nmos_base keeps the n gates pSD.j from the substrate tie's pSD, and pmos_base keeps the
    # p gates pSD.i inside the pSD that stops short of the NWell tie. band_width is the widest
    # device a band holds with the gate contact tracks clear of it.
    # The kit_* numbers are the reach of the worst kit cell beside a cell, which the
    # hardened cells keep their islands and nBuLay away from.
    # via1_landing is the Metal1 square that holds a Via1 with its V1.c1 end enclosure in
    # either direction, and every signal pin must offer one. pin_width is the kit's 315 nm
    # input pin rounded up to an even number of 5 nm steps, so that a pin centres on a contact.
    variable rule {}
    foreach {name value source} $table {
        dict set rule $name $value
    }

    # horizontal M1 tracks between the bands, centres in nm
    variable tracks {1 1400 2 1740 3 2080 4 2420}
}

proc flare::rules::get {name} {
    variable rule
    if {![dict exists $rule $name]} {
        error "rules: no kit number named $name"
    }
    dict get $rule $name
}

proc flare::rules::track {index} {
    variable tracks
    if {![dict exists $tracks $index]} {
        error "rules: no track $index"
    }
    dict get $tracks $index
}
