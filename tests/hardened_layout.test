package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {rules layout params circuit} {
    source [file join $root generator $part.tcl]
}
source [file join $root generator cells hardened.tcl]
set cases [file join $root tests cases hardened_layout]
configure {*}$argv

# the cell generator's procedures by their own names
namespace path ::flare::cells::hardened

proc circuit_of {path} {
    set params [flare::params::read $path]
    list $params [flare::circuit::build $params [file tail $path]]
}
lassign [circuit_of [file join $root params flare_alarm_1.tcl]] alarm_params alarm
lassign [circuit_of [file join $root params hardened flare_hardened_majority_triple.tcl]] majority_params majority

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    list $code [dict get $options -errorcode] $message
}

proc rule {name} {
    flare::rules::get $name
}

# Roles of the study majority by device name. The study circuit has no stage
# prefix, which stages does not read, so the roles are collected here.
proc majority_roles {} {
    set roles [dict create prefix majority]
    foreach device [dict get $::majority devices] {
        if {[regexp {^M(P1|N1|P2)_([0-9]+)$} [dict get $device name] -> role index]} {
            dict set roles $role $index $device
        }
    }
    return $roles
}

# devices of the given widths in nm, one role each
proc sized {args} {
    set roles [dict create prefix sized]
    foreach {role widths} $args {
        set index 0
        foreach width $widths {
            dict set roles $role [incr index] [flare::circuit::device M${role}_$index p a g b $width 130]
        }
    }
    return $roles
}

proc contacts {items band} {
    lmap item $items {
        expr {[lindex $item 0] eq "contact" ? [dict get [lindex $item 1] $band] : [continue]}
    }
}

proc breaks {items} {
    llength [lsearch -all -exact $items break]
}

# Gates that lack a contact on either side, or whose contacts on a band are
# not that band's two terminals.
proc misjoined {items} {
    set wrong {}
    set count [llength $items]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $items $index] kind element
        if {$kind ne "gate"} {
            continue
        }
        set before [lindex $items $index-1]
        set after [lindex $items $index+1]
        if {$index == 0 || [lindex $before 0] ne "contact" || [lindex $after 0] ne "contact"} {
            lappend wrong [list $index uncontacted]
            continue
        }
        dict for {band part} $element {
            set terminals [lsort [list [dict get $part a] [dict get $part b]]]
            set sides {}
            foreach side [list $before $after] {
                if {[dict exists [lindex $side 1] $band]} {
                    lappend sides [dict get [lindex $side 1] $band]
                }
            }
            if {[lsort $sides] ne $terminals} {
                lappend wrong [list $index $band $sides $terminals]
            }
        }
    }
    return $wrong
}

proc shapes_of {type} {
    lmap shape $flare::layout::shapes {
        expr {[lindex $shape 0] eq $type ? [lrange $shape 1 end] : [continue]}
    }
}

proc cuts {x0 x1} {
    flare::layout::reset
    grid_cuts psc $x0 $x1 3630 3930
    lmap shape [shapes_of psc] {lindex $shape 0}
}

set first [lindex [stages $alarm_params $alarm] 0]
set shared_pairs {p1 P1 n1 N1 island P2}
set first_items [chain [sequence $first $shared_pairs 3]]

# stages
test hardened_layout-1.1 "the alarm's stages carry their output, kp, kn and device counts" -body {
    lmap stage [stages $alarm_params $alarm] {
        list [dict get $stage prefix] [dict get $stage output] [dict get $stage kp] [dict get $stage kn] \
            [lmap role {P1 N1 P2 N2} {dict size [dict get $stage $role]}]
    }
} -result {{first store_n first_kp first_kn {3 3 3 3}} {second store second_kp second_kn {1 1 1 1}} {output Q output_kp output_kn {1 1 1 1}}}

test hardened_layout-1.2 "a stage without its NS device fails" -body {
    set broken $alarm
    dict set broken devices [lsearch -all -inline -not -glob [dict get $alarm devices] {name MSECOND_NS *}]
    failure {stages $alarm_params $broken}
} -result {1 {FLARE LAYOUT} {hardened: stage second has no NS device}}

test hardened_layout-1.3 "a stage with one N2 device fewer than P1 fails" -body {
    set broken $alarm
    dict set broken devices [lsearch -all -inline -not -glob [dict get $alarm devices] {name MFIRST_N2_3 *}]
    failure {stages $alarm_params $broken}
} -result {1 {FLARE LAYOUT} {hardened: stage first has 2 N2 devices and 3 P1}}

# finger counts
set widest $flare::cells::hardened::widest

