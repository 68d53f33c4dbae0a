set here [file dirname [file normalize [info script]]]
source [file join $here charge_injection.tcl]

namespace eval island {
    # ngspice's constants for the thermal voltage
    variable boltzmann 1.38064852e-23
    variable charge 1.6021766208e-19
    variable kelvin 273.15
    variable gmin 1e-12

    # Defaults for what the kit's models leave out. With tlev=2 ngspice
    # takes the band gap as 1.16 eV less 7.02e-4 T^2/(T + 1108): with the
    # 1.11 eV of the other levels the check missed by 1.6 % at 125 C.
    variable defaults {n 1 ns 1 nr 2 eg 1.16 xti 3 gap1 7.02e-4 gap2 1108 tnom 27 vj 1 m 0.5}
}

proc island::fail {message} {
    return -code error -errorcode {FLARE ISLAND} $message
}

# The hit defaults to 120 fC on the p-well of the triple-well inverter
# with its output high, where the island clamps above VDD.
proc island::options {arguments} {
    set options [dict create cell flare_hardened_inverter_triple family hardened_inverter \
        state input_low charge 120]
    foreach {key value} $arguments {
        switch -- $key {
            --cell {dict set options cell $value}
            --family {dict set options family $value}
            --state {dict set options state $value}
            --island {dict set options island $value}
            --charge {dict set options charge $value}
            --netlist {dict set options netlist $value}
            --dir {dict set options dir $value}
            default {fail "unknown option $key"}
        }
    }
    if {[llength $arguments] % 2} {
        fail "option [lindex $arguments end] has no value"
    }
    if {![dict exists $options island]} {
        fail "no --island"
    }
    if {![injection::positive [dict get $options charge]]} {
        fail "--charge needs a charge in fC above 0"
    }
    set islands [injection::read_islands [dict get $options island]]
    if {[llength $islands] != 1 || [dict get [lindex $islands 0] kind] ne "pwell"} {
        fail "--island needs one pwell island"
    }
    dict set options island [lindex $islands 0]
    return $options
}

# The header comes from SIGNOFF_HEADER and gives the supply and the
# temperature. The netlist and the folder come from the options or else
# from SIGNOFF_NETLIST and SIGNOFF_DIR.
proc island::environment {options} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    foreach {option name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR} {
        if {$option ne "header" && [dict exists $options $option]} {
            dict set result $name [dict get $options $option]
        } elseif {[info exists ::env($name)] && $::env($name) ne ""} {
            dict set result $name $::env($name)
        } else {
            fail "$name is not set"
        }
    }
    set text [injection::read_text [dict get $result SIGNOFF_HEADER] "the header"]
    if {![regexp -nocase -line {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd] || ![injection::positive $vdd]} {
        fail "[dict get $result SIGNOFF_HEADER]: no .param vdd in volts"
    }
    if {![regexp -nocase -line {^\s*\.temp\s+(-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)\s*$} $text -> temperature]} {
        fail "[dict get $result SIGNOFF_HEADER]: no .temp"
    }
    dict set result SIGNOFF_VDD $vdd
    dict set result temperature $temperature
    return $result
}

# model cards

# The .model cards of a spice file, as dicts of their parameters.
# Commented continuation lines (*+) are skipped as ngspice skips them.
proc island::models {file} {
    set models {}
    set current {}
    foreach line [split [injection::read_text $file "the kit's diodes"] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.model\s+(\S+)\s+d\M(.*)$} $line -> name rest]} {
            set current $name
            dict set models $name {}
        } elseif {$current ne "" && [string index $line 0] eq "+"} {
            set rest [string range $line 1 end]
        } elseif {[string index $line 0] eq "*"} {
            continue
        } else {
            set current {}
            continue
        }
        foreach {-> key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] {
            dict set models $current [string tolower $key] $value
        }
    }
    return $models
}

