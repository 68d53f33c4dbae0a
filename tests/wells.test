package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root checks wells.tcl]
set cases [file join $root tests cases wells]
set stub [file join $cases stub.tcl]
set python $::env(PYTHON_EXE)

set scratch_handle [file tempfile scratch flare_wells]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

# a folder for the runs, made before the first test
set work [file join $scratch work]
file mkdir $work

proc lines {file} {
    set channel [open $file r]
    set text [read -nonewline $channel]
    close $channel
    if {$text eq ""} {
        return {}
    }
    return [split $text \n]
}

# Runs the runner with the given environment and arguments and returns its exit
# code, its output lines and its error lines, with the case and work folders
# left out of file names.
proc command {environment arguments} {
    global runner work cases
    set output [file join $work output]
    set errors [file join $work errors]
    set code [catch {exec env {*}$environment [info nameofexecutable] $runner {*}$arguments \
        > $output 2> $errors} message options]
    if {$code != 0} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $status end]
    }
    set folders [list $cases/ "" $work/ ""]
    list $code [string map $folders [lines $output]] [string map $folders [lines $errors]]
}

# the runner on case files through the stub
proc wells {args} {
    global stub cases
    set options {}
    while {[string match --* [lindex $args 0]]} {
        set args [lassign $args option value]
        lappend options $option $value
    }
    set files [lmap name $args {file join $cases $name.txt}]
    command {} [list --check $stub {*}$options {*}$files]
}

# least over files
set near_summary {
    {NW.b1 1.850 um meets 1.800 um in near_nwell.txt at (2.925, 1.000) between A and B}
    {NBL.b 1.600 um meets 1.500 um in near_nbulay.txt at (6.100, 1.000) within VDD}
    {NBL.c no pair within 10.000 um in any file, limit 3.200 um}
    {NBL.d 2.400 um meets 2.200 um in near_nwell.txt at (4.200, 1.000) between A and B}
    {NBL.e 1.200 um meets 1.000 um in near_nbulay.txt at (13.600, 1.500) between C and D}
    {NBL.f 0.800 um meets 0.500 um in near_nbulay.txt at (13.400, 1.500) between C and VSS}
    {NW.merge in 0 files}
    {NW.float in 0 files}
    {wells: 2 files, 0 failing}
}

test wells-1.1 "each rule's least comes from its own file, in either order" -body {
    list [wells near_nwell near_nbulay] [wells near_nbulay near_nwell]
} -result [lrepeat 2 [list 0 [list {*}$near_summary] {}]]

test wells-1.2 "a rule with a pair in one file only takes that pair" -body {
    lindex [wells near_nwell near_nbulay] 1 5
} -result {NBL.f 0.800 um meets 0.500 um in near_nbulay.txt at (13.400, 1.500) between C and VSS}

test wells-1.3 "the check's warnings of a file it decides go to the standard error" -body {
    lassign [wells near_nbulay warning] code output errors
    list $code [lindex $output end] $errors
} -result {0 {wells: 2 files, 0 failing} {{warning.txt: Warning: record 12 has an odd length}}}

test wells-1.4 "of two equal distances the file given first is named" -body {
    list [lindex [wells warning near_nwell] 1 0] [lindex [wells near_nwell warning] 1 0]
} -result {{NW.b1 1.850 um meets 1.800 um in warning.txt at (2.925, 1.000) between A and B} {NW.b1 1.850 um meets 1.800 um in near_nwell.txt at (2.925, 1.000) between A and B}}

# files under a rule
test wells-2.1 "a file under a rule fails and shows its lines" -body {
    wells near_nwell under near_nbulay
} -result {1 {{under.txt: NW.b1 1.795 um under 1.800 um at (2.898, 1.000) between A and B} {under.txt: NBL.b 2.000 um meets 1.500 um at (3.000, 3.000) within VDD} {under.txt: NBL.c no pair within 10.000 um, limit 3.200 um} {under.txt: NBL.d 2.400 um meets 2.200 um at (4.200, 1.000) between A and B} {under.txt: NBL.e 0.995 um under 1.000 um at (3.498, 1.500) between A and B} {under.txt: NBL.f no pair within 10.000 um, limit 0.500 um} {under.txt: NW.merge none} {under.txt: NW.float none} {NW.b1 1.795 um under 1.800 um in under.txt at (2.898, 1.000) between A and B} {NBL.b 1.600 um meets 1.500 um in near_nbulay.txt at (6.100, 1.000) within VDD} {NBL.c no pair within 10.000 um in any file, limit 3.200 um} {NBL.d 2.400 um meets 2.200 um in near_nwell.txt at (4.200, 1.000) between A and B} {NBL.e 0.995 um under 1.000 um in under.txt at (3.498, 1.500) between A and B} {NBL.f 0.800 um meets 0.500 um in near_nbulay.txt at (13.400, 1.500) between C and VSS} {NW.merge in 0 files} {NW.float in 0 files} {wells: 3 files, 1 failing}} {}}