test hardened_layout-2.1 "a device at a band's widest takes one finger and one nm wider takes two" -body {
    lmap band {p1 n1 island pwell} {
        set limit [dict get $widest $band]
        list [fingers [sized P1 $limit] [list P1 $limit]] [fingers [sized P1 [expr {$limit + 1}]] [list P1 $limit]]
    }
} -result {{1 2} {1 2} {1 2} {1 2}}

test hardened_layout-2.2 "eight times the widest takes eight fingers and one nm more fails" -body {
    set limit [dict get $widest p1]
    list [fingers [sized P1 [expr {8 * $limit}]] [list P1 $limit]] \
        [failure {fingers [sized P1 [expr {8 * $limit + 1}]] [list P1 $limit]}]
} -result {8 {1 {FLARE LAYOUT} {hardened: a device of sized needs more than 8 fingers}}}

test hardened_layout-2.3 "the widest device decides, in either order and in either role" -body {
    list [fingers [sized P1 {1120 2241}] {P1 1120}] [fingers [sized P1 {2241 1120}] {P1 1120}] \
        [fingers [sized P1 1121 N1 740] {P1 1120 N1 740}] [fingers [sized P1 1120 N1 741] {P1 1120 N1 740}]
} -result {3 3 2 2}

test hardened_layout-2.4 "the alarm's first stage fills three fingers of the P1 and N1 bands" -body {
    fingers $first [list P1 [dict get $widest p1] N1 [dict get $widest n1] P2 [dict get $widest island]]
} -result 3

test hardened_layout-2.5 "finger widths round to 5 nm, down and up" -body {
    list [finger_width [dict get $first P2 1] 3] [finger_width [dict get $first N2 1] 3] \
        [finger_width [dict get $first P1 1] 3]
} -result {745 495 1120}

# gate sequence
test hardened_layout-3.1 "every other finger copy runs the gates in reverse" -body {
    lmap element [sequence $first {p1 P1} 3] {dict get $element p1 gate}
} -result {SET store CLR_N CLR_N store SET SET store CLR_N}

# diffusion chains
# The transform puts SET in series with the parallel pair of store and CLR_N
# in each p network, and in parallel with their series pair in N1:
#   P1  first_kp -SET- p1_1, then p1_1 -store- VDD and p1_1 -CLR_N- VDD
#   N1  first_kn -SET- VSS, first_kn -store- n1_1, then n1_1 -CLR_N- VSS
#   P2  store_n -SET- p2_1, then p2_1 -store- first_kp and p2_1 -CLR_N- first_kp
# The copies run SET store CLR_N, CLR_N store SET, SET store CLR_N. The first
# contact is the terminal of SET that store does not share, and each contact
# after a gate is the gate's other terminal:
#   P1  kp SET p1_1 store VDD CLR_N p1_1 | CLR_N VDD store p1_1 SET kp | SET p1_1 store VDD CLR_N p1_1
#   N1  VSS SET kn store n1_1 CLR_N VSS | CLR_N n1_1 store kn SET VSS | SET kn store n1_1 CLR_N VSS
#   P2  store_n SET p2_1 store kp CLR_N p2_1 | CLR_N kp store p2_1 SET store_n | SET p2_1 store kp CLR_N p2_1
test hardened_layout-4.1 "the first stage in three fingers is one chain in every band" -body {
    list [breaks $first_items] [llength [lsearch -all -index 0 $first_items gate]] [misjoined $first_items]
} -result {0 9 {}}

test hardened_layout-4.2 "the P1 band's contacts follow the transform" -body {
    contacts $first_items p1
} -result {first_kp first_p1_1 VDD first_p1_1 VDD first_p1_1 first_kp first_p1_1 VDD first_p1_1}

test hardened_layout-4.3 "the N1 band's contacts follow the transform" -body {
    contacts $first_items n1
} -result {VSS first_kn first_n1_1 VSS first_n1_1 first_kn VSS first_kn first_n1_1 VSS}

test hardened_layout-4.4 "the island band's contacts follow the transform" -body {
    contacts $first_items island
} -result {store_n first_p2_1 first_kp first_p2_1 first_kp first_p2_1 store_n first_p2_1 first_kp first_p2_1}

test hardened_layout-4.5 "the majority breaks its chain and still contacts every gate on its own terminals" -body {
    lmap count {1 2 3} {
        set items [chain [sequence [majority_roles] $shared_pairs $count]]
        list [expr {[breaks $items] > 0}] [llength [lsearch -all -index 0 $items gate]] [misjoined $items]
    }
} -result {{1 6 {}} {1 12 {}} {1 18 {}}}

