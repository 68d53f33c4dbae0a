package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root checks well_spacing.py]
set cases [file join $root tests cases well_spacing]
set python $::env(PYTHON_EXE)

set scratch_handle [file tempfile scratch flare_well_spacing]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

# every case's GDS, written from its description, and a folder for the runs
set gds [file join $scratch gds]
set work [file join $scratch work]
file mkdir $gds $work
exec $python [file join $root tests shapes_to_gds.py] $gds \
    {*}[lsort [glob -directory $cases *.txt]]

proc lines {file} {
    set channel [open $file r]
    set text [read -nonewline $channel]
    close $channel
    if {$text eq ""} {
        return {}
    }
    return [split $text \n]
}

# Runs the check with the given environment and arguments and returns its exit code,
# its output lines and its error lines.
proc command {environment arguments} {
    global python script work
    set output [file join $work output]
    set errors [file join $work errors]
    set code [catch {exec env {*}$environment $python $script {*}$arguments > $output 2> $errors} message options]
    if {$code != 0} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $status end]
    }
    list $code [lines $output] [lines $errors]
}

proc check {name args} {
    command {} [list [file join $::gds $name.gds] {*}$args]
}

# the exit code and the line of one rule
proc rule {result name} {
    lassign $result code output errors
    if {[llength $errors] > 0} {
        error "the run printed errors: [join $errors]"
    }
    foreach line $output {
        if {[lindex [split $line] 0] eq $name} {
            return [list $code $line]
        }
    }
    error "no line for $name in: [join $output |]"
}

# the exit code and the lines of merged and floating wells
proc faults {result} {
    lassign $result code output errors
    if {[llength $errors] > 0} {
        error "the run printed errors: [join $errors]"
    }
    list $code [lsearch -all -inline -regexp $output {^NW\.(merge|float) }]
}

# each rule just under its value and exactly at it
test well_spacing-1.1 "NWells of two nets 1.795 um apart fail NW.b1" -body {
    rule [check nw_b1_under] NW.b1
} -result {1 {NW.b1 1.795 um under 1.800 um at (2.898, 1.000) between A and B}}

test well_spacing-1.2 "NWells of two nets 1.800 um apart meet NW.b1" -body {
    rule [check nw_b1_at] NW.b1
} -result {0 {NW.b1 1.800 um meets 1.800 um at (2.900, 1.000) between A and B}}

test well_spacing-1.3 "an nBuLay notch 1.495 um wide fails NBL.b" -body {
    rule [check nbl_b_under] NBL.b
} -result {1 {NBL.b 1.495 um under 1.500 um at (2.748, 3.000) within A}}

test well_spacing-1.4 "an nBuLay notch 1.500 um wide meets NBL.b" -body {
    rule [check nbl_b_at] NBL.b
} -result {0 {NBL.b 1.500 um meets 1.500 um at (2.750, 3.000) within A}}

test well_spacing-1.5 "nBuLay of two nets 3.195 um apart fails NBL.c" -body {
    rule [check nbl_c_under] NBL.c
} -result {1 {NBL.c 3.195 um under 3.200 um at (4.598, 1.500) between A and B}}

test well_spacing-1.6 "nBuLay of two nets 3.200 um apart meets NBL.c" -body {
    rule [check nbl_c_at] NBL.c
} -result {0 {NBL.c 3.200 um meets 3.200 um at (4.600, 1.500) between A and B}}

test well_spacing-1.7 "nBuLay 2.195 um from the NWell of another net fails NBL.d" -body {
    rule [check nbl_d_under] NBL.d
} -result {1 {NBL.d 2.195 um under 2.200 um at (4.098, 1.000) between A and B}}

test well_spacing-1.8 "nBuLay 2.200 um from the NWell of another net meets NBL.d" -body {
    rule [check nbl_d_at] NBL.d
} -result {0 {NBL.d 2.200 um meets 2.200 um at (4.100, 1.000) between A and B}}

