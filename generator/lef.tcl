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
                # a hardened cell's pin also holds its Metal2 tracks; the area goes on the pin's Metal1
                if {"Metal1" ni $layers} {
                    fail "$file: pin $pin has its antenna area but no Metal1"
                }
                if {$kind eq "ANTENNAGATEAREA"} {
                    if {!$model} {
                        lappend out "    ANTENNAMODEL OXIDE1 ;"
                        set model 1
                    }
                    lappend out "      ANTENNAGATEAREA $value LAYER Metal1 ;"
                } else {
                    lappend out "    ANTENNADIFFAREA $value LAYER Metal1 ;"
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

# pins of one macro: use and port rectangles by layer, in nm
proc flare::lef::pins {file text cell} {
    set pins {}
    set macro 0
    set pin ""
    set port 0
    foreach line [split $text \n] {
        set words [words $line]
        set first [lindex $words 0]
        if {!$macro} {
            if {$words eq [list MACRO $cell]} {
                set macro 1
            }
            continue
        }
        if {$words eq [list END $cell]} {
            return $pins
        }
        if {$pin eq ""} {
            if {$first eq "PIN"} {
                set pin [lindex $words 1]
                dict set pins $pin [dict create use "" rects {}]
            }
            continue
        }
        if {$port} {
            switch -- $first {
                LAYER {
                    set layer [lindex $words 1]
                }
                RECT {
                    if {[llength $words] != 6 || [lindex $words 5] ne ";" || ![info exists layer]} {
                        fail "$file: cannot read '[string trim $line]' in pin $pin"
                    }
                    set box {}
                    foreach value [lrange $words 1 4] {
                        lappend box [expr {round([number $file $value] * 1000)}]
                    }
                    dict with pins $pin {
                        lappend rects [list $layer {*}$box]
                    }
                }
                END {
                    set port 0
                    unset -nocomplain layer
                }
                default {
                    fail "$file: cannot read '[string trim $line]' in a port of pin $pin"
                }
            }
            continue
        }
        switch -- $first {
            USE {
                dict set pins $pin use [lindex $words 1]
            }
            PORT {
                set port 1
            }
            END {
                if {$words ne [list END $pin]} {
                    fail "$file: pin $pin ends with '[string trim $line]'"
                }
                set pin ""
            }
        }
    }
    if {!$macro} {
        fail "$file: no macro $cell"
    }
    fail "$file: macro $cell has no END"
}

# whether an area of the given width and height fits inside the union of the
# rectangles. An area that fits can slide left and then down until its left edge
# lies on some rectangle's left edge and its bottom on some rectangle's bottom,
# so only those corners are tried.
proc flare::lef::fits {rects width height} {
    set lefts {}
    set bottoms {}
    foreach box $rects {
        lappend lefts [lindex $box 0]
        lappend bottoms [lindex $box 1]
    }
    foreach x [lsort -integer -unique $lefts] {
        foreach y [lsort -integer -unique $bottoms] {
            if {[covered $rects $x $y [expr {$x + $width}] [expr {$y + $height}]]} {
                return 1
            }
        }
    }
    return 0
}

# whether the rectangles cover the area x0 y0 x1 y1, cell by cell of their edges
proc flare::lef::covered {rects x0 y0 x1 y1} {
    set xs [list $x0 $x1]
    set ys [list $y0 $y1]
    foreach box $rects {
        lassign $box left bottom right top
        foreach x [list $left $right] {
            if {$x > $x0 && $x < $x1} {
                lappend xs $x
            }
        }
        foreach y [list $bottom $top] {
            if {$y > $y0 && $y < $y1} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        foreach bottom [lrange $ys 0 end-1] top [lrange $ys 1 end] {
            set inside 0
            foreach box $rects {
                lassign $box box_left box_bottom box_right box_top
                if {$box_left <= $left && $right <= $box_right && $box_bottom <= $bottom && $top <= $box_top} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# every signal pin must offer a Via1 landing on Metal1 in either direction
proc flare::lef::check_landing {file text cell ports side} {
    set pins [pins $file $text $cell]
    set names $ports
    dict for {name pin} $pins {
        if {[dict get $pin use] eq "SIGNAL" && $name ni $names} {
            lappend names $name
        }
    }
    foreach name $names {
        if {![dict exists $pins $name]} {
            fail "$file: $cell has no pin $name"
        }
        set rects {}
        foreach rect [dict get $pins $name rects] {
            if {[lindex $rect 0] eq "Metal1"} {
                lappend rects [lrange $rect 1 end]
            }
        }
        if {![fits $rects $side $side]} {
            set size [format %.3f [expr {$side / 1000.0}]]
            fail "$file: pin $name of $cell has no Metal1 area of $size by $size um for a Via1 landing"
        }
    }
}

# Magic's LEF leaves out the cell's own cuts, so a router could drop a via on or
# beside one. Each cut line (LAYER LEFT BOTTOM RIGHT TOP in um) becomes an
# obstruction at the end of the macro's OBS, which is added where there is none.
proc flare::lef::obstruct_cuts {file text cell cuts} {
    set number {-?[0-9]+\.[0-9]{3}}
    set layers {}
    foreach line [split [string trimright $cuts \n] \n] {
        if {$line eq ""} {
            continue
        }
        if {![regexp "^(Via1|Via2|Via3|Via4|TopVia1|TopVia2) ($number) ($number) ($number) ($number)\$" \
                $line -> layer left bottom right top]} {
            fail "$file: cannot read the cut '$line'"
        }
        if {$left >= $right || $bottom >= $top} {
            fail "$file: the cut '$line' has no area"
        }
        dict lappend layers $layer "        RECT $left $bottom $right $top ;"
    }
    if {![dict size $layers]} {
        return $text
    }
    set added {}
    dict for {layer rects} $layers {
        lappend added "      LAYER $layer ;" {*}$rects
    }

    set lines [split $text \n]
    set start [lsearch -exact $lines "MACRO $cell"]
    set end [lsearch -exact -start [expr {$start + 1}] $lines "END $cell"]
    if {$start < 0 || $end < 0} {
        fail "$file: no macro $cell with its END"
    }
    set obs [lsearch -exact -start $start [lrange $lines 0 $end] "  OBS"]
    if {$obs < 0} {
        return [join [list {*}[lrange $lines 0 [expr {$end - 1}]] "  OBS" {*}$added "  END" {*}[lrange $lines $end end]] \n]
    }
    set close [lsearch -exact -start $obs [lrange $lines 0 $end] "  END"]
    if {$close < 0} {
        fail "$file: the OBS of $cell has no END"
    }
    join [list {*}[lrange $lines 0 [expr {$close - 1}]] {*}$added {*}[lrange $lines $close end]] \n
}
