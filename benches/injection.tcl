namespace eval injection {
    variable shapes {
        laser {rise 20e-12 fall 400e-12}
        ion   {rise 5e-12 fall 50e-12}
    }

    # the decade below twice the reference, bisected on a log scale
    variable decade 10.0
    variable resolution 1.02

    # a transient that needs more accepted points than this has crawled
    variable point_limit 20000

    # ngspice cannot stop a run on rejected steps, so they are counted after it
    variable rejected_limit 5000

    # Decks with islands integrate with Gear, which damps the ringing the
    # trapezoidal rule can leave where the well diodes turn on. Their
    # operating point is found by a fixed ladder of gmin steps, because
    # the plain Newton iteration and the adaptive ladder both accept
    # points with the wells forward-biased and milliamperes from the supply.
    # Ten steps left the alarm latch with a pass device from Q to store at
    # a point from which the first time step failed at typ; twenty do not.
    variable island_options {.option noopiter gminsteps=20 method=gear}

    # isolbox takes its inner p-well as its outer size less 2.1 um
    variable isolbox_margin 2.1

    # isolbox gives its capacitance diode dincaparea the perimeter
    # 2 (w + l) - 11.4 um, which turns negative at or below this w + l
    variable isolbox_sum 5.7

    # The islands' cells are written anew from the kit's diodes.lib under
    # the prefix, so a header that loads cornerDIO.lib keeps its own.
    variable split_cells {isolbox dpwdnw ddnwpsub}
    variable split_prefix flare_

    # far below any current of an island up to 1.5 V forward at 125 C
    variable split_saturation 1e-40

    # a model or instance parameter's value, plain or quoted
    variable parameter_value {('[^']*'|\{[^\}]*\}|[^\s'\{\}()=]+)}

    variable bias_share 0.1

    # the laser-mapping paper's rectangular pulses: current, widths, edges
    variable pulse_current 10e-3
    variable pulse_widths {600e-12 900e-12}
    variable pulse_edge 10e-12
    variable transients 0
    variable benches [file dirname [file normalize [info script]]]
}

proc injection::fail {message} {
    return -code error -errorcode {FLARE INJECTION} $message
}