test wells-2.2 "\"under\" at a distance that rounds to the limit is under" -body {
    lassign [wells near_nwell rounded_under] code output errors
    list $code [lindex $output 0] [lindex $output 8] [lindex $output end] $errors
} -result {1 {rounded_under.txt: NW.b1 1.800 um under 1.800 um at (2.900, 1.000) between A and B} {NW.b1 1.800 um under 1.800 um in rounded_under.txt at (2.900, 1.000) between A and B} {wells: 2 files, 1 failing} {}}

test wells-2.3 "a file that fails NW.merge alone fails and shows its lines" -body {
    wells near_nwell merge_only
} -result {1 {{merge_only.txt: NW.b1 1.850 um meets 1.800 um at (2.925, 1.000) between A and B} {merge_only.txt: NBL.b 2.000 um meets 1.500 um at (3.000, 3.000) within VDD} {merge_only.txt: NBL.c no pair within 10.000 um, limit 3.200 um} {merge_only.txt: NBL.d 2.400 um meets 2.200 um at (4.200, 1.000) between A and B} {merge_only.txt: NBL.e 1.500 um meets 1.000 um at (3.750, 1.500) between A and B} {merge_only.txt: NBL.f no pair within 10.000 um, limit 0.500 um} {merge_only.txt: NW.merge KP and VDD meet in one NWell at (0.300, 2.600)} {merge_only.txt: NW.merge A, B and C meet in one nBuLay at (12.000, -1.500)} {merge_only.txt: NW.float none} {NW.b1 1.850 um meets 1.800 um in near_nwell.txt at (2.925, 1.000) between A and B} {NBL.b 2.000 um meets 1.500 um in near_nwell.txt at (3.000, 3.000) within VDD} {NBL.c no pair within 10.000 um in any file, limit 3.200 um} {NBL.d 2.400 um meets 2.200 um in near_nwell.txt at (4.200, 1.000) between A and B} {NBL.e 1.500 um meets 1.000 um in near_nwell.txt at (3.750, 1.500) between A and B} {NBL.f no pair within 10.000 um in any file, limit 0.500 um} {NW.merge in 1 files} {NW.float in 0 files} {wells: 2 files, 1 failing}} {}}

test wells-2.4 "a file that fails NW.float alone fails and shows its lines" -body {
    lassign [wells float_only near_nwell] code output errors
    list $code [lrange $output 6 8] [lrange $output end-2 end] $errors
} -result {1 {{float_only.txt: NW.merge none} {float_only.txt: NW.float NWell at (-2.400, 0.000) holds no tie} {float_only.txt: NW.float nBuLay at (6.000, 0.000) holds no tie}} {{NW.merge in 0 files} {NW.float in 1 files} {wells: 2 files, 1 failing}} {}}

test wells-2.5 "each kind counts the files with a fault, not the lines" -body {
    lassign [wells merge_only under float_only near_nwell merge_only] code output errors
    list $code [lrange $output end-2 end] $errors
} -result {1 {{NW.merge in 2 files} {NW.float in 1 files} {wells: 5 files, 4 failing}} {}}

# runs that cannot be decided
test wells-3.1 "a missing file fails" -body {
    wells near_nwell absent
} -result {2 {} {{wells: absent.txt: no such file}}}

test wells-3.2 "a check that exits 3 fails" -body {
    wells near_nwell exit_3
} -result {2 {} {{wells: exit_3.txt: the check exited 3: Traceback (most recent call last):}}}

test wells-3.3 "a run without a line for one rule fails" -body {
    wells missing_rule near_nwell
} -result {2 {} {{wells: missing_rule.txt: no line for NBL.e}}}

test wells-3.4 "a garbled distance fails" -body {
    wells near_nwell garbled
} -result {2 {} {{wells: garbled.txt: cannot read the line 'NBL.d 2.4O0 um meets 2.200 um at (4.200, 1.000) between A and B'}}}

test wells-3.5 "\"under\" with a distance over the limit fails" -body {
    wells under_over_limit near_nwell
} -result {2 {} {{wells: under_over_limit.txt: the distance disagrees with "under" in 'NW.b1 1.801 um under 1.800 um at (2.900, 1.000) between A and B'}}}

test wells-3.6 "\"meets\" with a distance under the limit fails" -body {
    wells meets_under_limit
} -result {2 {} {{wells: meets_under_limit.txt: the distance disagrees with "meets" in 'NW.b1 1.799 um meets 1.800 um at (2.900, 1.000) between A and B'}}}

