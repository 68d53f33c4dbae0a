package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies spread.tcl]
set cases [file join $root tests cases spread]

set scratch_handle [file tempfile scratch flare_spread]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

# Half the samples sit above the mean and half below it, so sigma/mean
# is spread * sqrt(30 / 29) / mean exactly.
proc split_values {mean ratio} {
    set step [expr {$ratio * $mean / sqrt(30.0 / 29.0)}]
    set values {}
    for {set i 0} {$i < 15} {incr i} {
        lappend values [expr {$mean + $step}] [expr {$mean - $step}]
    }
    return $values
}

proc unequal_values {} {
    set values {}
    for {set i 0} {$i < 30} {incr i} {
        lappend values [format %.4g [expr {4.0 + 0.3 * sin(1.7 * $i)}]]
    }
    return $values
}

proc point {name values} {
    dict create name $name result [spread::statistics $values 30]
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-12 * abs($b)}
}

proc sample_folder {name count} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    for {set seed 1} {$seed <= $count} {incr seed} {
        file mkdir [file join $folder typ_sample_$seed]
        file copy [file join $::cases sample_good.out] [file join $folder typ_sample_$seed command.log]
    }
    return $folder
}

# statistics
test spread-1.1 {sigma uses n - 1 and is divided by the mean} -body {
    set result [spread::statistics [split_values 4.0 0.05] 30]
    list [near [dict get $result mean] 4.0] [near [dict get $result ratio] 0.05]
} -result {1 1}

test spread-1.2 {the interval brackets the estimate with the chi-square quantiles of 29 degrees of freedom} -body {
    set result [spread::statistics [unequal_values] 30]
    set ratio [dict get $result ratio]
    list [expr {[dict get $result low] < $ratio && $ratio < [dict get $result high]}] \
        [near [dict get $result low] [expr {$ratio * sqrt(29 / 45.722)}]] \
        [near [dict get $result high] [expr {$ratio * sqrt(29 / 16.047)}]]
} -result {1 1 1}

test spread-1.3 {unequal values in both orders give the same result} -body {
    set values [unequal_values]
    expr {[spread::statistics $values 30] eq [spread::statistics [lreverse $values] 30]}
} -result 1

test spread-1.4 {least and greatest do not depend on the order} -body {
    set values [unequal_values]
    set forward [spread::statistics $values 30]
    set backward [spread::statistics [lreverse $values] 30]
    list [dict get $forward least] [dict get $backward least] [dict get $forward greatest] [dict get $backward greatest]
} -result {3.701 3.701 4.3 4.3}

# target
test spread-2.1 {a point just past 0.10 is printed as a miss} -body {
    spread::miss_lines [list [point past [split_values 4.0 0.1001]]] 0.10
} -result {{miss: past sigma/mean 0.1001 (95 % interval 0.0797 to 0.1346) over the target 0.10}}

test spread-2.2 {a point just under 0.10 is not printed} -body {
    spread::miss_lines [list [point under [split_values 4.0 0.0999]]] 0.10
} -result {}

test spread-2.3 {a ratio of exactly the target meets it} -body {
    spread::misses {ratio 0.10} 0.10
} -result 0

test spread-2.4 {only the points over the target are printed, in point order} -body {
    set points [list [point first [split_values 4.0 0.12]] [point second [split_values 4.0 0.05]] \
        [point third [split_values 4.0 0.11]] [dict create name failed problem broken]]
    lmap line [spread::miss_lines $points 0.10] {lindex $line 1}
} -result {first third}

# samples that must fail
test spread-3.1 {fewer than 30 samples fail} -body {
    spread::statistics [lrange [unequal_values] 1 end] 30
} -returnCodes error -result {29 samples, the study needs 30}

test spread-3.2 {more than 30 samples fail} -body {
    spread::statistics [concat [unequal_values] 4.0] 30
} -returnCodes error -result {31 samples, the study needs 30}

foreach {name value} {empty {} word four nan nan inf inf hex 0x4 double 4.1.2} {
    test spread-3.3.$name "a sample value '$value' fails" -body {
        spread::statistics [lreplace [unequal_values] 7 7 $value] 30
    } -returnCodes error -result "sample value '$value' is not a number"
}

test spread-3.4 {samples that are all equal fail} -body {
    spread::statistics [lrepeat 30 4.038] 30
} -returnCodes error -result {all 30 samples gave 4.038 fC, so nothing shows that mismatch acts}

test spread-3.5 {a mean of zero fails} -body {
    spread::statistics [concat [lrepeat 15 0.5] [lrepeat 15 -0.5]] 30
} -returnCodes error -result {the mean critical charge is 0 fC, so sigma over mean is undefined}

