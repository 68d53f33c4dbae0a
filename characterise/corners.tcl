namespace eval characterise {}

proc characterise::fail {message} {
    return -code error -errorcode {FLARE CHARACTERISE} $message
}

# the [[corner]] tables of the limits file, in their order
proc characterise::read_corners {file} {
    if {![file readable $file]} {
        fail "$file: cannot read the corners"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    set corners {}
    set current {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners [check_corner $file $current]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$file:$number: garbled line in a corner: $line"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {[regexp {^\[\s*"([^"]*)"\s*\]$} $value -> text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            fail "$file:$number: garbled value of $key: $value"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend corners [check_corner $file $current]
    }
    if {![llength $corners]} {
        fail "$file: no corner"
    }
    return $corners
}

proc characterise::check_corner {file corner} {
    foreach key {name process vdd temp lib} {
        if {![dict exists $corner $key]} {
            fail "$file: a corner has no $key"
        }
    }
    if {!([dict get $corner vdd] > 0)} {
        fail "$file: corner [dict get $corner name] has no positive supply"
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        fail "$file: corner [dict get $corner name] has process [dict get $corner process]"
    }
    return $corner
}