test well_spacing-1.9 "nBuLay 0.995 um from N+ Activ of another net fails NBL.e" -body {
    rule [check nbl_e_under] NBL.e
} -result {1 {NBL.e 0.995 um under 1.000 um at (3.498, 1.500) between A and B}}

test well_spacing-1.10 "nBuLay 1.000 um from N+ Activ of another net meets NBL.e" -body {
    rule [check nbl_e_at] NBL.e
} -result {0 {NBL.e 1.000 um meets 1.000 um at (3.500, 1.500) between A and B}}

test well_spacing-1.11 "nBuLay 0.495 um from a substrate tie of another net fails NBL.f" -body {
    rule [check nbl_f_under] NBL.f
} -result {1 {NBL.f 0.495 um under 0.500 um at (3.248, 1.500) between A and B}}

test well_spacing-1.12 "nBuLay 0.500 um from a substrate tie of another net meets NBL.f" -body {
    rule [check nbl_f_at] NBL.f
} -result {0 {NBL.f 0.500 um meets 0.500 um at (3.250, 1.500) between A and B}}

test well_spacing-1.13 "every rule prints one line in table order, a rule without a pair says so, and the well lines follow" -body {
    lassign [check nw_b1_at] code output errors
    list $code [lmap line $output {lindex [split $line] 0}] [lrange $output 1 end] $errors
} -result {0 {NW.b1 NBL.b NBL.c NBL.d NBL.e NBL.f NW.merge NW.float} {{NBL.b no pair within 10.000 um, limit 1.500 um} {NBL.c no pair within 10.000 um, limit 3.200 um} {NBL.d no pair within 10.000 um, limit 2.200 um} {NBL.e no pair within 10.000 um, limit 1.000 um} {NBL.f no pair within 10.000 um, limit 0.500 um} {NW.merge none} {NW.float none}} {}}

test well_spacing-1.14 "NWells of two nets 10.5 um apart are past the search range" -body {
    rule [check far] NW.b1
} -result {0 {NW.b1 no pair within 10.000 um, limit 1.800 um}}

# nets through a transistor
test well_spacing-2.1 "NWells joined only through an NMOS channel are two nets" -body {
    rule [check wells_transistor] NW.b1
} -result {1 {NW.b1 1.000 um under 1.800 um at (2.500, 1.000) between A and B}}

test well_spacing-2.2 "the same NWells joined by Metal1 are one net" -body {
    rule [check wells_metal] NW.b1
} -result {0 {NW.b1 no pair within 10.000 um, limit 1.800 um}}

test well_spacing-2.3 "an NMOS drain joined to the nBuLay's net only through its channel is another net" -body {
    rule [check nbulay_transistor] NBL.e
} -result {1 {NBL.e 0.800 um under 1.000 um at (3.400, 0.800) between A and B}}

test well_spacing-2.4 "the same drain joined by Metal1 is the nBuLay's net" -body {
    rule [check nbulay_metal] NBL.e
} -result {0 {NBL.e no pair within 10.000 um, limit 1.000 um}}

# generated nBuLay
# an NWell 2.992 um square shrinks to 0.002 um and grows back to (1.000, 1.000; 1.992, 1.992)
test well_spacing-3.1 "an NWell 2.992 um square generates nBuLay 2.900 um from the next NWell" -body {
    rule [check generated_over] NBL.d
} -result {0 {NBL.d 2.900 um meets 2.200 um at (3.442, 1.496) between A and B}}

test well_spacing-3.2 "an NWell 2.990 um wide generates none" -body {
    rule [check generated_under_x] NBL.d
} -result {0 {NBL.d no pair within 10.000 um, limit 2.200 um}}

test well_spacing-3.3 "an NWell 2.990 um high generates none" -body {
    rule [check generated_under_y] NBL.d
} -result {0 {NBL.d no pair within 10.000 um, limit 2.200 um}}

test well_spacing-3.4 "the nBuLay block takes the generated nBuLay away" -body {
    rule [check generated_blocked] NBL.d
} -result {0 {NBL.d no pair within 10.000 um, limit 2.200 um}}