test hardened_layout-4.6 "a chain from a given contact joins when it can and breaks when it cannot" -body {
    set shunt [repeat [dict get $first PS] island 2]
    set joined [chain $shunt {island store_n}]
    set broken [chain $shunt {island first_p2_1}]
    list [contacts $joined island] [breaks $joined] \
        [lrange $broken 0 1] [breaks $broken] [misjoined $broken]
} -result {{store_n first_kp store_n} 0 {{contact {island first_p2_1}} break} 1 {}}

# placement
# gaps between the Activ-facing edges of neighbouring items, a gate spanning its longest length
proc gaps {placed} {
    set result {}
    foreach one [lrange $placed 0 end-1] two [lrange $placed 1 end] {
        set edges {}
        foreach item [list $one $two] {
            lassign $item kind what x
            if {$kind eq "contact"} {
                lappend edges $x [expr {$x + [rule cont]}]
            } else {
                set length [tcl::mathfunc::max {*}[lmap {band part} $what {dict get $part length}]]
                # as draw_gate lays poly: from x less half the length, the whole length long
                lappend edges [expr {$x - $length / 2}] [expr {$x - $length / 2 + $length}]
            }
        }
        lappend result [list [lindex $one 0] [lindex $two 0] [expr {[lindex $edges 2] - [lindex $edges 1]}]]
    }
    lsort -unique $result
}

test hardened_layout-5.1 "contacts and gates sit cont_gate apart, each gate its length wide" -body {
    set placed [place $first_items 1000]
    list [expr {[lindex $placed 0 2] - 1000 == [rule activ_cont]}] [gaps $placed] \
        [expr {[lindex $placed 2 2] - [lindex $placed 0 2] == [rule cont] + 2 * [rule cont_gate] + [dict get $alarm_params skew_p_l]}]
} -result [list 1 [list [list contact gate [rule cont_gate]] [list gate contact [rule cont_gate]]] 1]

test hardened_layout-5.2 "a gate's slot is its longest band, in either order" -body {
    set long {a x b y gate G width 500 length 200}
    set short {a u b v gate G width 500 length 130}
    lmap element [list [dict create p1 $long n1 $short] [dict create p1 $short n1 $long]] {
        lmap item [place [list {contact {p1 x n1 u}} [list gate $element] {contact {p1 y n1 v}}] 0] {
            lindex $item 2
        }
    }
} -result {{70 470 710} {70 470 710}}

test hardened_layout-5.3 "a break adds activ_cont and activ_space between two contacts" -body {
    set items [chain [sequence [majority_roles] $shared_pairs 1]]
    set placed [place $items 0]
    set across {}
    set index 0
    foreach item $items {
        if {$item eq "break"} {
            set before [lindex $placed $index-1 2]
            set after [lindex $placed $index 2]
            lappend across [expr {$after - ($before + [rule cont] + [rule activ_cont])}]
        } else {
            incr index
        }
    }
    list [llength $placed] [expr {[llength $items] - [llength $placed]}] \
        [lsort -unique $across] [gaps $placed]
} -result [list 15 2 [list [expr {[rule activ_cont] + [rule activ_space]}]] \
    [list [list contact contact [expr {2 * [rule activ_cont] + [rule activ_space]}]] \
        [list contact gate [rule cont_gate]] [list gate contact [rule cont_gate]]]]

# A skew_p_l of 0.135 um is on the parameter grid, so a stage's gates can be an
# odd number of nm long.
test hardened_layout-5.4 "a gate of odd length is drawn its length wide, cont_gate from each contact" -body {
    lassign [circuit_of [file join $cases flare_alarm_1.tcl]] params circuit
    set stage [lindex [stages $params $circuit] 0]
    lassign [place [chain [sequence $stage {p1 P1} 1]] 1000] before gate after
    flare::layout::reset
    draw_gate [lindex $gate 2] [lindex $gate 1] [dict create p1 [list pdiff [level p1_top] top]]
    lassign [lindex [shapes_of poly] 0] x0 y0 x1 y1
    flare::layout::reset
    list [dict get [lindex $gate 1] p1 length] [expr {$x1 - $x0}] \
        [expr {$x0 - [lindex $before 2] - [rule cont]}] [expr {[lindex $after 2] - $x1}]
} -result [list 135 135 [rule cont_gate] [rule cont_gate]]

# band tracks
proc routed {straps assigned skip} {
    flare::layout::reset
    set result [route_band $straps p1 $assigned $skip]
    flare::layout::reset
    return $result
}

test hardened_layout-6.1 "named nets keep their tracks and the rest take the free ones in name order" -body {
    routed {{z 1000 6000 6600} {out 1500 6000 6600} {a 2000 6000 6600} {VDD 2500 6000 6600} {z 3000 6000 6600}} \
        {out 6050} VDD
} -result {z {6460 {1080 3080}} out {6050 1580} a {6870 2080}}