# The diodes of dpwdnw, with area and perimeter for an isolbox of the
# given size in um. The sizes follow the isolbox's own formulas: the inner
# well is the outer one less 2.1 um each way, and its edge loses 8 times
# 1.05 um.
proc island::isolbox_diodes {file width length} {
    set aws [expr {($width - 2.1) * ($length - 2.1)}]
    set pws [expr {2.0 * ($width + $length) - 8 * 1.05}]
    set values [dict create mf 1 aws $aws pws $pws]

    set text [injection::read_text $file "the kit's diodes"]
    set start [string first ".subckt dpwdnw" $text]
    if {$start < 0} {
        fail "$file: no subcircuit dpwdnw"
    }
    set body [string range $text $start [string first ".ends dpwdnw" $text $start]]
    set diodes {}
    foreach {line name anode cathode model area perimeter} [regexp -all -line -inline \
            {^(d\w+)\s+(isosub|NWell)\s+(isosub|NWell)\s+(\w+)\s+area=(\S+)\s+pj=(\S+)\s*$} $body] {
        set direction [expr {$anode eq "isosub" ? 1 : -1}]
        dict set diodes $name [dict create model $model direction $direction \
            area [evaluate $area $values] perimeter [evaluate $perimeter $values]]
    }
    if {[dict size $diodes] == 0} {
        fail "$file: no diodes in dpwdnw"
    }
    return $diodes
}

# sums and products of plain numbers and the isolbox's sizes
proc island::evaluate {expression values} {
    set tokens [regexp -all -inline {[0-9.]+(?:[eE][-+]?[0-9]+)?|[A-Za-z_]\w*|[-+*/()]|\S} $expression]
    set text {}
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $values $token]} {
                fail "the diode size $expression names $token, which the isolbox gives no value"
            }
            append text [dict get $values $token]
        } elseif {[regexp {^[0-9.]+(?:[eE][-+]?[0-9]+)?$|^[-+*/()]$} $token]} {
            append text $token
        } else {
            fail "cannot evaluate the diode size $expression"
        }
    }
    return [expr $text]
}

# diode equations

# ngspice's level-1 diode with tlev=2 at a junction voltage vd: saturation
# currents scaled by area and perimeter and by temperature, the high-level
# injection knee ik on area, the recombination current isr, and gmin.
proc island::junction_current {parameters area perimeter vd temperature} {
    variable boltzmann
    variable charge
    variable kelvin
    variable gmin
    variable defaults
    set p [dict merge $defaults $parameters]
    set t [expr {$temperature + $kelvin}]
    set tnom [expr {[dict get $p tnom] + $kelvin}]
    set vt [expr {$boltzmann * $t / $charge}]
    set vtnom [expr {$boltzmann * $tnom / $charge}]
    set eg [expr {[dict get $p eg] - [dict get $p gap1] * $t * $t / ($t + [dict get $p gap2])}]
    set egnom [expr {[dict get $p eg] - [dict get $p gap1] * $tnom * $tnom / ($tnom + [dict get $p gap2])}]

    set scale [list apply {{n eg egnom vt vtnom xti t tnom} {
        expr {exp($egnom / ($n * $vtnom) - $eg / ($n * $vt) + $xti / $n * log($t / $tnom))}
    }}]
    set n [dict get $p n]
    set xti [dict get $p xti]
    set saturation 0.0
    if {[dict exists $p is]} {
        set saturation [expr {[dict get $p is] * $area * [{*}$scale $n $eg $egnom $vt $vtnom $xti $t $tnom]}]
    }
    if {[dict exists $p jsw]} {
        set saturation [expr {$saturation + [dict get $p jsw] * $perimeter \
            * [{*}$scale [dict get $p ns] $eg $egnom $vt $vtnom $xti $t $tnom]}]
    }

    set vte [expr {$n * $vt}]
    if {$vd >= -3 * $vte} {
        set current [expr {$saturation * (exp($vd / $vte) - 1)}]
        if {[dict exists $p isr]} {
            set nr [dict get $p nr]
            set recombination [expr {[dict get $p isr] * $area * [{*}$scale $nr $eg $egnom $vt $vtnom $xti $t $tnom]}]
            set factor [expr {pow(pow(1 - $vd / [dict get $p vj], 2) + 0.005, [dict get $p m] / 2.0)}]
            set current [expr {$current + $recombination * (exp($vd / ($nr * $vt)) - 1) * $factor}]
        }
        if {[dict exists $p ik] && $current > 1e-18} {
            set current [expr {$current / (1 + sqrt($current / ([dict get $p ik] * $area)))}]
        }
    } else {
        set current [expr {-$saturation * (1 + pow(3 * $vte / ($vd * exp(1)), 3))}]
    }
    return [expr {$current + $gmin * $vd}]
}

