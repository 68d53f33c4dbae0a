package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {params circuit} {
    source [file join $root generator $part.tcl]
}
set cases [file join $root tests cases transform]

set scratch_handle [file tempfile scratch flare_transform]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

# the sizes of the committed study circuits, in nm
set sizes {rail 2 isolated 2 shunt_w 1120 shunt_l 130 pass_w 2240 n_shunt_w 740 n_shunt_l 130}
set majority {A&B | B&C | A&C}

proc gate {expression variant} {
    flare::circuit::harden $expression {A B C} Y $variant $::sizes
}

proc terminals {gate} {
    lmap device [dict get $gate devices] {
        list [dict get $device name] [dict get $device d] [dict get $device g] \
            [dict get $device s] [dict get $device b]
    }
}

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    list $code [lindex [dict get $options -errorcode] 1] $message
}

# Switch-level value of every net for one input vector: a device conducts
# when its gate is at its on level, and a net takes the rail it reaches.
# A net that reaches both rails is a fight and is returned as X.
proc levels {devices inputs} {
    set values [dict merge {VDD 1 VSS 0} $inputs]
    for {set pass 0} {$pass < 20} {incr pass} {
        set edges {}
        foreach device $devices {
            set gate [dict get $device g]
            if {![dict exists $values $gate] || [dict get $values $gate] eq "X"} {
                continue
            }
            set on [expr {[dict get $device model] eq "sg13_lv_nmos" ? 1 : 0}]
            if {[dict get $values $gate] == $on} {
                lappend edges [list [dict get $device d] [dict get $device s]]
            }
        }
        set next [dict merge {VDD 1 VSS 0} $inputs]
        foreach rail {VDD VSS} level {1 0} {
            set reached [list $rail]
            set grew 1
            while {$grew} {
                set grew 0
                foreach edge $edges {
                    lassign $edge one two
                    if {($one in $reached) != ($two in $reached)} {
                        if {$one in {VDD VSS} && $one ne $rail || $two in {VDD VSS} && $two ne $rail} {
                            continue
                        }
                        lappend reached [expr {$one in $reached ? $two : $one}]
                        set grew 1
                    }
                }
            }
            foreach net $reached {
                if {$net in {VDD VSS} || [dict exists $inputs $net]} {
                    continue
                }
                if {[dict exists $next $net] && [dict get $next $net] != $level} {
                    dict set next $net X
                } elseif {![dict exists $next $net]} {
                    dict set next $net $level
                }
            }
        }
        if {$next eq $values} {
            break
        }
        set values $next
    }
    return $values
}

proc truth {expression variant names function} {
    set gate [gate $expression $variant]
    set rows {}
    set count [llength $names]
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        set inputs {}
        set index 0
        foreach name $names {
            dict set inputs $name [expr {($vector >> ($count - 1 - $index)) & 1}]
            incr index
        }
        set values [levels [dict get $gate devices] $inputs]
        set expected [expr {![{*}$function {*}[dict values $inputs]]}]
        set fights [lmap {net value} $values {expr {$value eq "X" ? $net : [continue]}}]
        if {![dict exists $values Y] || [dict get $values Y] ne $expected || [llength $fights]} {
            lappend rows [list $inputs [expr {[dict exists $values Y] ? [dict get $values Y] : "floating"}] $fights]
        }
    }
    return $rows
}

proc and2 {a b} {expr {$a && $b}}
proc majority3 {a b c} {expr {($a && $b) || ($b && $c) || ($a && $c)}}
proc identity {a} {return $a}
proc or2 {a b} {expr {$a || $b}}

# device counts
test transform-1.1 "each variant has the architecture's device count for an inverter, a NAND2 and the majority" -body {
    lmap variant {bulk triple} {
        lmap expression [list A A&B $majority] {
            llength [dict get [gate $expression $variant] devices]
        }
    }
} -result {{7 12 32} {6 10 26}}

# connections of the inverter, as the architecture's table gives them
test transform-2.1 "the bulk inverter connects as the paper's Section III.C circuit" -body {
    terminals [gate A bulk]
} -result {{MP1_1 kp A VDD VDD} {MP2_1 Y A kp kp} {MPS Y VSS kp kp} {MN1_1 kn A VSS VSS} {MP4 kn inb Y inb} {MP5_1 inb A VDD VDD} {MN5_1 inb A VSS VSS}}

test transform-2.2 "the triple-well inverter replaces P4, P5 and N5 by N2 and NS in the kn p-well" -body {
    terminals [gate A triple]
} -result {{MP1_1 kp A VDD VDD} {MP2_1 Y A kp kp} {MPS Y VSS kp kp} {MN1_1 kn A VSS VSS} {MN2_1 Y A kn kn} {MNS Y VDD kn kn}}

test transform-2.3 "the NAND2 puts its rail n devices in series and its p devices in parallel" -body {
    terminals [gate A&B triple]
} -result {{MP1_1 kp A VDD VDD} {MP1_2 kp B VDD VDD} {MP2_1 Y A kp kp} {MP2_2 Y B kp kp} {MPS Y VSS kp kp} {MN1_1 kn A n1_1 VSS} {MN1_2 n1_1 B VSS VSS} {MN2_1 Y A n2_1 kn} {MN2_2 n2_1 B kn kn} {MNS Y VDD kn kn}}

test transform-2.4 "the bulk NAND2 drives P4 from a plain NAND2 of the same inputs" -body {
    lrange [terminals [gate A&B bulk]] 7 end
} -result {{MP4 kn inb Y inb} {MP5_1 inb A VDD VDD} {MP5_2 inb B VDD VDD} {MN5_1 inb A n5_1 VSS} {MN5_2 n5_1 B VSS VSS}}