test spread-3.6 {a count with no quantiles fails} -body {
    spread::statistics [lrange [unequal_values] 0 19] 20
} -returnCodes error -result {no chi-square quantiles for 19 degrees of freedom}

# bench output
test spread-4.1 {a sample's charge and transients are read} -body {
    spread::read_sample [file join $cases sample_good.out]
} -result {qcrit 4.112 transients 22}

test spread-4.2 {a sample without a qcrit_fc line fails} -body {
    spread::read_sample [file join $cases sample_no_qcrit.out]
} -returnCodes error -match glob -result {*sample_no_qcrit.out: no qcrit_fc line}

test spread-4.3 {a sample with a garbled charge fails} -body {
    spread::read_sample [file join $cases sample_garbled.out]
} -returnCodes error -match glob -result {*sample_garbled.out: qcrit_fc = '4.1.12' is not a number}

test spread-4.4 {a sample that prints its charge twice fails} -body {
    spread::read_sample [file join $cases sample_twice.out]
} -returnCodes error -match glob -result {*sample_twice.out: qcrit_fc printed twice}

test spread-4.5 {a charge above the searched decade is undecided} -body {
    spread::read_sample [file join $cases sample_above.out]
} -returnCodes error -match glob -result {*sample_above.out: undecided, weakest junction (laser): n1/n 8 fC (above the searched decade)}

test spread-4.5.1 {a bound on a junction off the string does not decide the sample} -body {
    spread::read_sample [file join $cases sample_string_inside.out]
} -result {qcrit 4.112 transients 23}

test spread-4.5.2 {a bound on the string junction that gives the charge is undecided} -body {
    spread::read_sample [file join $cases sample_string_above.out]
} -returnCodes error -match glob -result {*sample_string_above.out: undecided, note: junction 2 (laser): n1/n 8 fC (above the searched decade)}

test spread-4.6 {a sample without a transient count fails} -body {
    spread::read_sample [file join $cases sample_no_transients.out]
} -returnCodes error -match glob -result {*sample_no_transients.out: no transients line}

test spread-4.7 {a missing bench output fails} -body {
    spread::read_sample [file join $cases sample_missing.out]
} -returnCodes error -match glob -result {*sample_missing.out: no bench output}

test spread-4.8 {the nominal run gives the weakest junctions} -body {
    spread::read_nominal [file join $cases nominal_good.out]
} -result {qcrit 4.038 transients 54 weakest {n1/n n2/p qb/n}}

test spread-4.9 {a nominal run upset before the hit has no junctions for the samples} -body {
    spread::read_nominal [file join $cases nominal_upset.out]
} -returnCodes error -match glob -result {*nominal_upset.out: no weakest junctions at nominal, so the samples have none to bisect}

test spread-4.10 {thirty sample folders are read and their transients added} -body {
    spread::read_samples [sample_folder whole 30] 30
} -result [dict create values [lrepeat 30 4.112] transients 660]

test spread-4.11 {a missing sample folder fails} -body {
    set folder [sample_folder short 30]
    file delete -force [file join $folder typ_sample_17]
    spread::read_samples $folder 30
} -returnCodes error -match glob -result {*typ_sample_17/command.log: no bench output}

# input and points
# The committed set is the parameter reader's own good case under
# another name, so that it follows the reader's keys.
proc committed_case {} {
    set text [spread::read_text [file join $::cases .. params flare_sensor_good.tcl]]
    dict set text cell flare_sensor_base
    makeFile [join [lmap {key value} $text {list $key $value}] \n] flare_sensor_base.tcl
}

