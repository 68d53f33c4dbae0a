proc dont_touch_fail {message} {
    puts stderr "dont_touch: $message"
    exit 1
}

set latches {}
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getName] eq "flare_alarm_1"} {
        lappend latches $inst
    }
}
set expected [expr {[llength $::env(ALARM_PLACES)] / 2}]
if {[llength $latches] != $expected} {
    dont_touch_fail "[llength $latches] flare_alarm_1 in the netlist, $expected expected"
}

# Every net of an alarm latch is left to the router alone, so that the flow puts
# no buffer between the hardened cells and the cells that drive or vote them.
set marked {}
foreach inst $latches {
    foreach pin {SET CLR_N Q} {
        set iterm [$inst findITerm $pin]
        if {$iterm eq "NULL"} {
            dont_touch_fail "[$inst getName] has no pin $pin"
        }
        set net [$iterm getNet]
        if {$net eq "NULL"} {
            dont_touch_fail "[$inst getName]/$pin is on no net"
        }
        $net setDoNotTouch 1
        dict lappend marked [$net getName] [$inst getName]/$pin
    }
}
dict for {net pins} $marked {
    puts "dont_touch: $net at [join $pins {, }]"
}
