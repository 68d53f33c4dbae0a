namespace eval flare::rules {
    # all numbers in nm, each with the kit rule or row fact it comes from
    variable rule [dict create \
        site_width      480 \
        row_height      3780 \
        rail_half       220 \
        tie_half        150 \
        tie_pitch       480 \
        tie_offset      160 \
        nwell_bottom    1750 \
        nwell_top       4170 \
        nwell_overhang  240 \
        edge_activ      160 \
        cont            160 \
        cont_space      180 \
        activ_cont      70 \
        poly_cont       70 \
        cont_gate       140 \
        cont_gate_wire  270 \
        activ_space     210 \
        activ_pad       300 \
        poly_width      130 \
        poly_space      180 \
        poly_activ      70 \
        endcap          180 \
        m1_width        160 \
        m1_space        180 \
        m1_endcap       50 \
        nmos_base       480 \
        pmos_base       3300 \
        band_width      650 \
        pin_width       260 \
        input_offset    50 \
    ]

    # cont_gate is Cnt.f (0.11) plus room for a contact pad beside a narrower channel,
    # so the pad keeps Gat.d (0.07) from the gate's end cap.
    # cont_gate_wire keeps M1.b between a gate contact's landing and the next strap.
    # nmos_base keeps pSD.j between the n gates and the substrate tie's pSD, pmos_base keeps
    # pSD.i inside the pSD that stops short of the NWell tie; band_width is the widest device
    # either band holds with the gate contact tracks clear of it.
    variable sources {
        site_width CoreSite tie_pitch {row template} nwell_overhang {row template}
        cont Cnt.a cont_space Cnt.b activ_cont Cnt.c poly_cont Cnt.d activ_space Act.b
        poly_width Gat.a poly_space Gat.b poly_activ Gat.d endcap Gat.c
        m1_width M1.a m1_space M1.b m1_endcap M1.c1 edge_activ {half of Act.b with margin}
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