test hardened_layout-6.2 "as many nets as tracks fit and one more fails" -body {
    set straps {{kp 1000 6000 6600} {a 1500 6000 6600} {b 2000 6000 6600}}
    list [dict size [routed $straps {kp 6870} {}]] \
        [failure {routed [linsert $straps end {c 2500 6000 6600}] {kp 6870} {}}]
} -result {3 {1 {FLARE LAYOUT} {hardened: no p1 track left for c}}}

# tie cuts
test hardened_layout-7.1 "tie cuts sit on the site grid inside spans on and off the grid" -body {
    list [cuts 0 1440] [cuts 1000 2500] [cuts 570 870] [cuts 571 1350] [cuts 569 869]
} -result {{160 640 1120} {1120 1600 2080} 640 1120 {}}

test hardened_layout-7.2 "every start within two sites gets each grid place that fits and no other" -body {
    set wrong {}
    for {set x0 0} {$x0 < 960} {incr x0} {
        set x1 [expr {$x0 + 1500}]
        set expected {}
        for {set x 160} {$x + [rule cont] + [rule activ_cont] <= $x1} {incr x 480} {
            if {$x >= $x0 + [rule activ_cont]} {
                lappend expected $x
            }
        }
        if {[cuts $x0 $x1] ne $expected} {
            lappend wrong $x0
        }
    }
    set wrong
} -result {}

test hardened_layout-7.3 "each cut is one contact wide and keeps activ_cont from the tie's top and bottom" -body {
    flare::layout::reset
    grid_cuts nsc 0 1440 7410 7710
    lsort -unique [lmap shape [shapes_of nsc] {
        lassign $shape x0 y0 x1 y1
        list [expr {$x1 - $x0}] [expr {$y0 - 7410}] [expr {7710 - $y1}]
    }]
} -result [list [list [rule cont] [rule activ_cont] [rule activ_cont]]]

# The power grid's via stacks put Metal2 pads 145 nm each side of a rail's
# centre line, and M2.b asks 210 nm more, so no cell Metal2 may come within
# 355 nm of it.
proc metal2_near_rails {shapes} {
    set near {}
    foreach shape $shapes {
        lassign $shape x0 y0 x1 y1
        foreach rail {0 3780 7560} {
            if {$y0 < $rail + 355 && $y1 > $rail - 355} {
                lappend near [list $rail $shape]
            }
        }
    }
    return $near
}

test hardened_layout-8.1 "a rail jumper keeps its Metal2 clear of the VSS rail band" -body {
    flare::layout::reset
    rail_jumper 5000 2390 6870
    list [metal2_near_rails [shapes_of m2]] [llength [shapes_of poly]] [llength [shapes_of pc]] [llength [shapes_of v1]]
} -result {{} 1 2 2}

test hardened_layout-8.2 "a rail jumper's columns reach both tracks" -body {
    flare::layout::reset
    rail_jumper 5000 2390 6870
    set low ""
    set high ""
    foreach shape [shapes_of m2] {
        lassign $shape x0 y0 x1 y1
        set low [expr {$low eq "" ? $y0 : min($low, $y0)}]
        set high [expr {$high eq "" ? $y1 : max($high, $y1)}]
    }
    list [expr {$low <= 2390 - 100}] [expr {$high >= 6870 + 100}]
} -result {1 1}

test hardened_layout-8.3 "tie spans lose the room around each crossing and pieces too short for pSD.k" -body {
    clear_ties {{0 3000} {5000 5600} {7000 9000}} {1500 8000}
} -result {{0 1200} {1800 3000} {7000 7700} {8300 9000}}

test hardened_layout-8.4 "a crossing at either end of a tie shortens it from that end" -body {
    list [clear_ties {{1000 3000}} {900}] [clear_ties {{1000 3000}} {3100}] [clear_ties {{1000 3000}} {3300}]
} -result {{{1200 3000}} {{1000 2800}} {{1000 3000}}}

test hardened_layout-8.5 "the built latch has no Metal2 within 355 nm of a rail's centre line" -body {
    set gds [file join $root build gds flare_alarm_1.gds]
    if {![file exists $gds]} {
        error "no $gds: run make views first"
    }
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for shape in db.Region(top.begin_shapes_rec(layout.layer(10, 0))).merged().each():
    box = shape.bbox()
    for rail in (0, 3780, 7560):
        if box.bottom < rail + 355 and box.top > rail - 355:
            print(rail, box)
print("done")
}
    exec $::env(PYTHON_EXE) -c $script $gds
} -result {done}

cleanupTests
