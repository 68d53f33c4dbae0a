package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches island_check.tcl]
set cases [file join $root tests cases hardened_bench]
set inverter [file join $cases inverter.spice]
set loop [file join $cases loop.spice]
set kit_cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set models_folder $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

set scratch_handle [file tempfile scratch flare_hardened]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    set errorcode {}
    if {[dict exists $options -errorcode]} {
        set errorcode [dict get $options -errorcode]
    }
    return [list $code $errorcode $message]
}

proc family {name} {
    dict get $injection::families $name
}

proc folder {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    injection::spiceinit $path
    return $path
}

set header [makeFile [join [list ".lib $models_folder/cornerMOSlv.lib mos_tt" ".temp 25" ".param vdd=1.2"] \n] typ.spice]

# families
test hardened-1.1 "the hardened majority holds the inverted majority in all eight states" -body {
    set states [dict get [family hardened_majority] states]
    set wrong {}
    dict for {name state} $states {
        lassign [split [string range $name end-2 end] ""] a b c
        if {[dict get $state level] != ($a + $b + $c < 2)} {
            lappend wrong $name
        }
    }
    list [dict size $states] $wrong [dict get [family hardened_majority] threshold]
} -result {8 {} {inputs_000 inputs_001 inputs_010 inputs_011 inputs_100 inputs_101 inputs_110 inputs_111}}