test transform-2.5 "the majority's p networks are the series of three parallel pairs" -body {
    lrange [terminals [gate $majority triple]] 0 5
} -result {{MP1_1 kp A p1_1 VDD} {MP1_2 kp B p1_1 VDD} {MP1_3 p1_1 B p1_2 VDD} {MP1_4 p1_1 C p1_2 VDD} {MP1_5 p1_2 A VDD VDD} {MP1_6 p1_2 C VDD VDD}}

# function at switch level, every input vector, no net driven both ways
test transform-3.1 "both inverters invert" -body {
    list [truth A bulk A identity] [truth A triple A identity]
} -result {{} {}}

test transform-3.2 "both NAND2 gates give not A and B" -body {
    list [truth A&B bulk {A B} and2] [truth A&B triple {A B} and2]
} -result {{} {}}

test transform-3.3 "both majority gates give the inverted majority" -body {
    list [truth $majority bulk {A B C} majority3] [truth $majority triple {A B C} majority3]
} -result {{} {}}

test transform-3.4 "the switch-level check sees a wrong function" -body {
    truth A&B triple {A B} or2
} -match glob -result {{*} *}

# islands
test transform-4.1 "each variant lists its isolated wells with the devices in them" -body {
    lmap variant {bulk triple} {
        lmap island [dict get [gate A $variant] islands] {
            list [dict get $island net] [dict get $island kind] [dict get $island devices]
        }
    }
} -result {{{kp nwell {MP2_1 MPS}} {inb nwell MP4}} {{kp nwell {MP2_1 MPS}} {kn pwell {MN2_1 MNS}}}}

test transform-4.2 "the island estimate folds devices to the Activ the enclosure leaves" -body {
    # P2 2240 nm in 580 nm fingers is 4 fingers of 470 nm and one closing
    # diffusion, PS 1120 nm is 2 fingers, and 620 nm of enclosure
    set island [lindex [dict get [gate A bulk] islands] 0]
    list [dict get $island width] [dict get $island length] \
        [expr {4 * 470 + 340 + 2 * 470 + 340 + 620}]
} -result {4120 1200 4120}

test transform-4.3 "a p-well carries the isolbox ring on both axes" -body {
    set island [lindex [dict get [gate A triple] islands] 1]
    list [dict get $island width] [dict get $island length] \
        [expr {3 * 470 + 340 + 2 * 470 + 340 + 620 + 2100}]
} -result {5750 3300 5750}

test transform-4.4 "a device just wider than one finger takes two" -body {
    set island [flare::circuit::island net nwell [list [flare::circuit::device M p a b c 585 130]]]
    set narrow [flare::circuit::island net nwell [list [flare::circuit::device M p a b c 580 130]]]
    list [dict get $island width] [dict get $narrow width]
} -result {1900 1430}

# the loop
test transform-5.1 "the loop is two stages, each driving the other's input" -body {
    set circuit [flare::circuit::build [flare::params::read [file join $root params hardened flare_hardened_loop_triple.tcl]] loop]
    set outputs {}
    foreach device [dict get $circuit devices] {
        if {[regexp {^MS([12])_P2_1$} [dict get $device name] -> stage]} {
            lappend outputs $stage [dict get $device d] [dict get $device g]
        }
    }
    list [llength [dict get $circuit devices]] $outputs [lmap island [dict get $circuit islands] {dict get $island net}]
} -result {12 {1 QB Q 2 Q QB} {s1_kp s1_kn s2_kp s2_kn}}

# expressions that cannot be one pull-down network
test transform-6.1 "a negation is refused as not series-parallel" -body {
    failure {gate A&!B triple}
} -result {1 CIRCUIT {circuit: pull-down expression "A&!B": "!" is not series-parallel (only &, |, parentheses and input names)}}

test transform-6.2 "an exclusive or is refused" -body {
    failure {gate A^B bulk}
} -result {1 CIRCUIT {circuit: pull-down expression "A^B": "^" is not series-parallel (only &, |, parentheses and input names)}}

test transform-6.3 "an empty expression names no input" -body {
    failure {gate {  } bulk}
} -result {1 CIRCUIT {circuit: pull-down expression "  ": names no input}}

test transform-6.4 "empty parentheses name no input" -body {
    failure {gate () triple}
} -result {1 CIRCUIT {circuit: pull-down expression "()": ")" where an input name should follow}}

test transform-6.5 "a name that is not an input is refused" -body {
    failure {gate A&D triple}
} -result {1 CIRCUIT {circuit: pull-down expression "A&D": D is not an input (A, B, C)}}

test transform-6.6 "an open parenthesis is refused" -body {
    failure {gate (A&B triple}
} -result {1 CIRCUIT {circuit: pull-down expression "(A&B": unbalanced parentheses}}

test transform-6.7 "a trailing operator is refused" -body {
    failure {gate A| bulk}
} -result {1 CIRCUIT {circuit: pull-down expression "A|": ends where an input name should follow}}

test transform-6.8 "two names without an operator are refused" -body {
    failure {gate {A B} bulk}
} -result {1 CIRCUIT {circuit: pull-down expression "A B": unexpected "B"}}

test transform-6.9 "an unknown variant is refused" -body {
    failure {gate A quadruple}
} -result {1 CIRCUIT {circuit: variant quadruple is neither bulk nor triple}}

cleanupTests
