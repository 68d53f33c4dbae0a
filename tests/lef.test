package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator lef.tcl]
set cases [file join $root tests cases lef]
set python $::env(PYTHON_EXE)

set scratch_handle [file tempfile scratch flare_lef]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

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

test lef-2.6 "antenna area of a pin on two layers goes on its Metal1" -body {
    set text [string map [list "    END\n  END TEST" \
        "      LAYER Metal2 ;\n        RECT 0.930 1.660 1.250 2.180 ;\n    END\n  END TEST"] $::magic]
    regexp -inline {ANTENNAGATEAREA [0-9.]+ LAYER \S+} [flare::lef::form magic.lef $text]
} -result {{ANTENNAGATEAREA 0.039000 LAYER Metal1}}

test lef-2.6.1 "antenna area on a pin without Metal1 fails" -body {
    set text [string map [list "      LAYER Metal1 ;\n        RECT 0.930" "      LAYER Metal2 ;\n        RECT 0.930"] $::magic]
    lindex [failure {flare::lef::form magic.lef $text}] 2
} -result {magic.lef: pin TEST has its antenna area but no Metal1}

test lef-2.7 "antenna area outside a pin fails" -body {
    set text [string map [list "  SITE CoreSite ;\n" "  SITE CoreSite ;\n    ANTENNAGATEAREA 0.039000 ;\n"] $::magic]
    lindex [failure {flare::lef::form magic.lef $text}] 2
} -result {magic.lef: ANTENNAGATEAREA outside a pin}

test lef-2.8 "a pin without END fails" -body {
    set text [string range $::magic 0 [string first "  END VSS" $::magic]-1]
    lindex [failure {flare::lef::form magic.lef $text}] 2
} -result {magic.lef: pin VSS has no END}

# a macro whose pins are a name and a list of {layer x0 y0 x1 y1} in um
proc macro {pins} {
    set lines [list "VERSION 5.7 ;" "MACRO flare_case" "  CLASS CORE ;"]
    foreach {name shapes} $pins {
        lappend lines "  PIN $name" "    DIRECTION INPUT ;" "    USE SIGNAL ;" "    PORT"
        foreach shape $shapes {
            lassign $shape layer x0 y0 x1 y1
            lappend lines "      LAYER $layer ;" "        RECT $x0 $y0 $x1 $y1 ;"
        }
        lappend lines "    END" "  END $name"
    }
    lappend lines "END flare_case" "END LIBRARY"
    join $lines \n
}

proc landing {pins {ports A}} {
    failure {flare::lef::check_landing case.lef [macro $pins] flare_case $ports 290}
}

# Via1 landings
test lef-3.1 "a pin of exactly the landing passes" -body {
    landing {A {{Metal1 1.000 1.000 1.290 1.290}}}
} -result {0 {} {}}

test lef-3.2 "a pin 5 nm narrower than the landing fails" -body {
    landing {A {{Metal1 1.000 1.000 1.285 1.290}}}
} -result {1 {FLARE LEF} {case.lef: pin A of flare_case has no Metal1 area of 0.290 by 0.290 um for a Via1 landing}}

test lef-3.3 "a pin 5 nm lower than the landing fails" -body {
    lindex [landing {A {{Metal1 1.000 1.000 1.290 1.285}}}] 0
} -result 1

test lef-3.4 "a pin that is missing fails" -body {
    landing {A {{Metal1 1.000 1.000 1.320 1.330}}} {A B}
} -result {1 {FLARE LEF} {case.lef: flare_case has no pin B}}

test lef-3.5 "a landing across Magic's strips passes" -body {
    landing {A {{Metal1 4.675 1.820 4.995 2.000} {Metal1 4.675 1.660 7.655 1.820} {Metal1 4.675 1.480 4.995 1.660}}}
} -result {0 {} {}}

test lef-3.6 "two strips shifted by 5 nm hold no landing" -body {
    lindex [landing {A {{Metal1 1.000 1.000 1.290 1.145} {Metal1 1.005 1.145 1.295 1.290}}}] 0
} -result 1

test lef-3.7 "a landing on Metal2 alone does not count" -body {
    lindex [landing {A {{Metal2 1.000 1.000 1.320 1.330} {Metal1 1.000 1.000 1.160 1.330}}}] 0
} -result 1