# NWells 3.2 um square and 1.4 um apart generate nBuLay 1.2 um square, 1.4 + 2 * 1.0 um apart
test well_spacing-3.5 "generated nBuLay of one net is spaced by NBL.b" -body {
    rule [check generated_space] NBL.b
} -result {0 {NBL.b 3.400 um meets 1.500 um at (3.900, 1.600) within A}}

# orders
test well_spacing-4.1 "C and D at 1.7 um beat A and B at 2.0 um, first in the file and last" -body {
    list [rule [check order_wells_near_first] NW.b1] [rule [check order_wells_near_last] NW.b1]
} -result [lrepeat 2 {1 {NW.b1 1.700 um under 1.800 um at (12.850, 1.000) between C and D}}]

test well_spacing-4.2 "N+ Activ of B at 0.7 um beats that of C at 0.9 um, first in the file and last" -body {
    list [rule [check order_activ_near_first] NBL.e] [rule [check order_activ_near_last] NBL.e]
} -result [lrepeat 2 {1 {NBL.e 0.700 um under 1.000 um at (3.350, 1.500) between A and B}}]

test well_spacing-4.3 "an nBuLay gap of 1.3 um beats one of 1.4 um, first in the file and last" -body {
    list [rule [check order_nbulay_near_first] NBL.b] [rule [check order_nbulay_near_last] NBL.b]
} -result [lrepeat 2 {1 {NBL.b 1.300 um under 1.500 um at (6.050, 1.000) within A}}]

# labels
test well_spacing-5.1 "VDD labels join their nets by default" -body {
    rule [check joined_supply] NW.b1
} -result {0 {NW.b1 no pair within 10.000 um, limit 1.800 um}}