# Current from anode to cathode at a terminal voltage v, with the series
# resistance rs/area solved by bisection on the junction voltage.
proc island::diode_current {parameters area perimeter v temperature} {
    if {![dict exists $parameters rs] || [dict get $parameters rs] == 0} {
        return [junction_current $parameters $area $perimeter $v $temperature]
    }
    set resistance [expr {[dict get $parameters rs] / $area}]
    set low [expr {min($v, 0.0) - 1.0}]
    set high [expr {max($v, 0.0) + 1.0}]
    for {set step 0} {$step < 200} {incr step} {
        set vd [expr {($low + $high) / 2.0}]
        set current [junction_current $parameters $area $perimeter $vd $temperature]
        if {$vd + $current * $resistance > $v} {
            set high $vd
        } else {
            set low $vd
        }
    }
    return [junction_current $parameters $area $perimeter $low $temperature]
}

# the models of the diodes, numeric and of the temperature scaling above
proc island::check_models {models diodes} {
    dict for {name diode} $diodes {
        set model [dict get $diode model]
        if {![dict exists $models $model]} {
            fail "no model $model for the diode $name"
        }
        dict for {key value} [dict get $models $model] {
            if {![string is double -strict $value]} {
                fail "model $model: $key=$value is no number"
            }
        }
        if {[dict get [dict merge {level 1 tlev 0} [dict get $models $model]] tlev] != 2} {
            fail "model $model: the equations here cover tlev=2 only"
        }
        if {[dict get [dict merge {level 1} [dict get $models $model]] level] != 1} {
            fail "model $model: the equations here cover level=1 only"
        }
    }
}

# current into isosub at a voltage v from isosub to NWell
proc island::island_current {models diodes v temperature} {
    set total 0.0
    dict for {name diode} $diodes {
        set model [dict get $diode model]
        set direction [dict get $diode direction]
        set current [diode_current [dict get $models $model] [dict get $diode area] \
            [dict get $diode perimeter] [expr {$direction * $v}] $temperature]
        set total [expr {$total + $direction * $current}]
    }
    return $total
}