test lef-3.8 "a signal pin that the ports leave out is checked too" -body {
    lindex [landing {A {{Metal1 1.000 1.000 1.320 1.330}} B {{Metal1 2.000 1.000 2.260 1.330}}}] 2
} -match glob -result {*pin B of flare_case has no*}

test lef-3.9 "a narrow pin fails before and after a wide one" -body {
    set wide {{Metal1 1.000 1.000 1.320 1.330}}
    set narrow {{Metal1 2.000 1.000 2.260 1.330}}
    list [lindex [landing [list A $wide B $narrow] {A B}] 2] [lindex [landing [list B $narrow A $wide] {B A}] 2]
} -match glob -result {{*pin B of flare_case has no*} {*pin B of flare_case has no*}}

test lef-3.10 "every pin passes when each has a landing" -body {
    landing {A {{Metal1 1.000 1.000 1.320 1.330}} B {{Metal1 2.000 1.000 2.290 1.290}}} {A B}
} -result {0 {} {}}

test lef-3.11 "a garbled rectangle fails" -body {
    landing {A {{Metal1 1.000 1.000 1.29O 1.290}}}
} -result {1 {FLARE LEF} {case.lef: cannot read the number '1.29O'}}

test lef-3.12 "a rectangle of three numbers fails" -body {
    lindex [landing {A {{Metal1 1.000 1.000 1.290}}}] 2
} -match glob -result {case.lef: cannot read 'RECT 1.000 1.000 1.290*;' in pin A}

test lef-3.13 "a LEF without the macro fails" -body {
    failure {flare::lef::check_landing case.lef [macro {}] flare_other A 290}
} -result {1 {FLARE LEF} {case.lef: no macro flare_other}}

test lef-3.14 "a macro without END fails" -body {
    set text [string map {"END flare_case" ""} [macro {A {{Metal1 1.000 1.000 1.320 1.330}}}]]
    lindex [failure {flare::lef::check_landing case.lef $text flare_case A 290}] 2
} -result {case.lef: macro flare_case has no END}

test lef-3.15 "an area fits by its width and its height, not turned" -body {
    list [flare::lef::fits {{0 0 320 290}} 320 290] [flare::lef::fits {{0 0 320 290}} 290 320] \
        [flare::lef::fits {{0 0 290 320}} 290 320] [flare::lef::fits {{0 0 290 320}} 320 290]
} -result {1 0 1 0}

test lef-3.16 "Magic's LEF of flare_sensor_s3 has a landing on every signal pin" -body {
    failure {flare::lef::check_landing magic.lef $::formed flare_sensor_s3 {TEST CLR_N FLAG} 290}
} -result {0 {} {}}

# the lines of the macro's OBS from its first LAYER to its END
proc obstructions {text} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "  OBS"]
    set end [lsearch -exact -start $start $lines "  END"]
    lrange $lines [expr {$start + 1}] $end
}

# cuts as obstructions
test lef-4.1 "cuts go after the macro's own obstructions, a LAYER for each cut layer" -body {
    set text [flare::lef::obstruct_cuts magic.lef $::formed flare_sensor_s3 \
        "Via1 1.000 1.000 1.190 1.190\nVia2 3.000 1.000 3.190 1.190\nVia1 2.000 1.000 2.190 1.190\n"]
    lrange [obstructions $text] end-5 end
} -result [list {      LAYER Via1 ;} {        RECT 1.000 1.000 1.190 1.190 ;} {        RECT 2.000 1.000 2.190 1.190 ;} \
    {      LAYER Via2 ;} {        RECT 3.000 1.000 3.190 1.190 ;} {  END}]

test lef-4.2 "the rest of the LEF stays as it was" -body {
    set text [flare::lef::obstruct_cuts magic.lef $::formed flare_sensor_s3 "Via1 1.000 1.000 1.190 1.190"]
    string equal [string map [list "      LAYER Via1 ;\n        RECT 1.000 1.000 1.190 1.190 ;\n" ""] $text] $::formed
} -result 1

test lef-4.3 "a macro without OBS gets one before its END" -body {
    set text [flare::lef::obstruct_cuts case.lef [macro {A {{Metal1 1.000 1.000 1.320 1.330}}}] flare_case \
        "Via1 -0.095 -0.095 0.095 0.095"]
    lrange [split $text \n] end-5 end
} -result [list {  OBS} {      LAYER Via1 ;} {        RECT -0.095 -0.095 0.095 0.095 ;} {  END} {END flare_case} {END LIBRARY}]