# plain decimal numbers only, because Tcl also reads nan, inf and hex
proc injection::positive {text} {
    if {![regexp {^[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$|^\.[0-9]+([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {$text > 0}]
}

proc injection::environment {} {
    set result {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
        dict set result $name $::env($name)
    }
    if {![positive [dict get $result SIGNOFF_VDD]]} {
        fail "SIGNOFF_VDD is no supply in volts"
    }
    foreach name {SIGNOFF_SEED SIGNOFF_PROCESS} {
        dict set result $name [expr {[info exists ::env($name)] ? $::env($name) : ""}]
    }
    return $result
}

# netlist

proc injection::read_subckt {file cell} {
    if {![file readable $file]} {
        fail "$file: cannot read the netlist"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set ports {}
    set devices {}
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        switch -glob -- $first {
            x* - m* {
                lappend devices [device $file $words]
            }
            c* - r* {
                if {[llength $words] < 4} {
                    fail "$file: garbled line in $cell: $line"
                }
            }
            default {
                fail "$file: unexpected line in $cell: $line"
            }
        }
    }
    if {!$found} {
        fail "$file: no subcircuit $cell"
    }
    if {$inside} {
        fail "$file: subcircuit $cell has no .ends"
    }
    if {[llength $devices] == 0} {
        fail "$file: subcircuit $cell has no transistors"
    }
    if {[llength $ports] == 0} {
        fail "$file: subcircuit $cell has no ports"
    }
    return [dict create ports $ports devices $devices]
}

proc injection::device {file words} {
    set name [lindex $words 0]
    if {[llength $words] < 6} {
        fail "$file: garbled device line: [join $words]"
    }
    set model [lindex $words 5]
    if {[string first = $model] >= 0} {
        fail "$file: garbled device line: [join $words]"
    }
    switch -glob -- [string tolower $model] {
        *nmos* {set type n}
        *pmos* {set type p}
        default {
            fail "$file: device $name has model $model, which is no transistor the bench knows"
        }
    }
    lassign [lrange $words 1 4] drain gate source body
    return [dict create name $name type $type drain $drain gate $gate source $source body $body]
}

# Junctions are every drain and source not tied to its own body. A net
# whose diffusions of one type sit in two wells gives one junction a well,
# named NET/TYPE@BODY.
proc injection::junctions {devices} {
    set seen {}
    set bodies {}
    foreach device $devices {
        set body [dict get $device body]
        set type [dict get $device type]
        foreach terminal {drain source} {
            set net [dict get $device $terminal]
            if {$net eq $body || [dict exists $seen [list $net $type $body]]} {
                continue
            }
            dict set seen [list $net $type $body] {}
            dict lappend bodies $net/$type $body
        }
    }
    set result {}
    foreach key [dict keys $seen] {
        lassign $key net type body
        set name $net/$type
        if {[llength [dict get $bodies $name]] > 1} {
            append name @$body
        }
        lappend result [dict create name $name net $net type $type body $body]
    }
    return [lsort -command injection::by_name $result]
}

proc injection::by_name {first second} {
    string compare [dict get $first name] [dict get $second name]
}

# islands

# Reads NET:KIND:W:L,... with W and L in um. An nwell island is an NWell
# tied to NET over the substrate, a pwell island a p-well isolated by
# nBuLay inside an NWell at VDD.
proc injection::read_islands {text} {
    variable isolbox_margin
    variable isolbox_sum
    set islands {}
    set nets {}
    foreach entry [split $text ,] {
        set fields [split $entry :]
        if {[llength $fields] != 4 || [lindex $fields 0] eq "" || [regexp {\s} $entry]} {
            fail "--islands entry '$entry' is not NET:KIND:W:L"
        }
        lassign $fields net kind width length
        if {$kind ni {nwell pwell}} {
            fail "--islands entry '$entry' has the unknown kind '$kind' (nwell or pwell)"
        }
        if {![positive $width] || ![positive $length]} {
            fail "--islands entry '$entry' needs a width and a length in um above 0"
        }
        if {$kind eq "pwell" && ($width <= $isolbox_margin || $length <= $isolbox_margin)} {
            fail "--islands entry '$entry': an isolbox needs a width and a length above $isolbox_margin um"
        }
        if {$kind eq "pwell" && $width + $length <= $isolbox_sum} {
            fail "--islands entry '$entry': an isolbox needs a width and a length above $isolbox_sum um together"
        }
        if {$net in $nets} {
            fail "--islands names the net $net twice"
        }
        lappend nets $net
        lappend islands [dict create net $net kind $kind width $width length $length]
    }
    return $islands
}

# an nwell island is the body of p devices, a pwell island of n devices
proc injection::check_islands {islands devices} {
    foreach island $islands {
        set net [dict get $island net]
        set types {}
        foreach device $devices {
            if {[dict get $device body] eq $net} {
                lappend types [dict get $device type]
            }
        }
        if {[llength $types] == 0} {
            fail "island on $net: no device has $net as its body"
        }
        set type [expr {[dict get $island kind] eq "nwell" ? "p" : "n"}]
        if {$type ni $types} {
            fail "island on $net is a [dict get $island kind], but only [lindex $types 0] devices have $net as their body"
        }
    }
}

# every body other than the rails is an island with its junction
proc injection::check_bodies {islands devices} {
    set nets [lmap island $islands {dict get $island net}]
    foreach device $devices {
        set body [dict get $device body]
        if {$body ni {VDD VSS} && $body ni $nets} {
            fail "device [dict get $device name] has the body $body, which no island gives a junction"
        }
    }
}

# The island's junction to the rail it sits in: NWell over the substrate
# (n over VSS) or p-well inside the NWell at VDD (p under VDD).
proc injection::island_junction {island} {
    set net [dict get $island net]
    if {[dict get $island kind] eq "nwell"} {
        return [dict create name $net/well net $net type n body VSS]
    }
    return [dict create name $net/well net $net type p body VDD]
}

# A drawn well gives its own area and perimeter. An island's NWell meets the
# substrate (ddnwpsub); a p-well meets only its NWell ring and nBuLay
# (dpwdnw), because the ring's own junction lies between the two supplies.
proc injection::island_line {index island node} {
    variable split_prefix
    if {[dict exists $island area]} {
        set area [format %.6g [dict get $island area]]
        set perimeter [format %.6g [dict get $island perimeter]]
        if {[dict get $island kind] eq "nwell"} {
            return "xisland$index $node VSS ${split_prefix}ddnwpsub ab=${area}p pb=${perimeter}u"
        }
        return "xisland$index $node VDD ${split_prefix}dpwdnw aw=${area}p pw=${perimeter}u"
    }
    set size [format "w=%.6gu l=%.6gu" [dict get $island width] [dict get $island length]]
    if {[dict get $island kind] eq "nwell"} {
        return "xisland$index $node VSS ${split_prefix}ddnwpsub $size"
    }
    return "xisland$index $node VDD VSS ${split_prefix}isolbox $size"
}

proc injection::island_text {island} {
    set net [dict get $island net]
    set junction [island_junction $island]
    set hit "hit as [dict get $junction name] ([dict get $junction type] against [dict get $junction body])"
    if {[dict exists $island area]} {
        if {[dict get $island kind] eq "nwell"} {
            set placed "ddnwpsub from $net to VSS"
        } else {
            set placed "dpwdnw from $net to its NWell ring at VDD"
        }
        return "island $net: the kit's $placed, its sidewall capacitances split,\
            area [dict get $island area] um2 and perimeter [dict get $island perimeter] um [dict get $island source], $hit"
    }
    if {[dict get $island kind] eq "nwell"} {
        set placed "ddnwpsub from $net to VSS"
    } else {
        set placed "isolbox from $net to an NWell at VDD over VSS"
    }
    return "island $net: the kit's $placed, its sidewall capacitances split,\
        w=[dict get $island width] um l=[dict get $island length] um, $hit"
}

# dpwdnw gives its capacitance diode the perimeter less this, in um
namespace eval injection {
    variable dpwdnw_perimeter 3.0
}

# Reads the isolated wells drawn in a GDS, each line NET KIND AREA PERIMETER
# in um2 and um as benches/well_junctions.py prints them for the cell's well
# map, with that script's notes passed on.
proc injection::drawn_islands {gds map} {
    variable benches
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        fail "PYTHON_EXE is not set, so the drawn wells cannot be read"
    }
    set script [file join $benches well_junctions.py]
    if {[catch {exec $::env(PYTHON_EXE) $script $gds $map 2>@1} output]} {
        fail "the drawn wells of $gds: [lindex [split [string trim $output] \n] end]"
    }
    return [read_wells $output $gds]
}

proc injection::read_wells {output gds} {
    variable dpwdnw_perimeter
    set islands {}
    set nets {}
    foreach line [split [string trim $output] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match "note: *" $line]} {
            note "$gds: [string range $line 6 end]"
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            fail "the drawn wells of $gds: cannot read '$line'"
        }
        lassign $fields net kind area perimeter
        if {$kind ni {nwell pwell} || ![positive $area] || ![positive $perimeter]} {
            fail "the drawn wells of $gds: cannot read '$line'"
        }
        if {$kind eq "pwell" && $perimeter <= $dpwdnw_perimeter} {
            fail "the drawn wells of $gds: the p-well $net has a perimeter of $perimeter um, and dpwdnw needs more than $dpwdnw_perimeter um"
        }
        if {$net in $nets} {
            fail "the drawn wells of $gds: the net $net is given twice"
        }
        lappend nets $net
        lappend islands [dict create net $net kind $kind area $area perimeter $perimeter \
            source "read from $gds by benches/well_junctions.py"]
    }
    if {[llength $islands] == 0} {
        fail "the drawn wells of $gds: no well"
    }
    return $islands
}

proc injection::read_text {file what} {
    if {![file readable $file]} {
        fail "$file: cannot read $what"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc injection::models_folder {} {
    return $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
}

# The subcircuits the islands use must take the pins and sizes given here.
proc injection::check_diodes {} {
    set file [models_folder]/diodes.lib
    set text [read_text $file "the kit's diodes"]
    foreach {cell pins} {ddnwpsub {NWell bn} isolbox {isosub NWell bn}} {
        if {![regexp -line -- "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> found]} {
            fail "$file: no subcircuit $cell"
        }
        if {[regexp -all -inline {\S+} $found] ne $pins} {
            fail "$file: $cell has the pins $found, the bench connects $pins"
        }
        set start [string first ".subckt $cell" $text]
        set body [string range $text $start [string first ".ends $cell" $text $start]]
        foreach parameter {w l} {
            if {![regexp -line -- "^\\+\\s*$parameter\\s*=" $body]} {
                fail "$file: $cell takes no parameter $parameter"
            }
        }
    }
}

# split diodes

# Groups a spice text into statements, each a dict of its first line's
# number, its physical lines and its text without the plus signs. A
# comment between continuation lines stays among the statement's lines,
# as ngspice skips it there.
proc injection::statements {text} {
    set result {}
    set pending {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            lappend pending [list $number $line]
            continue
        }
        if {[string index $trimmed 0] eq "+" && [llength $result] > 0} {
            set statement [lindex $result end]
            foreach entry $pending {
                dict lappend statement lines [lindex $entry 1]
            }
            dict lappend statement lines $line
            dict append statement text " [string range $trimmed 1 end]"
            lset result end $statement
            set pending {}
            continue
        }
        foreach entry $pending {
            lappend result [dict create number [lindex $entry 0] lines [list [lindex $entry 1]] text {}]
        }
        set pending {}
        lappend result [dict create number $number lines [list $line] text $trimmed]
    }
    foreach entry $pending {
        lappend result [dict create number [lindex $entry 0] lines [list [lindex $entry 1]] text {}]
    }
    return $result
}

# Reads KEY=VALUE pairs, a value plain or quoted, into a dict with lower
# case keys. Anything else in the text is unreadable, and so is a key
# given twice.
proc injection::pairs {text where} {
    variable parameter_value
    set pattern "(\\w+)\\s*=\\s*$parameter_value"
    set rest [string map {( " " ) " "} [regsub -all $pattern $text " "]]
    if {[string trim $rest] ne ""} {
        fail "$where: the split cannot read '[string trim $rest]'"
    }
    set result {}
    foreach {-> key value} [regexp -all -inline $pattern $text] {
        set key [string tolower $key]
        if {[dict exists $result $key]} {
            fail "$where: $key is given twice"
        }
        dict set result $key $value
    }
    return $result
}

# The diode corners of cornerDIO.lib all load diodes.lib and set only
# parameters of other diodes, so the split library, which reads
# diodes.lib alone, serves every corner. This checks that the kit still
# does so.
proc injection::check_diode_corners {cells_text} {
    set file [models_folder]/cornerDIO.lib
    set text [read_text $file "the kit's diode corners"]
    set words [lsort -unique [string tolower [regexp -all -inline {[A-Za-z_]\w*} $cells_text]]]
    set sections {}
    set section {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        switch -- [lindex $fields 0] {
            .lib {
                set section [lindex $fields 1]
                dict set sections $section {includes {} parameters {}}
            }
            .endl {
                set section {}
            }
            .include {
                if {$section ne ""} {
                    dict with sections $section {
                        lappend includes [string trim [lindex $fields 1] {"'}]
                    }
                }
            }
            .param {
                if {$section ne ""} {
                    dict with sections $section {
                        foreach {-> name} [regexp -all -inline {(\w+)\s*=} [lrange $fields 1 end]] {
                            lappend parameters $name
                        }
                    }
                }
            }
        }
    }
    foreach corner {dio_tt dio_ss dio_ff} {
        if {![dict exists $sections $corner]} {
            fail "$file: no section $corner"
        }
        if {"diodes.lib" ni [dict get $sections $corner includes]} {
            fail "$file: section $corner does not load diodes.lib, so its island diodes may differ"
        }
        foreach name [dict get $sections $corner parameters] {
            if {$name in $words} {
                fail "$file: section $corner sets $name, which the island diodes read"
            }
        }
    }
}

# Writes flare_diodes.lib into the folder with the kit's isolbox, dpwdnw
# and ddnwpsub under the prefix flare_, every diode of a model with a
# sidewall capacitance split in two, and returns its path.
proc injection::split_library {folder} {
    variable split_cells
    variable split_prefix
    set file [models_folder]/diodes.lib
    set statements [statements [read_text $file "the kit's diodes"]]

    # cells of the kit
    set ranges {}
    set cells_text {}
    foreach cell $split_cells {
        set start -1
        set index 0
        foreach statement $statements {
            set words [regexp -all -inline {\S+} [dict get $statement text]]
            if {$start < 0} {
                if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
                    set start $index
                }
            } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
                if {[llength $words] > 1 && [lindex $words 1] ne $cell} {
                    fail "$file line [dict get $statement number]: subcircuit $cell ends as [lindex $words 1]"
                }
                break
            } elseif {[string tolower [lindex $words 0]] eq ".subckt"} {
                fail "$file line [dict get $statement number]: subcircuit $cell has no .ends"
            }
            incr index
        }
        if {$start < 0} {
            fail "$file: no subcircuit $cell"
        }
        if {$index == [llength $statements]} {
            fail "$file: subcircuit $cell has no .ends"
        }
        dict set ranges $cell [list $start $index]
        foreach statement [lrange $statements $start $index] {
            append cells_text [dict get $statement text] \n
        }
    }
    check_diode_corners $cells_text

    set lines [list "* island diodes written by benches/injection.tcl from $file" \
        "* cells [join $split_cells {, }] under the prefix $split_prefix, sidewall capacitances split into bottom diodes"]
    foreach cell $split_cells {
        lassign [dict get $ranges $cell] start end
        lappend lines "" {*}[split_cell $file [lrange $statements $start $end]]
    }
    set path [file join $folder flare_diodes.lib]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# ngspice's level-1 diode continues the sidewall depletion charge above
# FCS*PHP with the bottom junction's F1 where the sidewall's own F1
# belongs. The charge then jumps by CJSW*PJ*(F1(VJ,M) - F1(PHP,MJSW)) as
# the junction crosses FCS*PHP, and no time step gets past the jump. Each
# such diode is split: its model loses the sidewall capacitance, and a
# second diode of area PJ and no perimeter carries it as a bottom one
# (CJ=CJSW, M=MJSW, VJ=PHP, FC=FCS, CTA=CTP, TPB=TPHP). ngspice takes the
# bottom and sidewall charge, capacitance and temperature scaling from
# the same formulas, so the split changes nothing where ngspice is right
# and makes the charge continuous at the knee. The second diode's own
# current is negligible, but it adds one gmin across the junction.
proc injection::split_cell {file statements} {
    variable split_cells
    variable split_prefix
    variable parameter_value
    set moved {cjsw cj cjp cj mjsw m php vj fcs fc ctp cta tphp tpb}
    set shared {level tnom tlev tlevc eg gap1 gap2}

    # models, and those with a sidewall capacitance
    set models {}
    set split {}
    foreach statement $statements {
        set where "$file line [dict get $statement number]"
        if {![regexp -nocase {^\.model\s+(\S+)\s+(\w+)\M(.*)$} [dict get $statement text] -> name type rest]} {
            continue
        }
        set name [string tolower $name]
        if {[string tolower $type] ne "d"} {
            continue
        }
        set parameters [pairs $rest $where]
        dict set models $name $parameters
        if {![dict exists $parameters cjsw] && ![dict exists $parameters cjp]} {
            continue
        }
        foreach key {mjsw php} {
            if {![dict exists $parameters $key]} {
                fail "$where: model $name has a sidewall capacitance but no $key"
            }
        }
        foreach key {rs rsw} {
            if {[dict exists $parameters $key]} {
                fail "$where: model $name has a sidewall capacitance and $key, which the split cannot keep"
            }
        }
        if {[dict exists $parameters level] && [dict get $parameters level] ne "1"} {
            fail "$where: model $name is of level [dict get $parameters level], the split takes level 1 only"
        }
        dict set split $name $parameters
    }

    set lines {}
    foreach statement $statements {
        set where "$file line [dict get $statement number]"
        set text [dict get $statement text]
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        set physical [dict get $statement lines]
        switch -glob -- $first {
            "" - .param - .params - .if - .elseif - .else - .endif {
                lappend lines {*}$physical
            }
            .subckt - .ends {
                if {[llength $words] > 1} {
                    lset physical 0 [regsub {^(\s*\S+\s+)\S+} [lindex $physical 0] "\\1$split_prefix[lindex $words 1]"]
                }
                lappend lines {*}$physical
            }
            .model {
                regexp -nocase {^\.model\s+(\S+)} $text -> name
                set key [string tolower $name]
                if {![dict exists $split $key]} {
                    lappend lines {*}$physical
                    continue
                }
                set pattern "\\m([join [dict keys $moved] |])\\s*=\\s*$parameter_value"
                foreach line $physical {
                    if {[string index [string trim $line] 0] ne "*"} {
                        set line [regsub -all -nocase $pattern $line ""]
                        if {[string trim $line] eq "+"} {
                            continue
                        }
                    }
                    lappend lines $line
                }
                lappend lines {*}[sidewall_model $name [dict get $split $key] $moved $shared]
            }
            d* {
                if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+([^\s=]+)(\s.*)?$} $text -> name anode cathode model rest]} {
                    fail "$where: the split cannot read the diode: $text"
                }
                set parameters [pairs $rest $where]
                set key [string tolower $model]
                if {![dict exists $models $key]} {
                    fail "$where: diode $name uses the model $model, which the subcircuit does not hold"
                }
                lappend lines {*}$physical
                if {![dict exists $split $key]} {
                    continue
                }
                if {![dict exists $parameters pj]} {
                    fail "$where: diode $name of the model $model, which has a sidewall capacitance, gives no pj"
                }
                set line "${name}_sidewall $anode $cathode ${model}_sidewall area=[dict get $parameters pj] pj=0"
                dict for {parameter value} $parameters {
                    if {$parameter ni {area pj}} {
                        append line " $parameter=$value"
                    }
                }
                lappend lines $line
            }
            x* {
                set count [llength $words]
                for {set index 1} {$index < [llength $words]} {incr index} {
                    if {[string first = [lindex $words $index]] >= 0} {
                        set count $index
                        break
                    }
                }
                set head [regexp -all -inline {\S+} [lindex $physical 0]]
                if {$count < 3 || [llength $head] < $count || [lrange $head 0 [expr {$count - 1}]] ne [lrange $words 0 [expr {$count - 1}]]} {
                    fail "$where: the split cannot read the subcircuit call: $text"
                }
                set called [lindex $words [expr {$count - 1}]]
                if {$called in $split_cells} {
                    set pattern "^(\\s*(?:\\S+\\s+){[expr {$count - 1}]})\\S+"
                    lset physical 0 [regsub $pattern [lindex $physical 0] "\\1$split_prefix$called"]
                }
                lappend lines {*}$physical
            }
            default {
                fail "$where: the split cannot read: [lindex $physical 0]"
            }
        }
    }
    return $lines
}

# the model of the second diode, with the sidewall's parameters as bottom ones
proc injection::sidewall_model {name parameters moved shared} {
    variable split_saturation
    set head ".model ${name}_sidewall d"
    dict for {key value} $parameters {
        if {$key in $shared} {
            append head " $key=$value"
        }
    }
    set lines [list "" $head "+is=$split_saturation"]
    if {![dict exists $parameters fcs]} {
        dict set parameters fcs 0.5
    }
    dict for {key value} $parameters {
        if {[dict exists $moved $key]} {
            lappend lines "+[dict get $moved $key]=$value"
        }
    }
    return $lines
}

# n diffusion is reverse-biased above its body, p diffusion below it
proc injection::reverse_bias {junction voltages} {
    foreach net [list [dict get $junction net] [dict get $junction body]] {
        if {![dict exists $voltages $net]} {
            fail "no voltage for net $net of junction [dict get $junction name]"
        }
    }
    set node [dict get $voltages [dict get $junction net]]
    set body [dict get $voltages [dict get $junction body]]
    if {[dict get $junction type] eq "n"} {
        return [expr {$node - $body}]
    }
    return [expr {$body - $node}]
}

proc injection::split_by_bias {junctions voltages vdd} {
    variable bias_share
    set hit {}
    set low {}
    foreach junction $junctions {
        set bias [reverse_bias $junction $voltages]
        dict set junction bias $bias
        if {$bias > $bias_share * $vdd} {
            lappend hit $junction
        } else {
            lappend low $junction
        }
    }
    return [list $hit $low]
}

# hit source

proc injection::current {charge shape} {
    variable shapes
    if {![dict exists $shapes $shape]} {
        fail "unknown pulse shape $shape"
    }
    set rise [dict get $shapes $shape rise]
    set fall [dict get $shapes $shape fall]
    return [expr {$charge / ($fall - $rise)}]
}

# the source pulls an n node towards its body and pushes a p node away from it
proc injection::hit_line {junction node body charge shape start} {
    variable shapes
    set peak [current $charge $shape]
    set rise [dict get $shapes $shape rise]
    set fall [dict get $shapes $shape fall]
    set wave [format "exp(0 %.6g %.6g %.6g %.6g %.6g)" $peak $start $rise $start $fall]
    if {[dict get $junction type] eq "n"} {
        return "ihit $node $body $wave"
    }
    return "ihit $body $node $wave"
}

# A rectangular pulse whose charge is the current times the width: the
# flat top is one edge shorter than the width. It flows as a hit does.
proc injection::pulse_line {junction node body current width start} {
    variable pulse_edge
    if {$width <= $pulse_edge} {
        fail "a pulse of [format %.6g $width] s is no longer than its edges"
    }
    set flat [expr {$width - $pulse_edge}]
    set wave [format "pulse(0 %.6g %.6g %.6g %.6g %.6g 1)" $current $start $pulse_edge $pulse_edge $flat]
    if {[dict get $junction type] eq "n"} {
        return "ipulse $node $body $wave"
    }
    return "ipulse $body $node $wave"
}

# ngspice

proc injection::spiceinit {folder} {
    set lines {"set num_threads=1" "set ng_nomodcheck" "set numdgt=10"}
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
}

# Runs one transient deck and returns its measures. The deck body holds
# the circuit; the control block adds the point limit, the count of
# rejected steps and the measures, each given as {name expression}. The
# step is also the largest step.
proc injection::simulate {folder name body stop measures {step {}}} {
    variable point_limit
    variable transients

    if {$step eq ""} {
        set step [expr {$stop / 500.0}]
    }
    set control [list ".control" "stop after $point_limit" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $step] \
        "let points = length(time)" "let finish = time\[length(time) - 1\]" \
        "print points" "print finish" "rusage accept rejected traniter"]
    foreach measure $measures {
        lassign $measure label expression
        lappend control "meas tran $label $expression"
    }
    lappend control ".endc" ".end"

    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "* flare charge injection $name"
    puts $channel [join $body \n]
    puts $channel [join $control \n]
    close $channel

    incr transients
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b $name.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    return [read_measures $deck $output $stop $measures $status 1]
}

# With counted, the output must give ngspice's count of rejected steps.
proc injection::read_measures {deck output stop measures status {counted 0}} {
    variable point_limit
    variable rejected_limit
    if {$status} {
        set problem [lindex [split [string trim $output] \n] end]
        regexp -nocase -line {^.*error.*$} $output problem
        if {[regexp -line {Timestep too small; (?:time = (\S+), timestep = \S+|initial timepoint): (.*)$} $output -> moment trouble]} {
            set moment [expr {$moment eq "" ? "the initial time point" : "$moment s"}]
            set problem "timestep too small at $moment, $trouble"
        }
        fail "deck $deck: ngspice failed: $problem"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> label value]} {
            if {[string is double -strict $value]} {
                dict set values [string tolower $label] $value
            }
        }
    }
    if {[regexp -line {condition met: stop\s+after} $output]} {
        fail "deck $deck: crawled: the transient needed more than $point_limit points"
    }
    if {[regexp -line {^\s*Rejected timepoints\s*=\s*(\S+)} $output -> rejected]} {
        if {![string is entier -strict $rejected]} {
            fail "deck $deck: garbled count of rejected steps: $rejected"
        }
        if {$rejected > $rejected_limit} {
            fail "deck $deck: crawled: the transient rejected more than $rejected_limit steps"
        }
    } elseif {$counted} {
        fail "deck $deck: ngspice gave no count of rejected steps"
    }
    foreach label {points finish} {
        if {![dict exists $values $label]} {
            fail "deck $deck: no transient ([lindex [split [string trim $output] \n] end])"
        }
    }
    if {[dict get $values finish] < $stop * (1.0 - 1e-6)} {
        fail "deck $deck: the transient stopped at [dict get $values finish] s of $stop s"
    }
    set result {}
    foreach measure $measures {
        set label [string tolower [lindex $measure 0]]
        if {![dict exists $values $label]} {
            fail "deck $deck: measure $label failed"
        }
        dict set result $label [dict get $values $label]
    }
    return $result
}

