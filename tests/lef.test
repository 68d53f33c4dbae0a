package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator lef.tcl]
set cases [file join $root tests cases lef]
configure {*}$argv

proc bytes {path} {
    set channel [open $path r]
    set data [read $channel]
    close $channel
    return $data
}

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    set errorcode {}
    if {[dict exists $options -errorcode]} {
        set errorcode [dict get $options -errorcode]
    }
    return [list $code $errorcode $message]
}

set magic [bytes [file join $cases flare_sensor_s3_magic.lef]]
set formed [flare::lef::form magic.lef $magic]

# the lines of one pin from USE up to its PORT, with numbers shown as x
proc pin_head {text cell pin} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string trim $line] eq "MACRO $cell"} {
            set inside 1
        }
        if {!$inside} {
            continue
        }
        if {[string trim $line] eq "PIN $pin"} {
            set inside 2
            continue
        }
        if {$inside == 2} {
            if {[string trim $line] eq "PORT"} {
                break
            }
            regsub -all {\m[0-9]+\.[0-9]+\M} $line x line
            if {![string match "*DIRECTION*" $line]} {
                lappend lines $line
            }
        }
    }
    return $lines
}

proc kit_lef {} {
    bytes [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
}

# the kit's form
test lef-1.1 "supply pins carry the kit's SHAPE and NETEXPR lines" -body {
    set kit [kit_lef]
    list [expr {[pin_head $::formed flare_sensor_s3 VDD] eq [pin_head $kit sg13g2_inv_1 VDD]}] \
        [expr {[pin_head $::formed flare_sensor_s3 VSS] eq [pin_head $kit sg13g2_inv_1 VSS]}] \
        [pin_head $::formed flare_sensor_s3 VDD]
} -result {1 1 {{    USE POWER ;} {    SHAPE ABUTMENT ;} {    NETEXPR "VDD VDD!" ;}}}

test lef-1.2 "input and output antenna lines read as the kit's" -body {
    set kit [kit_lef]
    list [expr {[pin_head $::formed flare_sensor_s3 TEST] eq [pin_head $kit sg13g2_inv_1 A]}] \
        [expr {[pin_head $::formed flare_sensor_s3 CLR_N] eq [pin_head $kit sg13g2_inv_1 A]}] \
        [expr {[pin_head $::formed flare_sensor_s3 FLAG] eq [pin_head $kit sg13g2_inv_1 Y]}] \
        [regexp -all -line {^      ANTENNAGATEAREA 0\.143000 LAYER Metal1 ;$} $::formed]
} -result {1 1 1 1}

test lef-1.3 "NOWIREEXTENSIONATPIN goes and every other line of Magic's stays in order" -body {
    set kept {}
    foreach line [split $::magic \n] {
        if {![regexp {NOWIREEXTENSIONATPIN|ANTENNA} $line]} {
            lappend kept $line
        }
    }
    set left {}
    foreach line [split $::formed \n] {
        if {![regexp {NETEXPR|ANTENNA} $line]} {
            lappend left $line
        }
    }
    list [regexp {NOWIREEXTENSIONATPIN} $::formed] [expr {$kept eq $left}]
} -result {0 1}

test lef-1.4 "the form gives the same text twice" -body {
    expr {[flare::lef::form magic.lef $::magic] eq $::formed}
} -result 1

# what the form refuses
test lef-2.1 "a supply pin without SHAPE ABUTMENT fails" -body {
    set text [string map [list "    USE GROUND ;\n    SHAPE ABUTMENT ;\n" "    USE GROUND ;\n"] $::magic]
    lindex [failure {flare::lef::form magic.lef $text}] 2
} -result {magic.lef: supply pin VSS has no SHAPE ABUTMENT}

test lef-2.2 "a supply pin of another shape fails" -body {
    set text [string map [list "    USE POWER ;\n    SHAPE ABUTMENT ;\n" "    USE POWER ;\n    SHAPE RING ;\n"] $::magic]
    lindex [failure {flare::lef::form magic.lef $text}] 2
} -result {magic.lef: supply pin VDD has 'SHAPE RING ;', not SHAPE ABUTMENT}

test lef-2.3 "a supply pin that has a NETEXPR already fails" -body {
    set text [string map [list "    SHAPE ABUTMENT ;\n" "    SHAPE ABUTMENT ;\n    NETEXPR \"VDD VDD!\" ;\n"] $::magic]
    lindex [failure {flare::lef::form magic.lef $text}] 2
} -result {magic.lef: pin VDD already has a NETEXPR}

test lef-2.4 "a garbled antenna area fails" -body {
    set text [string map [list "ANTENNAGATEAREA 0.039000 ;" "ANTENNAGATEAREA 0.0x39 ;"] $::magic]
    failure {flare::lef::form magic.lef $text}
} -result {1 {FLARE LEF} {magic.lef: cannot read the number '0.0x39'}}

test lef-2.5 "an antenna line of another form fails" -body {
    set text [string map [list "ANTENNADIFFAREA 0.425500 ;" "ANTENNADIFFAREA 0.425500 LAYER Metal1 ;"] $::magic]
    lindex [failure {flare::lef::form magic.lef $text}] 2
} -result {magic.lef: cannot read 'ANTENNADIFFAREA 0.425500 LAYER Metal1 ;' in pin FLAG}

test lef-2.6 "antenna area on a pin of two layers fails" -body {
    set text [string map [list "    END\n  END TEST" \
        "      LAYER Metal2 ;\n        RECT 0.930 1.660 1.250 2.180 ;\n    END\n  END TEST"] $::magic]
    lindex [failure {flare::lef::form magic.lef $text}] 2
} -result {magic.lef: pin TEST has its antenna area on 2 layers, not one}

test lef-2.7 "antenna area outside a pin fails" -body {
    set text [string map [list "  SITE CoreSite ;\n" "  SITE CoreSite ;\n    ANTENNAGATEAREA 0.039000 ;\n"] $::magic]
    lindex [failure {flare::lef::form magic.lef $text}] 2
} -result {magic.lef: ANTENNAGATEAREA outside a pin}

test lef-2.8 "a pin without END fails" -body {
    set text [string range $::magic 0 [string first "  END VSS" $::magic]-1]
    lindex [failure {flare::lef::form magic.lef $text}] 2
} -result {magic.lef: pin VSS has no END}

cleanupTests