test lef-4.4 "no cuts leave the LEF as it was" -body {
    string equal [flare::lef::obstruct_cuts magic.lef $::formed flare_sensor_s3 ""] $::formed
} -result 1

test lef-4.5 "a cut 1 nm wide passes and one of no width fails" -body {
    list [lindex [failure {flare::lef::obstruct_cuts case.lef [macro {}] flare_case "Via1 1.000 1.000 1.001 1.190"}] 0] \
        [failure {flare::lef::obstruct_cuts case.lef [macro {}] flare_case "Via1 1.000 1.000 1.000 1.190"}]
} -result {0 {1 {FLARE LEF} {case.lef: the cut 'Via1 1.000 1.000 1.000 1.190' has no area}}}

test lef-4.6 "a garbled cut fails" -body {
    failure {flare::lef::obstruct_cuts case.lef [macro {}] flare_case "Via1 1.000 1.000 1.19O 1.190"}
} -result {1 {FLARE LEF} {case.lef: cannot read the cut 'Via1 1.000 1.000 1.19O 1.190'}}

test lef-4.7 "a layer that is no cut fails" -body {
    failure {flare::lef::obstruct_cuts case.lef [macro {}] flare_case "Metal1 1.000 1.000 1.190 1.190"}
} -result {1 {FLARE LEF} {case.lef: cannot read the cut 'Metal1 1.000 1.000 1.190 1.190'}}

test lef-4.8 "a LEF without the macro fails" -body {
    failure {flare::lef::obstruct_cuts case.lef [macro {}] flare_other "Via1 1.000 1.000 1.190 1.190"}
} -result {1 {FLARE LEF} {case.lef: no macro flare_other with its END}}

test lef-4.9 "an OBS without END fails" -body {
    set text [string map [list "END flare_case" "  OBS\nEND flare_case"] [macro {}]]
    failure {flare::lef::obstruct_cuts case.lef $text flare_case "Via1 1.000 1.000 1.190 1.190"}
} -result {1 {FLARE LEF} {case.lef: the OBS of flare_case has no END}}

# the cuts of a GDS
set gds [file join $scratch gds]
file mkdir $gds
exec $python [file join $root tests shapes_to_gds.py] $gds {*}[lsort [glob -directory [file join $cases cuts] *.txt]]

proc cuts {file} {
    global python root
    set code [catch {exec $python [file join $root generator cuts.py] $file} output]
    list $code $output
}

test lef-5.1 "cuts print left to right and bottom up on each layer, Metal1 left out" -body {
    cuts [file join $gds cuts_order.gds]
} -result [list 0 "Via1 1.000 1.000 1.190 1.190\nVia1 1.000 2.000 1.190 2.190\nVia1 2.000 1.000 2.190 1.190\nVia2 3.000 1.000 3.190 1.190"]

test lef-5.2 "a cut left of and below the origin prints its signs" -body {
    cuts [file join $gds cuts_negative.gds]
} -result {0 {Via1 -0.095 -0.095 0.095 0.095}}

test lef-5.3 "a GDS without cuts prints nothing" -body {
    cuts [file join $gds cuts_none.gds]
} -result {0 {}}

test lef-5.4 "a cut that is no rectangle fails" -body {
    cuts [file join $gds cuts_bent.gds]
} -match glob -result {1 {cuts: *cuts_bent.gds: the Via1 cut at (1.000, 1.000) is no rectangle*}}

test lef-5.5 "a GDS of two top cells fails" -body {
    cuts [file join $gds cuts_two_tops.gds]
} -match glob -result {1 {cuts: *cuts_two_tops.gds has 2 top cells*}}

test lef-5.6 "a missing GDS fails" -body {
    cuts [file join $gds none.gds]
} -match glob -result {1 {cuts: cannot read *none.gds*}}

test lef-5.7 "a file that is no GDS fails" -body {
    cuts [file join $cases flare_sensor_s3_magic.lef]
} -match glob -result {1 {cuts: cannot read *flare_sensor_s3_magic.lef*}}

test lef-5.8 "the built latch's LEF holds each cut of its GDS" -body {
    set lef [bytes [file join $root lef flare_alarm_1.lef]]
    set count 0
    foreach line [split [lindex [cuts [file join $root build gds flare_alarm_1.gds]] 1] \n] {
        lassign $line layer left bottom right top
        incr count [string match "*\n        RECT $left $bottom $right $top ;\n*" $lef]
    }
    set count
} -result 115

file delete -force $scratch
cleanupTests