test well_spacing-5.2 "without VDD in --joined the two VDD nets stay apart" -body {
    list [rule [check joined_supply --joined VSS] NW.b1] [rule [check joined_supply --joined ""] NW.b1]
} -result [lrepeat 2 {1 {NW.b1 1.000 um under 1.800 um at (2.500, 1.000) between VDD#1 and VDD#2}}]

test well_spacing-5.3 "two nets with the pin label A stay apart" -body {
    rule [check shared_label] NW.b1
} -result {1 {NW.b1 1.000 um under 1.800 um at (2.500, 1.000) between A#1 and A#2}}

test well_spacing-5.4 "A in --joined joins them" -body {
    rule [check shared_label --joined A,VSS] NW.b1
} -result {0 {NW.b1 no pair within 10.000 um, limit 1.800 um}}

test well_spacing-5.5 "labels on the Metal1 pin datatype name nets" -body {
    rule [check pin_label] NW.b1
} -result {1 {NW.b1 1.795 um under 1.800 um at (2.898, 1.000) between A and B}}

test well_spacing-5.6 "a tie in an isolated p-well is not the substrate's net" -body {
    rule [check isolated_pwell] NBL.f
} -result {1 {NBL.f 0.450 um under 0.500 um at (6.225, 3.000) between A and VSS}}

# geometry
# corners (2.0, 2.0) and (3.2, 3.6): sqrt(1.2^2 + 1.6^2) = sqrt(1.44 + 2.56) = 2.000 um,
# midway at (2.6, 2.8)
test well_spacing-6.1 "NWells corner to corner 1.2 um by 1.6 um apart are 2.000 um apart" -body {
    rule [check diagonal] NW.b1
} -result {0 {NW.b1 2.000 um meets 1.800 um at (2.600, 2.800) between A and B}}

test well_spacing-6.2 "N+ Activ across the nBuLay's edge or against it is no space" -body {
    rule [check overlap_touch] NBL.e
} -result {0 {NBL.e no pair within 10.000 um, limit 1.000 um}}

# corners (3.0, 1.6) and (3.15, 0.4) are sqrt(0.15^2 + 1.2^2) = 1.209 um apart through the shape
test well_spacing-6.3 "steps on opposite sides of one nBuLay shape are a width, not a notch" -body {
    rule [check nbl_b_width] NBL.b
} -result {0 {NBL.b no pair within 10.000 um, limit 1.500 um}}

# inputs that fail
test well_spacing-7.1 "a missing GDS fails" -body {
    check missing
} -result [list 2 {} [list "well_spacing: cannot read [file join $gds missing.gds]: No such file or directory"]]

test well_spacing-7.2 "an empty GDS fails" -body {
    close [open [file join $gds empty.gds] w]
    check empty
} -result [list 2 {} [list "well_spacing: [file join $gds empty.gds] is empty"]]

test well_spacing-7.3 "a GDS without a cell fails" -body {
    check no_cell
} -result [list 2 {} [list "well_spacing: [file join $gds no_cell.gds] holds no cell"]]

test well_spacing-7.4 "a GDS whose one cell is empty fails" -body {
    check empty_cell
} -result [list 2 {} [list "well_spacing: [file join $gds empty_cell.gds]: cell top holds no shapes"]]

test well_spacing-7.5 "a file of text fails" -body {
    set channel [open [file join $gds text.gds] w]
    puts $channel "NWell 0 0 2 2"
    close $channel
    check text
} -result [list 2 {} [list "well_spacing: [file join $gds text.gds] is not a GDS stream"]]

test well_spacing-7.6 "a GDS cut short fails" -body {
    set channel [open [file join $gds nw_b1_at.gds] rb]
    set head [read $channel 300]
    close $channel
    set channel [open [file join $gds cut.gds] wb]
    puts -nonewline $channel $head
    close $channel
    lassign [check cut] code output errors
    list $code $output [llength $errors] [string match "well_spacing: cannot read *cut.gds: *" [lindex $errors 0]]
} -result {2 {} 1 1}

test well_spacing-7.7 "two top cells without --cell fail" -body {
    check two_tops
} -result [list 2 {} [list "well_spacing: [file join $gds two_tops.gds] has 2 top cells (first, second); name one with --cell"]]

test well_spacing-7.8 "--cell picks one of them" -body {
    list [rule [check two_tops --cell second] NW.b1] [rule [check two_tops --cell first] NW.b1]
} -result {{1 {NW.b1 1.000 um under 1.800 um at (2.500, 1.000) between A and B}} {0 {NW.b1 no pair within 10.000 um, limit 1.800 um}}}

test well_spacing-7.9 "a --cell that is not in the GDS fails" -body {
    check two_tops --cell third
} -result [list 2 {} [list "well_spacing: [file join $gds two_tops.gds] has no cell third"]]

test well_spacing-7.10 "a kit without the NWell layer definition fails" -body {
    set deck [file join ihp-sg13g2 libs.tech klayout tech drc rule_decks layers_def.drc]
    set channel [open [file join $::env(PDK_ROOT) $deck] r]
    set text [read $channel]
    close $channel
    set copy [file join $work nokit $deck]
    file mkdir [file dirname $copy]
    set channel [open $copy w]
    puts -nonewline $channel [regsub -all -line {^nwell_drw = .*$} $text {}]
    close $channel
    command [list PDK_ROOT=[file join $work nokit]] [list [file join $gds nw_b1_at.gds]]
} -result [list 2 {} [list "well_spacing: [file join $work nokit ihp-sg13g2 libs.tech klayout tech drc rule_decks layers_def.drc] defines no layer nwell_drw"]]

test well_spacing-7.11 "a PDK_ROOT without the kit fails" -body {
    lassign [command [list PDK_ROOT=[file join $work absent]] [list [file join $gds nw_b1_at.gds]]] code output errors
    list $code $output [llength $errors] [string match "well_spacing: cannot read the kit's layer definitions *" [lindex $errors 0]]
} -result {2 {} 1 1}

# merged and floating wells
test well_spacing-8.1 "a KP island overlapped by 0.3 um by an NWell of VDD fails NW.merge" -body {
    faults [check merge_overlap]
} -result {1 {{NW.merge KP and VDD meet in one NWell at (0.300, 2.600)} {NW.float none}}}

test well_spacing-8.2 "a KP island touched by an NWell of VDD fails NW.merge" -body {
    faults [check merge_touch]
} -result {1 {{NW.merge KP and VDD meet in one NWell at (0.100, 2.600)} {NW.float none}}}

test well_spacing-8.3 "a KP island touched corner to corner by an NWell of VDD fails NW.merge" -body {
    faults [check merge_corner]
} -result {1 {{NW.merge KP and VDD meet in one NWell at (0.100, 0.350)} {NW.float none}}}

test well_spacing-8.4 "the island 0.001 um from the NWell fails NW.b1 and meets nothing" -body {
    set result [check merge_gap]
    list [rule $result NW.b1] [faults $result]
} -result {{1 {NW.b1 0.001 um under 1.800 um at (2.100, 2.950) between KP and VDD}} {1 {{NW.merge none} {NW.float none}}}}

test well_spacing-8.5 "the island 1.0 um from the NWell fails NW.b1 and meets nothing" -body {
    set result [check merge_apart]
    list [rule $result NW.b1] [faults $result]
} -result {{1 {NW.b1 1.000 um under 1.800 um at (1.600, 2.950) between KP and VDD}} {1 {{NW.merge none} {NW.float none}}}}

# The NWell without a tie becomes part of the island, whose one tie is KP, so neither
# line reports it.
test well_spacing-8.6 "a KP island overlapped by 0.3 um by an NWell without a tie fails" -body {
    lindex [check float_overlap] 0
} -result 1

test well_spacing-8.7 "an NWell holding only a P+ contact, or N+ Activ without a contact, floats" -body {
    list [faults [check float_well]] [faults [check float_uncontacted]]
} -result [lrepeat 2 {1 {{NW.merge none} {NW.float NWell at (0.000, 0.000) holds no tie}}}]

test well_spacing-8.8 "an nBuLay that joins no NWell floats" -body {
    faults [check float_nbulay]
} -result {1 {{NW.merge none} {NW.float nBuLay at (0.000, 0.000) holds no tie}}}

test well_spacing-8.9 "an NWell without a tie is tied through the nBuLay under it" -body {
    faults [check tied_through_nbulay]
} -result {0 {{NW.merge none} {NW.float none}}}

test well_spacing-8.10 "NWells of two nets on one nBuLay fail NW.merge" -body {
    faults [check merge_nbulay]
} -result {1 {{NW.merge A and B meet in one nBuLay at (0.000, 0.000)} {NW.float none}}}

test well_spacing-8.11 "two ties of one NWell joined by Metal1 are one net" -body {
    faults [check ties_metal]
} -result {0 {{NW.merge none} {NW.float none}}}

test well_spacing-8.12 "two VDD ties of one NWell on separate Metal1 are one net only with VDD in --joined" -body {
    list [faults [check ties_joined]] [faults [check ties_joined --joined VSS]]
} -result {{0 {{NW.merge none} {NW.float none}}} {1 {{NW.merge VDD#1 and VDD#2 meet in one NWell at (0.000, 0.000)} {NW.float none}}}}

test well_spacing-8.13 "two merges give the same report with the nets listed first to last and last to first" -body {
    set first [check order_merge_first]
    set last [check order_merge_last]
    list [expr {$first eq $last}] [faults $first]
} -result {1 {1 {{NW.merge A and B meet in one NWell at (0.000, 0.000)} {NW.merge C and D meet in one NWell at (12.000, 0.000)} {NW.float none}}}}

test well_spacing-8.14 "three nets in one NWell are listed in name order" -body {
    faults [check merge_three]
} -result {1 {{NW.merge A, B and C meet in one NWell at (0.000, 0.000)} {NW.float none}}}

cleanupTests
file delete -force $scratch
