namespace eval flare::liberty {}

proc flare::liberty::fail {message} {
    return -code error -errorcode {FLARE LIBERTY} $message
}

# Reads a Liberty file into nested groups. A group is a dict of type,
# name, attributes (simple and complex, by key) and groups (in order).
proc flare::liberty::read {file} {
    if {![file readable $file]} {
        fail "$file: cannot read the Liberty"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel
    return [parse $file $text]
}

proc flare::liberty::tokens {file text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\r?\n} $text { } text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {[regexp -start $position {\A\s+} $text space]} {
            incr position [string length $space]
            continue
        }
        set character [string index $text $position]
        if {$character eq "\""} {
            set close [string first "\"" $text [expr {$position + 1}]]
            if {$close < 0} {
                fail "$file: a string is not closed"
            }
            lappend tokens [list string [string range $text [expr {$position + 1}] [expr {$close - 1}]]]
            set position [expr {$close + 1}]
        } elseif {$character in {( ) \{ \} : ; ,}} {
            lappend tokens [list $character $character]
            incr position
        } elseif {[regexp -start $position {\A[^\s()\{\}:;,"]+} $text word]} {
            lappend tokens [list word $word]
            incr position [string length $word]
        } else {
            fail "$file: cannot read the text at \"[string range $text $position [expr {$position + 20}]]\""
        }
    }
    return $tokens
}

proc flare::liberty::parse {file text} {
    set tokens [tokens $file $text]
    set index 0
    set group [statement $file $tokens index]
    if {![dict exists $group type] || [dict get $group type] ne "library"} {
        fail "$file: no library group"
    }
    if {$index != [llength $tokens]} {
        fail "$file: text after the library group"
    }
    return $group
}

proc flare::liberty::expect {file tokens indexVar kind} {
    upvar 1 $indexVar index
    set token [lindex $tokens $index]
    if {[lindex $token 0] ne $kind} {
        fail "$file: expected \"$kind\" and found \"[lindex $token 1]\" (token $index)"
    }
    incr index
    return [lindex $token 1]
}

proc flare::liberty::statement {file tokens indexVar} {
    upvar 1 $indexVar index
    set key [expect $file $tokens index word]
    set next [lindex $tokens $index 0]
    if {$next eq ":"} {
        incr index
        set token [lindex $tokens $index]
        if {[lindex $token 0] ni {word string}} {
            fail "$file: attribute $key has no value"
        }
        incr index
        expect $file $tokens index ";"
        return [dict create kind simple key $key value [lindex $token 1]]
    }
    expect $file $tokens index (
    set arguments {}
    while {[lindex $tokens $index 0] ne ")"} {
        set token [lindex $tokens $index]
        switch -- [lindex $token 0] {
            word - string {
                lappend arguments [lindex $token 1]
            }
            , {}
            default {
                fail "$file: garbled arguments of $key"
            }
        }
        incr index
        if {$index >= [llength $tokens]} {
            fail "$file: the arguments of $key are not closed"
        }
    }
    incr index
    if {[lindex $tokens $index 0] eq ";"} {
        incr index
        return [dict create kind complex key $key value $arguments]
    }
    if {[lindex $tokens $index 0] eq "\}" || [lindex $tokens $index 0] eq ""} {
        return [dict create kind complex key $key value $arguments]
    }
    expect $file $tokens index \{
    set group [dict create type $key name [join $arguments ,] attributes {} groups {}]
    while {[lindex $tokens $index 0] ne "\}"} {
        if {$index >= [llength $tokens]} {
            fail "$file: group $key ([join $arguments ,]) is not closed"
        }
        set inner [statement $file $tokens index]
        if {[dict exists $inner kind]} {
            dict set group attributes [dict get $inner key] [dict get $inner value]
        } else {
            dict lappend group groups $inner
        }
    }
    incr index
    return $group
}

# lookups

proc flare::liberty::children {group type {name *}} {
    set result {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && [string match $name [dict get $child name]]} {
            lappend result $child
        }
    }
    return $result
}

proc flare::liberty::child {group type name} {
    set found [children $group $type $name]
    if {[llength $found] != 1} {
        fail "[llength $found] groups $type ($name) in [dict get $group type] ([dict get $group name])"
    }
    return [lindex $found 0]
}

proc flare::liberty::attribute {group key} {
    if {![dict exists $group attributes $key]} {
        fail "no $key in [dict get $group type] ([dict get $group name])"
    }
    return [dict get $group attributes $key]
}

# the timing groups of a pin, as {related type group}
proc flare::liberty::timings {pin} {
    set result {}
    foreach timing [children $pin timing] {
        lappend result [list [attribute $timing related_pin] [attribute $timing timing_type] $timing]
    }
    return $result
}

# A table's values as rows of numbers, with its index lists from the
# group or from its template in the library.
proc flare::liberty::table {library group} {
    set rows {}
    foreach text [attribute $group values] {
        set row {}
        foreach word [split $text ,] {
            set word [string trim $word]
            if {![string is double -strict $word]} {
                fail "table [dict get $group type]: \"$word\" is no number"
            }
            lappend row $word
        }
        lappend rows $row
    }
    set indices {}
    foreach key {index_1 index_2} {
        if {[dict exists $group attributes $key]} {
            set list [lindex [dict get $group attributes $key] 0]
        } else {
            set template {}
            foreach type {lu_table_template power_lut_template} {
                lappend template {*}[children $library $type [dict get $group name]]
            }
            if {[llength $template] != 1 || ![dict exists [lindex $template 0] attributes $key]} {
                continue
            }
            set list [lindex [dict get [lindex $template 0] attributes $key] 0]
        }
        set numbers {}
        foreach word [split $list ,] {
            lappend numbers [string trim $word]
        }
        lappend indices $numbers
    }
    return [dict create rows $rows indices $indices]
}
