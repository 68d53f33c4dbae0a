namespace eval flare::lef {}

proc flare::lef::fail {message} {
    return -code error -errorcode {FLARE LEF} $message
}

proc flare::lef::words {line} {
    regexp -all -inline {\S+} $line
}

proc flare::lef::number {file value} {
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
        fail "$file: cannot read the number '$value'"
    }
    return $value
}

# Magic's LEF in the kit's form. Magic writes SHAPE ABUTMENT from the port's shape,
# but no NETEXPR and no antenna model or layer, and a NOWIREEXTENSIONATPIN that the
# kit's LEF leaves out.
proc flare::lef::form {file text} {
    set out {}
    set pin ""
    foreach line [split $text \n] {
        set words [words $line]
        set first [lindex $words 0]
        if {$pin ne ""} {
            lappend block $line
            if {$words eq [list END $pin]} {
                lappend out {*}[pin_form $file $pin $block]
                set pin ""
            }
            continue
        }
        switch -- $first {
            NOWIREEXTENSIONATPIN {
                continue
            }
            PIN {
                set pin [lindex $words 1]
                if {$pin eq ""} {
                    fail "$file: a PIN without a name"
                }
                set block [list $line]
            }
            SHAPE - NETEXPR - ANTENNAGATEAREA - ANTENNADIFFAREA - ANTENNAMODEL {
                fail "$file: $first outside a pin"
            }
            default {
                lappend out $line
            }
        }
    }
    if {$pin ne ""} {
        fail "$file: pin $pin has no END"
    }
    join $out \n
}

proc flare::lef::pin_form {file pin block} {
    set use ""
    set layers {}
    set shaped 0
    foreach line $block {
        set words [words $line]
        switch -- [lindex $words 0] {
            USE {
                set use [lindex $words 1]
            }
            LAYER {
                if {[lindex $words 1] ni $layers} {
                    lappend layers [lindex $words 1]
                }
            }
            NETEXPR {
                fail "$file: pin $pin already has a NETEXPR"
            }
        }
    }

    set out {}
    set model 0
    foreach line $block {
        set words [words $line]
        switch -- [lindex $words 0] {
            SHAPE {
                lappend out $line
                if {$use in {POWER GROUND}} {
                    if {$words ne [list SHAPE ABUTMENT {;}]} {
                        fail "$file: supply pin $pin has '[string trim $line]', not SHAPE ABUTMENT"
                    }
                    lappend out "    NETEXPR \"$pin $pin!\" ;"
                    set shaped 1
                }
            }
            ANTENNAGATEAREA - ANTENNADIFFAREA {
                lassign $words kind value end
                if {[llength $words] != 3 || $end ne ";"} {
                    fail "$file: cannot read '[string trim $line]' in pin $pin"
                }
                number $file $value
                if {[llength $layers] != 1} {
                    fail "$file: pin $pin has its antenna area on [llength $layers] layers, not one"
                }
                if {$kind eq "ANTENNAGATEAREA"} {
                    if {!$model} {
                        lappend out "    ANTENNAMODEL OXIDE1 ;"
                        set model 1
                    }
                    lappend out "      ANTENNAGATEAREA $value LAYER [lindex $layers 0] ;"
                } else {
                    lappend out "    ANTENNADIFFAREA $value LAYER [lindex $layers 0] ;"
                }
            }
            default {
                lappend out $line
            }
        }
    }
    if {$use in {POWER GROUND} && !$shaped} {
        fail "$file: supply pin $pin has no SHAPE ABUTMENT"
    }
    return $out
}