test hardened-1.2 "the kit majority holds the majority in all eight states" -body {
    set wrong {}
    dict for {name state} [dict get [family kit_majority] states] {
        lassign [split [string range $name end-2 end] ""] a b c
        if {[dict get $state level] != ($a + $b + $c >= 2)} {
            lappend wrong $name
        }
        if {[dict get $state inputs] ne [list A [list 0 $a] B [list 0 $b] C [list 0 $c]]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test hardened-1.3 "the loop takes its states from initial conditions and is judged held" -body {
    set family [family hardened_loop]
    lmap state {stored_0 stored_1} {
        list [dict get $family states $state level] [dict get $family states $state inputs] \
            [dict get $family states $state initial]
    }
} -result {{0 {} {Q 0 QB 1}} {1 {} {Q 1 QB 0}}}

test hardened-1.4 "the families' ports are those of their netlists" -body {
    set netlists [list hardened_inverter $inverter flare_hardened_inverter_triple \
        hardened_loop $loop flare_hardened_loop_triple \
        sg13g2_inv_2 $kit_cells sg13g2_inv_2 sg13g2_buf_1 $kit_cells sg13g2_buf_1 \
        sg13g2_dlhr_1 $kit_cells sg13g2_dlhr_1]
    lmap {name file cell} $netlists {
        expr {[lsort [dict get [family $name] ports]] eq [lsort [dict get [injection::read_subckt $file $cell] ports]]}
    }
} -result {1 1 1 1 1}

# decks
proc setup {cell file family {islands {}}} {
    set circuit [injection::read_subckt $file $cell]
    set folder [folder $cell]
    set library {}
    if {[llength $islands] > 0} {
        set library [list ".include [injection::split_library $folder]"]
    }
    dict create cell $cell family [family $family] circuit $circuit vdd 1.2 folder $folder \
        junctions [injection::junctions [dict get $circuit devices]] islands $islands library $library \
        header $::header netlist $file
}

test hardened-2.1 "a loop state sets Q and QB by an initial condition" -body {
    set setup [setup flare_hardened_loop_triple $loop hardened_loop]
    lsearch -inline -glob [injection::body $setup stored_1] .ic*
} -result {.ic v(Q)=1.2 v(QB)=0}

test hardened-2.2 "a deck with islands loads the split diodes and places the islands" -body {
    set setup [setup flare_hardened_inverter_triple $inverter hardened_inverter \
        [injection::read_islands kp:nwell:4:3,kn:pwell:5:4]]
    lsearch -all -inline -regexp [injection::body $setup input_low] {^(\.lib|\.include .*diodes|xisland)}
} -result [list ".include $scratch/flare_hardened_inverter_triple/flare_diodes.lib" \
    "xisland1 xdut.kp VSS flare_ddnwpsub w=4u l=3u" "xisland2 xdut.kn VDD VSS flare_isolbox w=5u l=4u"]

# kit majority
test hardened-3.1 "the kit majority is flattened from two nand2 and one o21ai" -body {
    set file [file join $scratch kit_majority.spice]
    injection::kit_majority_netlist $file
    set circuit [injection::read_subckt $file kit_majority]
    list [dict get $circuit ports] [llength [dict get $circuit devices]] \
        [lindex [dict get $circuit devices] 3] [lindex [dict get $circuit devices] 5]
} -result {{A B C Y VDD VSS} 14 {name Xnand_ab_N0 type n drain nand_ab_Y gate A source nand_ab_net1 body VSS} {name Xor_c_P1 type p drain or_c_Y gate B source or_c_net14 body VDD}}

test hardened-3.2 "a kit without its cell netlist fails" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
    try {
        failure {injection::kit_majority_netlist [file join $scratch kit_majority.spice]}
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -match glob -result {1 {FLARE INJECTION} {*cannot read the kit's cell netlist}}

test hardened-3.3 "a kit netlist without the o21ai fails" -body {
    set file [makeFile [join {".subckt sg13g2_nand2_1 Y A B VDD VSS" "XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n" ".ends"} \n] cells.spice]
    failure {injection::kit_cells $file {sg13g2_nand2_1 sg13g2_o21ai_1}}
} -match glob -result {1 {FLARE INJECTION} {*no transistors of sg13g2_o21ai_1}}

test hardened-3.4 "a garbled line inside a kit cell fails" -body {
    set file [makeFile [join {".subckt sg13g2_nand2_1 Y A B VDD VSS" "XP1 Y B VDD" ".ends"} \n] cells.spice]
    failure {injection::kit_cells $file {sg13g2_nand2_1}}
} -match glob -result {1 {FLARE INJECTION} {*garbled device line in sg13g2_nand2_1*}}

# The inputs step through the eight codes, one a nanosecond, and Y is read
# at the end of each.
test hardened-3.5 "the kit majority computes the majority" -setup {
    set folder [folder majority]
} -body {
    set file [file join $folder kit_majority.spice]
    injection::kit_majority_netlist $file
    set deck [list ".include $header" ".include $file" "vsupply VDD 0 1.2" "vground VSS 0 0" \
        "xdut A B C Y VDD VSS kit_majority" "cload Y 0 5f"]
    foreach {port bit} {a 2 b 1 c 0} {
        set points {}
        for {set code 0} {$code < 8} {incr code} {
            set level [expr {(($code >> $bit) & 1) * 1.2}]
            lappend points [expr {$code * 1e-9 + 20e-12}] $level [expr {($code + 1) * 1e-9}] $level
        }
        lappend deck "v$port [string toupper $port] 0 pwl(0 0 [join $points])"
    }
    set measures {}
    for {set code 0} {$code < 8} {incr code} {
        lappend measures [list y$code "find v(Y) at=[expr {($code + 0.95) * 1e-9}]"]
    }
    set values [injection::simulate $folder majority $deck 8e-9 $measures 10e-12]
    set levels {}
    for {set code 0} {$code < 8} {incr code} {
        lappend levels [expr {[dict get $values y$code] > 0.6}]
    }
    set levels
} -cleanup {
    file delete -force $folder
} -result {0 0 0 1 0 1 1 1}

# hardened cells in ngspice
test hardened-4.1 "the triple-well loop holds both stored states without a hit" -body {
    set setup [setup flare_hardened_loop_triple $loop hardened_loop \
        [injection::read_islands s1_kp:nwell:4:3,s1_kn:pwell:5:4,s2_kp:nwell:4:3,s2_kn:pwell:5:4]]
    lmap state {stored_0 stored_1} {dict get [injection::bias $setup $state] holds}
} -result {1 1}

proc bench {folder arguments} {
    set line [list env SIGNOFF_HEADER=$::header SIGNOFF_NETLIST=$::inverter SIGNOFF_DIR=$folder \
        SIGNOFF_VDD=1.2 SIGNOFF_PROCESS=tt [info nameofexecutable] \
        [file join $::root benches charge_injection.tcl] {*}$arguments]
    set code [catch {exec {*}$line 2>@1} output]
    list $code [regsub {\nchild process exited abnormally$} $output {}]
}

test hardened-5.1 "every mode bisects one junction of the triple-well inverter within its range" -body {
    lassign [bench [file join $scratch every] {--cell flare_hardened_inverter_triple --family hardened_inverter
        --islands kp:nwell:4:3,kn:pwell:5:4 --every --low 120 --high 160 --only input_low:kn/n}] code output
    set lines [lsearch -all -inline -regexp [split $output \n] {^(junction|lowfield|qcrit_fc|failed) }]
    set charge 0
    regexp -line {^junction input_low kn/n (\S+) inside$} $output -> charge
    list $code [llength [lsearch -all $lines lowfield*]] [llength [lsearch -all $lines junction*]] \
        [expr {$charge > 120 && $charge < 160}] [lsearch -inline $lines failed*] \
        [expr {"qcrit_fc = $charge" in $lines}]
} -cleanup {
    file delete -force [file join $scratch every]
} -result {0 8 1 1 {failed = 0} 1}

test hardened-5.2 "a garbled --islands stops the bench with one line" -body {
    bench [file join $scratch garbled] {--cell flare_hardened_inverter_triple --family hardened_inverter
        --islands kp:nwell:4 --every --low 1 --high 2}
} -result {1 {charge_injection: --islands entry 'kp:nwell:4' is not NET:KIND:W:L}}

test hardened-5.3 "an island on a net that is no body stops the bench" -body {
    bench [file join $scratch nobody] {--cell flare_hardened_inverter_triple --family hardened_inverter
        --islands Y:pwell:5:4 --every --low 1 --high 2}
} -result {1 {charge_injection: island on Y: no device has Y as its body}}

# island hand check
# the clamp that hardened-6.1 simulates, 120 fC on a 5 um by 4 um isolbox at typ
set typical {current 53.414e-6 simulated 1.10537}

proc computed {current {temperature 25}} {
    set file $::models_folder/diodes.lib
    island::island_voltage [island::models $file] [island::isolbox_diodes $file 5 4] $current $temperature
}

proc apart {value reference} {
    expr {abs($value / $reference - 1.0)}
}

test hardened-6.1 "the simulated clamp agrees with the diode equations within 0.5 %" -body {
    set output [exec env SIGNOFF_HEADER=$header [info nameofexecutable] [file join $root benches island_check.tcl] \
        --netlist $inverter --dir [file join $scratch check] --island kn:pwell:5:4 2>@1]
    foreach name {island_current_ua island_v_simulated island_v_computed island_apart_pct} {
        regexp -line "^$name = (\\S+)\$" $output -> figure($name)
    }
    list [expr {$figure(island_current_ua) > 0}] [expr {abs($figure(island_apart_pct)) < 0.5}] \
        [expr {abs($figure(island_v_simulated) - 1.105) < 0.02}]
} -cleanup {
    file delete -force [file join $scratch check]
} -result {1 1 1}

test hardened-6.2 "half and twice the current move the voltage past the bound" -body {
    set voltage [dict get $typical simulated]
    list [expr {[apart [computed [expr {0.5 * [dict get $typical current]}]] $voltage] > 0.005}] \
        [expr {[apart [computed [dict get $typical current]] $voltage] < 0.005}] \
        [expr {[apart [computed [expr {2.0 * [dict get $typical current]}]] $voltage] > 0.005}]
} -result {1 1 1}

test hardened-6.3 "a current of the wrong sign finds no forward voltage" -body {
    set result [failure {computed [expr {-[dict get $typical current]}]}]
    list [lindex $result 0] [lindex $result 1]
} -result {1 {FLARE ISLAND}}

test hardened-6.4 "the island conducts forward and blocks in reverse" -body {
    set file $models_folder/diodes.lib
    set models [island::models $file]
    set diodes [island::isolbox_diodes $file 5 4]
    list [expr {[island::island_current $models $diodes 0.9 25] > 1e-6}] \
        [expr {abs([island::island_current $models $diodes -1.0 25]) < 1e-9}] \
        [expr {[island::island_current $models $diodes -1.0 25] < 0}]
} -result {1 1 1}

test hardened-6.5 "the isolbox's diodes take its inner area and edge" -body {
    set diodes [island::isolbox_diodes $models_folder/diodes.lib 5 4]
    list [dict get $diodes dinner] [dict get $diodes dinrevl direction] [dict get $diodes dincaparea perimeter]
} -result {{model dinner_mod direction 1 area 5.51 perimeter 0} -1 6.6}

test hardened-6.6 "diode sizes take only numbers and the isolbox's names" -body {
    list [island::evaluate mf*pws-3 {mf 1 pws 9.6}] \
        [lindex [failure {island::evaluate {mf*pws;exit} {mf 1 pws 9.6}}] 2] \
        [lindex [failure {island::evaluate mf*abus {mf 1 pws 9.6}}] 2]
} -result {6.6 {cannot evaluate the diode size mf*pws;exit} {the diode size mf*abus names abus, which the isolbox gives no value}}

test hardened-6.7 "model cards are read without their commented lines" -body {
    set models [island::models $models_folder/diodes.lib]
    list [dict get $models dinner_mod rs] [dict exists $models dinneredge_mod ikp] [dict get $models dinneredge_mod jsw]
} -result {5e5 0 7.239e-20}

test hardened-6.8 "a model with an expression or another temperature level fails" -body {
    set diodes {d1 {model one direction 1 area 1 perimeter 0}}
    list [lindex [failure {island::check_models {one {tlev 2 bv '(1+xds)'}} $diodes}] 2] \
        [lindex [failure {island::check_models {one {is 1e-18}} $diodes}] 2] \
        [lindex [failure {island::check_models {} $diodes}] 2]
} -result {{model one: bv='(1+xds)' is no number} {model one: the equations here cover tlev=2 only} {no model one for the diode d1}}

test hardened-6.9 "the hand check needs a pwell island" -body {
    list [lindex [failure {island::options {--charge 120}}] 2] \
        [lindex [failure {island::options {--island kp:nwell:4:3}}] 2]
} -result {{no --island} {--island needs one pwell island}}

test hardened-6.10 "a header without a supply fails" -body {
    set file [makeFile ".temp 25" nosupply.spice]
    set saved [array get ::env SIGNOFF_HEADER]
    set ::env(SIGNOFF_HEADER) $file
    try {
        lindex [failure {island::environment {netlist n dir d}}] 2
    } finally {
        unset ::env(SIGNOFF_HEADER)
        array set ::env $saved
    }
} -result "$scratch/nosupply.spice: no .param vdd in volts"

# split library
proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc written_library {} {
    read_file [injection::split_library [folder split]]
}

# the text from .subckt CELL to .ends CELL
proc cell_text {text cell} {
    set start [string first ".subckt $cell " $text]
    set end [string first ".ends $cell" $text $start]
    if {$start < 0 || $end < 0} {
        error "no subcircuit $cell"
    }
    string range $text $start [expr {$end + [string length ".ends $cell"] - 1}]
}

# Writes the split library from a copy of the kit's diode files under
# nokit. Each change to diodes.lib must find its text; the corners are
# the kit's unless given, and absent leaves a file out.
proc split_copy {changes {corners {}}} {
    set folder [folder split]
    set models [file join $::scratch nokit ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    if {$changes ne "absent"} {
        set text [read_file $::models_folder/diodes.lib]
        foreach {from to} $changes {
            if {[string first $from $text] < 0} {
                error "the kit's diodes.lib holds no '$from'"
            }
            set text [string map [list $from $to] $text]
        }
        set channel [open [file join $models diodes.lib] w]
        puts -nonewline $channel $text
        close $channel
    }
    if {$corners eq ""} {
        set corners [read_file $::models_folder/cornerDIO.lib]
    }
    set channel [open [file join $models cornerDIO.lib] w]
    puts $channel $corners
    close $channel
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::scratch nokit]
    try {
        return [failure {injection::split_library $folder}]
    } finally {
        set ::env(PDK_ROOT) $saved
        file delete -force [file join $::scratch nokit]
    }
}

test hardened-7.1 "the library holds the kit's three cells under the prefix, each sidewall capacitance split off" -body {
    set lines [split [written_library] \n]
    list [lsearch -all -inline -glob $lines .subckt*] [lsearch -all -inline -glob $lines d*_sidewall\ *] \
        [lsearch -all -inline -glob $lines x*] [lsearch -all -inline -glob $lines .ends*]
} -result {{{.subckt flare_isolbox isosub NWell bn} {.subckt flare_dpwdnw isosub NWell} {.subckt flare_ddnwpsub NWell bn}} {{dincaparea_sidewall isosub NWell dincaparea_mod_sidewall area=mf*pws-3 pj=0} {doutcapcorner_sidewall bn NWell doutcapcorner_mod_sidewall area=mf*14.4 pj=0} {doutcaparea_sidewall bn NWell doutcaparea_mod_sidewall area=mf*pbs pj=0}} {{xdpwdnw isosub NWell flare_dpwdnw l='l' w='w'} {xdnwpsub NWell bn flare_ddnwpsub l='l' w='w'}} {{.ends flare_isolbox} {.ends flare_dpwdnw} {.ends flare_ddnwpsub}}}

test hardened-7.2 "a split model carries the sidewall's parameters and expressions as bottom ones" -body {
    set text [written_library]
    set start [string first ".model doutcapcorner_mod_sidewall" $text]
    lrange [split [string range $text $start end] \n] 0 5
} -result {{.model doutcapcorner_mod_sidewall d tnom=27 level=1 tlevc=0 tlev=2} +is=1e-40 +cj='(389.8354-784.332*xds+736.9852*(xds**1.33)-91.4155*xds*xds+5.388092*xds*xds*xds)*1e-18' +m='0.3029153+16.37804*xds-16.45657*(xds**0.9972906)' +vj='0.05502945+((0.51-0.05502945)/(1+((xds/1.059131)**7.087824)))' +fc=0.5}

# Without the sidewall diodes and models and the prefix, each written
# cell is the kit's less its lines of cjsw, mjsw and php.
test hardened-7.3 "every other line of the cells is the kit's" -body {
    set written [written_library]
    set kit [read_file $models_folder/diodes.lib]
    lmap cell {isolbox dpwdnw ddnwpsub} {
        set ours [cell_text $written flare_$cell]
        set ours [regsub -all -line {^\S+_sidewall .*\n} $ours ""]
        set ours [regsub -all {\n\n\.model \S+_sidewall d[^\n]*(\n\+[^\n]*)*} $ours ""]
        set ours [string map {flare_ ""} $ours]
        set theirs [regsub -all -line {^\+(cjsw|mjsw|php)=.*\n} [cell_text $kit $cell] ""]
        expr {$ours eq $theirs}
    }
} -result {1 1 1}

test hardened-7.4 "fcs and the sidewall's temperature coefficients move with the sidewall" -body {
    lassign [split_copy [list "+php=0.7036\n" "+php=0.7036\n+fcs=0.4\n+ctp=1e-3\n+tphp=2e-3\n"]] code
    set text [read_file [file join $scratch split flare_diodes.lib]]
    set start [string first ".model dincaparea_mod d" $text]
    list $code [lrange [split [string range $text $start end] \n] 0 14]
} -result {0 {{.model dincaparea_mod d tnom=27 level=1 tlevc=0 tlev=2} +is=1e-25 +cj=967.2e-18 +mj=0.3436 +vj=0.7312 {} {.model dincaparea_mod_sidewall d tnom=27 level=1 tlevc=0 tlev=2} +is=1e-40 +cj=436e-18 +m=0.3234 +vj=0.7036 +fc=0.4 +cta=1e-3 +tpb=2e-3 {}}}

test hardened-7.5 "the kit's diode corners all load diodes.lib and set nothing the cells read" -body {
    set written [written_library]
    injection::check_diode_corners $written
} -result {}

test hardened-7.6 "a corner that sets a parameter of the cells, loads other diodes or is missing fails" -body {
    set tt {".lib dio_tt" ".include \"diodes.lib\"" ".endl dio_tt"}
    set ff {".lib dio_ff" ".include \"diodes.lib\"" ".endl dio_ff"}
    list [lindex [split_copy {} [join [list {*}$tt ".lib dio_ss" ".param xds = 1" ".include \"diodes.lib\"" ".endl dio_ss" {*}$ff] \n]] 2] \
        [lindex [split_copy {} [join [list {*}$tt ".lib dio_ss" ".include \"diodes_ss.lib\"" ".endl dio_ss" {*}$ff] \n]] 2] \
        [lindex [split_copy {} [join [list {*}$tt ".lib dio_ss" ".include \"diodes.lib\"" ".endl dio_ss"] \n]] 2]
} -result [list "$scratch/nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib: section dio_ss sets xds, which the island diodes read" \
    "$scratch/nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib: section dio_ss does not load diodes.lib, so its island diodes may differ" \
    "$scratch/nokit/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib: no section dio_ff"]

proc split_problem {changes} {
    set result [split_copy $changes]
    list [lindex $result 0] [lindex $result 1] \
        [string map [list $::scratch/nokit/ihp-sg13g2/libs.tech/ngspice/models/ ""] [lindex $result 2]]
}

test hardened-7.7 "a sidewall capacitance without mjsw or php fails" -body {
    list [split_problem {"+mjsw=0.3234\n" ""}] [split_problem {"+php='0.6372219" "+vj0='0.6372219"}]
} -result {{1 {FLARE INJECTION} {diodes.lib line 198: model dincaparea_mod has a sidewall capacitance but no mjsw}} {1 {FLARE INJECTION} {diodes.lib line 295: model doutcaparea_mod has a sidewall capacitance but no php}}}

test hardened-7.8 "a sidewall capacitance with series resistance fails" -body {
    split_problem {"+php=0.7036\n" "+php=0.7036\n+rs=1e3\n"}
} -result {1 {FLARE INJECTION} {diodes.lib line 198: model dincaparea_mod has a sidewall capacitance and rs, which the split cannot keep}}

test hardened-7.9 "a garbled model line, diode line or element fails" -body {
    list [split_problem {"+cjsw=436e-18\n" "+cjsw=436e-18 wide\n"}] \
        [split_problem {"pj=mf*pws-3\n" "pj=mf*pws-3 4\n"}] \
        [split_problem {"dinner isosub NWell dinner_mod area=mf*aws pj=0\n" "dinner isosub NWell dinner_mod area=mf*aws pj=0\nrleak isosub NWell 1e15\n"}]
} -result {{1 {FLARE INJECTION} {diodes.lib line 198: the split cannot read 'wide'}} {1 {FLARE INJECTION} {diodes.lib line 170: the split cannot read '4'}} {1 {FLARE INJECTION} {diodes.lib line 166: the split cannot read: rleak isosub NWell 1e15}}}

test hardened-7.10 "a split diode without pj and a diode of a model the cell lacks fail" -body {
    list [split_problem {"doutcaparea_mod area=mf*abus pj=mf*pbs" "doutcaparea_mod area=mf*abus"}] \
        [split_problem {"douter bn NWell dsub_mod" "douter bn NWell dsubstrate_mod"}]
} -result {{1 {FLARE INJECTION} {diodes.lib line 247: diode doutcaparea of the model doutcaparea_mod, which has a sidewall capacitance, gives no pj}} {1 {FLARE INJECTION} {diodes.lib line 238: diode douter uses the model dsubstrate_mod, which the subcircuit does not hold}}}

test hardened-7.11 "a missing cell, a cell without .ends and a missing diodes.lib fail" -body {
    list [split_problem {".subckt dpwdnw isosub NWell" ".subckt dpwell isosub NWell" ".ends dpwdnw" ".ends dpwell"}] \
        [split_problem {".ends ddnwpsub" "* end"}] [split_problem absent]
} -result {{1 {FLARE INJECTION} {diodes.lib: no subcircuit dpwdnw}} {1 {FLARE INJECTION} {diodes.lib: subcircuit ddnwpsub has no .ends}} {1 {FLARE INJECTION} {diodes.lib: cannot read the kit's diodes}}}


# split against the kit in ngspice

# Reads the side-by-side printout into a dict by bias of the two currents
# and the two capacitances. A bias without all four, or one not asked
# for, fails.
proc read_points {output biases} {
    set points {}
    set bias {}
    foreach line [split $output \n] {
        if {[regexp {^point (\S+)$} $line -> bias]} {
            if {$bias ni $biases} {
                error "a point at $bias, which was not asked for"
            }
            dict set points $bias {}
        } elseif {[regexp {^(ikit|isplit|ckit|csplit) = (\S+)$} $line -> name value] && $bias ne ""} {
            if {![regexp {^-?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "point $bias: $name is $value"
            }
            dict set points $bias $name $value
        }
    }
    foreach bias $biases {
        if {![dict exists $points $bias] || [dict size [dict get $points $bias]] != 4} {
            error "no full point at $bias"
        }
    }
    return $points
}

# The kit's cell and the split one side by side, the anode of each on its
# own source. At each forward bias the deck prints the currents into the
# two anodes and their capacitances from the current at 1 MHz. The kit's
# cells come from cornerDIO.lib, as in a header that loads them itself.
proc side_by_side {cell size temperature biases {options {}}} {
    set folder [folder side_by_side]
    set library [injection::split_library $folder]
    set pins [dict get {ddnwpsub {0 %s} dpwdnw {%s 0}} $cell]
    set lines [list "* the kit's and the split $cell side by side" ".lib $::models_folder/cornerDIO.lib dio_tt" \
        ".include $library" ".temp $temperature" {*}$options \
        "vkit kit 0 dc 0 ac 1" "vsplit split 0 dc 0 ac 1" \
        "xkit [format $pins kit] $cell $size" "xsplit [format $pins split] flare_$cell $size" \
        ".control" "foreach bias $biases" "alter vkit dc = \$bias" "alter vsplit dc = \$bias" \
        "op" "let ikit = -i(vkit)" "let isplit = -i(vsplit)" "echo point \$bias" "print ikit isplit" \
        "ac lin 1 1e6 1e6" "let ckit = -imag(i(vkit)) / (2 * pi * 1e6)" \
        "let csplit = -imag(i(vsplit)) / (2 * pi * 1e6)" "print ckit csplit" "end" ".endc" ".end"]
    set channel [open [file join $folder side.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set output [exec env PDK=ihp-sg13g2 ngspice -b side.sp 2>@1]
    } finally {
        cd $here
    }
    return [read_points $output $biases]
}

# the largest share by which the split's figure misses the kit's
proc worst_apart {points kit split} {
    set worst 0.0
    dict for {bias figures} $points {
        set apart [expr {abs([dict get $figures $split] / [dict get $figures $kit] - 1.0)}]
        set worst [expr {max($worst, $apart)}]
    }
    return $worst
}

set island_sizes {ddnwpsub {w=4.12u l=1.2u} dpwdnw {w=5.75u l=3.3u}}

# 0.1 V stays below the lowest sidewall knee, FCS*PHP of ddnwpsub's
# corner diode, which falls to 0.13 V at 125 C
set capacitance_biases {-1.2 -0.6 -0.3 0 0.05 0.1}

# At -40 C the reverse currents fall below 1e-18 A, where ngspice's sums
# round off by 2e-19 A, so the cold comparison takes forward biases only.
set current_biases {25 {-1.2 -0.3 0.3 0.6 0.9} -40 {0.3 0.6 0.9} 125 {-1.2 -0.3 0.3 0.6 0.9}}

test hardened-8.1 "the worst miss is found in both orders and a miss past 0.5 % shows" -body {
    set under {a {kit 1.0 split 1.0049} b {kit 2.0 split 2.0}}
    set over {a {kit 1.0 split 1.0} b {kit 2.0 split 1.9898}}
    list [expr {[worst_apart $under kit split] < 0.005}] [expr {[worst_apart $over kit split] < 0.005}] \
        [format %.4f [worst_apart $over kit split]] [format %.4f [worst_apart [dict create b [dict get $over b] a [dict get $over a]] kit split]]
} -result {1 0 0.0051 0.0051}

test hardened-8.2 "a printout with a missing, garbled or unasked point fails" -body {
    set full "point 0\nikit = 1e-12\nisplit = 1e-12\nckit = 1e-15\ncsplit = 1e-15"
    list [catch {read_points [string map {"csplit = 1e-15" ""} $full] 0} one] $one \
        [catch {read_points [string map {"ckit = 1e-15" "ckit = nan"} $full] 0} two] $two \
        [catch {read_points $full 0.1} three] $three [dict size [read_points $full 0]]
} -result {1 {no full point at 0} 1 {point 0: ckit is nan} 1 {a point at 0, which was not asked for} 1}

test hardened-8.3 "split and kit capacitances agree within 0.5 % up to 0.1 V forward at 25, -40 and 125 C" -body {
    lmap {cell size} $island_sizes {
        lmap temperature {25 -40 125} {
            expr {[worst_apart [side_by_side $cell $size $temperature $capacitance_biases] ckit csplit] < 0.005}
        }
    }
} -result {{1 1 1} {1 1 1}}

test hardened-8.4 "split and kit currents agree within 0.5 % with gmin made negligible" -body {
    lmap {cell size} $island_sizes {
        dict values [dict map {temperature biases} $current_biases {
            set points [side_by_side $cell $size $temperature $biases {".option gmin=1e-20"}]
            expr {[worst_apart $points ikit isplit] < 0.005}
        }]
    }
} -result {{1 1 1} {1 1 1}}

# ddnwpsub gains two diodes and dpwdnw one, each with its own gmin
test hardened-8.5 "at the default gmin the split passes one gmin more per added diode" -body {
    lmap {cell size} $island_sizes added {2 1} {
        set figures [dict get [side_by_side $cell $size 25 -1.2] -1.2]
        set extra [expr {[dict get $figures isplit] - [dict get $figures ikit]}]
        expr {abs($extra / ($added * 1e-12 * -1.2) - 1.0) < 0.005}
    }
} -result {1 1}

# A hit pulls the NWell of ddnwpsub through both sidewall knees, 0.255 V
# of the corner diode and 0.32 V of the area diode.
proc knee_deck {cell} {
    set folder [folder knee]
    set library $::models_folder/diodes.lib
    if {[string match flare_* $cell]} {
        set library [injection::split_library $folder]
    }
    set body [list ".include $library" ".temp 25" $injection::island_options "vbias bias 0 0.3" \
        "rbias bias nwell 10k" "ihit nwell 0 pwl(0 0 1n 0 1.2n 100u 2n 100u 2.2n 0)" \
        "x1 nwell 0 $cell w=4.12u l=1.2u"]
    injection::simulate $folder knee $body 4e-9 {{lowest "min v(nwell) from=0 to=4e-9"}}
}

test hardened-8.6 "the split ddnwpsub is driven through both sidewall knees" -body {
    expr {[dict get [knee_deck flare_ddnwpsub] lowest] < -0.4}
} -result 1

test hardened-8.7 "ngspice still stops the kit's ddnwpsub at its sidewall knee, so the split is still needed" -body {
    failure {knee_deck ddnwpsub}
} -match glob -result {1 {FLARE INJECTION} {*ngspice failed: timestep too small at 1.2* s, trouble with node "nwell"}}

file delete -force $scratch
cleanupTests