# the voltage from isosub to NWell that carries the current
proc island::island_voltage {models diodes current temperature} {
    set low -2.0
    set high 3.0
    if {$current <= [island_current $models $diodes $low $temperature] \
            || $current >= [island_current $models $diodes $high $temperature]} {
        fail "no island voltage from $low V to $high V carries [format %.4g $current] A"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[island_current $models $diodes $middle $temperature] > $current} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# simulation

# The hit on the island drives it past the NWell at VDD. A 0 V source in
# series with the isolbox senses its current, which at the voltage peak
# carries no charging current of the diodes without series resistance.
proc island::simulate {options environment} {
    set family [dict get $::injection::families [dict get $options family]]
    set cell [dict get $options cell]
    set state [dict get $options state]
    if {![dict exists $family states $state]} {
        fail "the family [dict get $options family] has no state $state"
    }
    set island [dict get $options island]
    set circuit [injection::read_subckt [dict get $environment SIGNOFF_NETLIST] $cell]
    injection::check_islands [list $island] [dict get $circuit devices]
    injection::check_diodes

    set folder [file join [dict get $environment SIGNOFF_DIR] island_check]
    file delete -force $folder
    file mkdir $folder
    injection::spiceinit $folder
    set library [injection::split_library $folder]
    set netlist [dict get $environment SIGNOFF_NETLIST]

    # the deck places the island itself, behind the source that senses its current
    set setup [dict create cell $cell family $family circuit $circuit vdd [dict get $environment SIGNOFF_VDD] \
        folder $folder islands {} header [dict get $environment SIGNOFF_HEADER] netlist $netlist]
    set node [injection::node $circuit [dict get $island net]]
    set charge [expr {[dict get $options charge] * 1e-15}]
    set body [injection::body $setup $state [list [injection::island_junction $island] $charge laser]]
    lappend body ".include $library" $::injection::island_options "vsense $node island 0" \
        [injection::island_line 1 $island island]

    set stop [expr {[dict get $family hit] + [dict get $family settle]}]
    set step [expr {$stop / 2000.0}]
    set control [list ".control" "stop after $::injection::point_limit" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $step] \
        "let points = length(time)" "let finish = time\[length(time) - 1\]" \
        "let island = v($node)" "let peak = vecmax(island)" "let top = island ge peak" \
        "let count = mean(top) * length(top)" \
        "let current = mean(top * i(vsense)) * length(top) / count" \
        "let moment = mean(top * time) * length(top) / count" \
        "let nwell = mean(top * v(VDD)) * length(top) / count" \
        "print points finish peak current moment nwell count" \
        "rusage accept rejected traniter" ".endc" ".end"]
    set deck [file join $folder island.sp]
    set channel [open $deck w]
    puts $channel "* flare island check"
    puts $channel [join $body \n]
    puts $channel [join $control \n]
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b island.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder island.log] w]
    puts $channel $output
    close $channel
    set values [injection::read_measures $deck $output $stop \
        {{peak {}} {current {}} {moment {}} {nwell {}} {count {}}} $status 1]
    if {[dict get $values count] != 1} {
        fail "deck $deck: the island voltage peaks at [dict get $values count] points"
    }
    if {[dict get $values moment] <= [dict get $family hit]} {
        fail "deck $deck: the island voltage peaks before the hit"
    }
    return $values
}

proc island::main {arguments} {
    set options [options $arguments]
    set environment [environment $options]
    set temperature [dict get $environment temperature]
    set island [dict get $options island]
    set file [injection::models_folder]/diodes.lib

    set values [simulate $options $environment]
    set simulated [expr {[dict get $values peak] - [dict get $values nwell]}]
    set current [dict get $values current]

    # The deck carries the split library, but the hand check reads the
    # kit's own dpwdnw: the split moves only capacitance, which carries no
    # current at the peak, so the clamp must match the kit's equations.
    set models [models $file]
    set diodes [isolbox_diodes $file [dict get $island width] [dict get $island length]]
    check_models $models $diodes
    set computed [island_voltage $models $diodes $current $temperature]

    puts "note: hit of [dict get $options charge] fC on [dict get $island net]/well in state [dict get $options state], peak at [format %.4g [expr {[dict get $values moment] * 1e9}]] ns"
    puts "note: isolbox w=[dict get $island width] um l=[dict get $island length] um at $temperature C, [dict size $diodes] diodes of the kit's dpwdnw"
    puts "island_current_ua = [format %.5g [expr {$current * 1e6}]]"
    puts "island_v_simulated = [format %.5f $simulated]"
    puts "island_v_computed = [format %.5f $computed]"
    puts "island_apart_pct = [format %.3f [expr {100.0 * ($computed - $simulated) / $simulated}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {island::main $argv} problem]} {
        puts stderr "island_check: $problem"
        exit 1
    }
}