proc points_folder {} {
    set folder [file join $::scratch points]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc good_input {} {
    spread::read_input [file join $::cases points_good.tcl]
}

test spread-5.1 {points are scaled from the committed set onto the 5 nm grid} -body {
    set points [spread::points [good_input] [committed_case] [points_folder]]
    lmap point $points {
        list [dict get $point name] [dict get $point cell] [dict get $point params restore_w] [dict get $point params restore_l]
    }
} -result {{committed flare_sensor_base 150 1000} {restore_w_wide flare_sensor_base_restore_w_wide 170 1000} {restore_l_long flare_sensor_base_restore_l_long 150 1500}}

test spread-5.2 {a variant keeps every entry of the committed set in its order} -body {
    set committed [committed_case]
    set point [lindex [spread::points [good_input] $committed [points_folder]] 1]
    set variant [spread::read_text [dict get $point file]]
    list [expr {[dict keys $variant] eq [dict keys [spread::read_text $committed]]}] \
        [dict get $variant cell] [dict get $variant restore_w]
} -result {1 flare_sensor_base_restore_w_wide 0.17}

test spread-5.3 {a point past the generator's limits fails with its name} -body {
    set input [good_input]
    dict set input points {restore_l_long {restore_l 6.0}}
    spread::points $input [committed_case] [points_folder]
} -returnCodes error -match glob -result {point restore_l_long: *key restore_l: value '6': over the generator maximum of 5 um}

test spread-5.4 {a key that is no size fails} -body {
    set input [good_input]
    dict set input points {more_stages {stages 2.0}}
    spread::points $input [committed_case] [points_folder]
} -returnCodes error -match glob -result {point more_stages: stages is not a size of the family sensor (*)}

test spread-5.5 {a garbled factor fails} -body {
    set file [makeFile [string map {1.13 1.1x} [spread::read_text [file join $cases points_good.tcl]]] points_bad.tcl]
    spread::read_input $file
} -returnCodes error -match glob -result {*point restore_w_wide: factor '1.1x' is not a number above 0}

test spread-5.6 {a missing key fails} -body {
    set file [makeFile [string map {{budget    4000} {}} [spread::read_text [file join $cases points_good.tcl]]] points_bad.tcl]
    spread::read_input $file
} -returnCodes error -match glob -result {*: key budget missing}

test spread-5.7 {a key given twice fails} -body {
    set file [makeFile "[spread::read_text [file join $cases points_good.tcl]]\nsamples 20\n" points_bad.tcl]
    spread::read_input $file
} -returnCodes error -match glob -result {*: not a dict of keys and values, each key once}

test spread-5.8 {a point given twice fails} -body {
    set file [makeFile [string map {{restore_l_long {restore_l 1.5}} {restore_w_wide {restore_l 1.5}}} \
        [spread::read_text [file join $cases points_good.tcl]]] points_bad.tcl]
    spread::read_input $file
} -returnCodes error -match glob -result {*: points is not a dict of names and changes, each name once}

# sign-off bench
set signoff_case [file join $cases signoff.toml]
set template {tclsh benches/charge_injection.tcl --cell flare_sensor_s1 --reference 4.0 --string 'n[0-9]*,m[np][0-9]*' --weakest n1/n,n2/p,qb/n}

test spread-6.1 {the sign-off's command is read for the class} -body {
    spread::signoff_command $signoff_case threshold_s1 flare_sensor_s1
} -result $template

test spread-6.2 {a missing bench fails} -body {
    spread::signoff_command $signoff_case threshold_s4 flare_sensor_s1
} -returnCodes error -match glob -result {*signoff.toml: no bench threshold_s4}

test spread-6.3 {a bench of another cell fails} -body {
    spread::signoff_command $signoff_case threshold_s2 flare_sensor_s1
} -returnCodes error -match glob -result {*signoff.toml: bench threshold_s2 is for flare_sensor_s2, not flare_sensor_s1}

foreach bench {twice_s1 prefix_s1} {
    test spread-6.4.$bench "a command that does not name the cell once fails ($bench)" -body {
        spread::signoff_command $signoff_case $bench flare_sensor_s1
    } -returnCodes error -match glob -result "*signoff.toml: the command of bench $bench does not name --cell flare_sensor_s1 once"
}

test spread-6.5 {a nominal point runs the command with its own cell and no junctions} -body {
    spread::command $template flare_sensor_s1 {name wide cell flare_sensor_s1_wide}
} -result {tclsh benches/charge_injection.tcl --cell flare_sensor_s1_wide --reference 4.0 --string 'n[0-9]*,m[np][0-9]*'}

test spread-6.6 {a sampled point bisects the junctions found at its nominal run} -body {
    set point {name committed cell flare_sensor_s1 weakest {n1/n qb/n}}
    set text [spread::config $template [list $point]]
    regexp -line {^command = .*$} $text line
    set line
} -result {command = "tclsh benches/charge_injection.tcl --cell flare_sensor_s1 --reference 4.0 --string 'n[0-9]*,m[np][0-9]*' --weakest n1/n,qb/n"}

# report
test spread-7.1 {the report names its command first and shows a failed point as failed} -body {
    set good [dict merge [point committed [unequal_values]] \
        {cell flare_sensor_s1 params {restore_w 150} change {} nominal 4.038 weakest {n1/n} transients 700}]
    set broken {name restore_w_wide cell flare_sensor_s1_restore_w_wide params {restore_w 300}
        change {restore_w 2.0} problem {no qcrit_fc line} transients 41}
    set lines [split [spread::report_text [good_input] studies/spread_points.tcl $template [list $good $broken] \
        {} {} 741 0.10] \n]
    list [lindex $lines 0] [llength [lsearch -all -glob $lines {| restore_w_wide | **0.30** |*| failed: no qcrit_fc line | 41 |}]] \
        [llength [lsearch -all $lines {Points that gave no result: restore_w_wide.}]]
} -result {{Generated by `make spread-study` (`tclsh studies/spread.tcl studies/spread_points.tcl`). Do not edit.} 1 1}

file delete -force $scratch
cleanupTests