test wells-3.7 "an exit code that disagrees with the lines fails" -body {
    list [wells exit_0_under] [wells exit_1_meets]
} -result {{2 {} {{wells: exit_0_under.txt: the check exited 0 with a rule under its value}}} {2 {} {{wells: exit_1_meets.txt: the check exited 1 with no rule under its value and no merged or floating well}}}}

test wells-3.8 "two lines for one rule fail" -body {
    wells twice
} -result {2 {} {{wells: twice.txt: two lines for NW.b1}}}

test wells-3.9 "files that give one rule two limits fail" -body {
    wells near_nwell other_limit
} -result {2 {} {{wells: other_limit.txt: NW.b1 has the limit 1.700 um, but 1.800 um in near_nwell.txt}}}

test wells-3.10 "files that give one rule two search ranges fail" -body {
    wells near_nwell other_range
} -result {2 {} {{wells: other_range.txt: NBL.c searches 12.000 um, but 10.000 um in near_nwell.txt}}}

test wells-3.11 "a line for a rule the check does not measure fails" -body {
    wells unknown_rule
} -result {2 {} {{wells: unknown_rule.txt: no rule NW.b2 is known in 'NW.b2 1.850 um meets 1.800 um at (2.925, 1.000) between A and B'}}}

test wells-3.12 "the lines of a failing file are shown when another cannot be decided" -body {
    lassign [wells under garbled exit_3] code output errors
    list $code [llength $output] [lindex $output 0] $errors
} -result {2 8 {under.txt: NW.b1 1.795 um under 1.800 um at (2.898, 1.000) between A and B} {{wells: garbled.txt: cannot read the line 'NBL.d 2.4O0 um meets 2.200 um at (4.200, 1.000) between A and B'} {wells: exit_3.txt: the check exited 3: Traceback (most recent call last):}}}

test wells-3.13 "a garbled NW.merge or NW.float line fails" -body {
    list [wells near_nwell garbled_merge] [wells merge_one_net] [wells garbled_float]
} -result {{2 {} {{wells: garbled_merge.txt: cannot read the line 'NW.merge KP and VDD meet in one NWell at (0.300, 2.6O0)'}}} {2 {} {{wells: merge_one_net.txt: cannot read the line 'NW.merge KP meet in one NWell at (0.300, 2.600)'}}} {2 {} {{wells: garbled_float.txt: cannot read the line 'NW.float PWell at (0.000, 0.000) holds no tie'}}}}

test wells-3.14 "\"none\" beside a fault fails, before it or after it" -body {
    list [wells none_before_fault] [wells near_nwell none_after_fault]
} -result {{2 {} {{wells: none_before_fault.txt: 'NW.float none' stands beside 'NW.float NWell at (0.000, 0.000) holds no tie'}}} {2 {} {{wells: none_after_fault.txt: 'NW.merge none' stands beside 'NW.merge KP and VDD meet in one NWell at (0.300, 2.600)'}}}}

test wells-3.15 "two lines of \"none\" for one kind fail" -body {
    wells twice_none
} -result {2 {} {{wells: twice_none.txt: two lines for NW.merge}}}

test wells-3.16 "a run without the NW.float or the NW.merge line fails" -body {
    list [wells near_nwell missing_float] [wells missing_merge]
} -result {{2 {} {{wells: missing_float.txt: no line for NW.float}}} {2 {} {{wells: missing_merge.txt: no line for NW.merge}}}}

test wells-3.17 "a fault in a run that exits 0 fails" -body {
    wells exit_0_fault
} -result {2 {} {{wells: exit_0_fault.txt: the check exited 0 with 'NW.float NWell at (0.000, 0.000) holds no tie'}}}

# command line
test wells-4.1 "no files fail" -body {
    wells
} -result {2 {} {{wells: no files given}}}

test wells-4.2 "--jobs takes a count of one or more" -body {
    list [wells --jobs 0 near_nwell] [wells --jobs two near_nwell]
} -result {{2 {} {{wells: --jobs 0 is not a count of one or more}}} {2 {} {{wells: --jobs two is not a count of one or more}}}}

test wells-4.3 "an unknown option and an option without a value fail" -body {
    list [command {} {--cell top near_nwell.txt}] [command {} {--jobs}]
} -result {{2 {} {{wells: unknown option --cell (known are --jobs and --check)}}} {2 {} {{wells: option --jobs has no value}}}}

test wells-4.4 "a missing check script fails" -body {
    command {} [list --check [file join $work absent.py] [file join $cases near_nwell.txt]]
} -result {2 {} {{wells: check script absent.py: no such file}}}