# search

# Bisects on a log scale between low and high for the least charge that
# upsets. The command gets a charge and answers 1 for an upset. A charge
# at an end that was never tried is tried once, so a result outside the
# range is reported as such, never as a charge inside it.
proc injection::bisect {upset low high {high_known 0}} {
    variable resolution
    if {!($low > 0 && $high > $low)} {
        fail "bisection needs 0 < low < high, got $low and $high"
    }
    set bottom $low
    set seen_pass 0
    set seen_upset $high_known
    set runs 0
    while {$high / $low > $resolution} {
        set middle [expr {sqrt($low * $high)}]
        incr runs
        if {[{*}$upset $middle]} {
            set high $middle
            set seen_upset 1
        } else {
            set low $middle
            set seen_pass 1
        }
    }
    set bound inside
    if {!$seen_upset} {
        incr runs
        if {![{*}$upset $high]} {
            set bound above
        }
    } elseif {!$seen_pass} {
        incr runs
        if {[{*}$upset $bottom]} {
            set bound below
            set high $bottom
        }
    }
    return [dict create charge $high bound $bound runs $runs]
}

# Finds the count weakest of the candidates, which all upset at high.
# After count of them are bisected, each further one is first tried at the
# greatest charge kept so far, and bisected below it only if it upsets.
proc injection::weakest {candidates upset low high count} {
    set kept {}
    set runs 0
    foreach candidate $candidates {
        if {[llength $kept] < $count} {
            set result [bisect [list {*}$upset $candidate] $low $high 1]
        } else {
            set limit [dict get [lindex $kept end] charge]
            incr runs
            if {![{*}$upset $candidate $limit]} {
                continue
            }
            set result [bisect [list {*}$upset $candidate] $low $limit 1]
        }
        incr runs [dict get $result runs]
        lappend kept [dict merge $result [dict create target $candidate]]
        set kept [lrange [lsort -command injection::by_charge $kept] 0 [expr {$count - 1}]]
    }
    return [dict create kept $kept runs $runs]
}

proc injection::by_charge {first second} {
    set a [dict get $first charge]
    set b [dict get $second charge]
    expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}
}