test wells-4.5 "the check of the project needs PYTHON_EXE" -body {
    lassign [command {-u PYTHON_EXE} [list [file join $cases near_nwell.txt]]] code output errors
    list $code $output [llength $errors] \
        [string match "wells: PYTHON_EXE is not set, so */checks/well_spacing.py cannot run" [lindex $errors 0]]
} -result {2 {} 1 1}

test wells-4.6 "a PYTHON_EXE that does not start fails every file" -body {
    command {PYTHON_EXE=no_such_python} [list [file join $cases near_nwell.txt] [file join $cases under.txt]]
} -result {2 {} {{wells: near_nwell.txt: the check did not start: couldn't execute "no_such_python": no such file or directory} {wells: under.txt: the check did not start: couldn't execute "no_such_python": no such file or directory}}}

# parallel runs
test wells-5.1 "--jobs 1 and --jobs 4 print the same, in the order of the files given" -body {
    set one [wells --jobs 1 slow near_nwell under near_nbulay]
    set four [wells --jobs 4 slow near_nwell under near_nbulay]
    list [expr {$one eq $four}] [lindex $one 0] [lindex $one 1 0] [lindex $one 1 8] [lindex $one 1 end]
} -result {1 1 {slow.txt: NW.b1 1.795 um under 1.800 um at (2.898, 1.000) between A and B} {under.txt: NW.b1 1.795 um under 1.800 um at (2.898, 1.000) between A and B} {wells: 4 files, 2 failing}}

# the most runs at once, from the starts and ends the stub logs
proc most_at_once {jobs} {
    global work
    set log [file join $work runs.txt]
    file delete $log
    set files [lrepeat 4 [file join $::cases pause.txt]]
    set code [lindex [command [list WELLS_STUB_LOG=$log] [list --check $::stub --jobs $jobs {*}$files]] 0]
    set count 0
    set most 0
    foreach line [lines $log] {
        incr count [expr {[lindex $line 0] eq "start" ? 1 : -1}]
        set most [expr {max($most, $count)}]
    }
    list $code [llength [lines $log]] $most
}

test wells-5.2 "--jobs 1 runs one file at a time and --jobs 2 two" -body {
    list [most_at_once 1] [most_at_once 2]
} -result {{0 8 1} {0 8 2}}

# the check of the project on written GDS
set gds [file join $work gds]
file mkdir $gds
exec $python [file join $root tests shapes_to_gds.py] $gds \
    {*}[lmap name {nw_b1_at nw_b1_under merge_overlap float_well} {file join $root tests cases well_spacing $name.txt}]

test wells-6.1 "the well-spacing check finds the NWells 1.795 um apart" -body {
    command {} [list [file join $gds nw_b1_at.gds] [file join $gds nw_b1_under.gds]]
} -result {1 {{gds/nw_b1_under.gds: NW.b1 1.795 um under 1.800 um at (2.898, 1.000) between A and B} {gds/nw_b1_under.gds: NBL.b no pair within 10.000 um, limit 1.500 um} {gds/nw_b1_under.gds: NBL.c no pair within 10.000 um, limit 3.200 um} {gds/nw_b1_under.gds: NBL.d no pair within 10.000 um, limit 2.200 um} {gds/nw_b1_under.gds: NBL.e no pair within 10.000 um, limit 1.000 um} {gds/nw_b1_under.gds: NBL.f no pair within 10.000 um, limit 0.500 um} {gds/nw_b1_under.gds: NW.merge none} {gds/nw_b1_under.gds: NW.float none} {NW.b1 1.795 um under 1.800 um in gds/nw_b1_under.gds at (2.898, 1.000) between A and B} {NBL.b no pair within 10.000 um in any file, limit 1.500 um} {NBL.c no pair within 10.000 um in any file, limit 3.200 um} {NBL.d no pair within 10.000 um in any file, limit 2.200 um} {NBL.e no pair within 10.000 um in any file, limit 1.000 um} {NBL.f no pair within 10.000 um in any file, limit 0.500 um} {NW.merge in 0 files} {NW.float in 0 files} {wells: 2 files, 1 failing}} {}}

test wells-6.2 "the well-spacing check finds a merged NWell and a floating one" -body {
    lassign [command {} [list [file join $gds merge_overlap.gds] [file join $gds float_well.gds]]] code output errors
    list $code [lsearch -all -inline -regexp $output {NW\.(merge|float)}] $errors
} -result {1 {{gds/merge_overlap.gds: NW.merge KP and VDD meet in one NWell at (0.300, 2.600)} {gds/merge_overlap.gds: NW.float none} {gds/float_well.gds: NW.merge none} {gds/float_well.gds: NW.float NWell at (0.000, 0.000) holds no tie} {NW.merge in 1 files} {NW.float in 1 files}} {}}

cleanupTests
file delete -force $scratch
