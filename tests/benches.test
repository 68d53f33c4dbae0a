package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches]
set cases [file join $root tests cases benches]

# scratch folder for the runs
set scratch_handle [file tempfile scratch flare_benches]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Signoff puts its header of models, cells and vdd after the title line, so the
# run does the same with a header that holds only vdd and the stub cells.
proc simulate {deck stub vdd} {
    set folder [file join $::scratch run[incr ::runs]]
    file mkdir $folder
    write [file join $folder .spiceinit] "set num_threads=1"
    set header [list ".param vdd=$vdd"]
    if {$stub ne ""} {
        lappend header ".include [file join $::cases $stub]"
    }
    write [file join $folder header.sp] [join $header \n]
    set lines [split $deck \n]
    write [file join $folder run.sp] [join [linsert $lines 1 ".include header.sp"] \n]

    set here [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b run.sp 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed in $folder: $output"
    }
    return $output
}

# Any error or failed measure voids the run, as it does under signoff.
proc figure {output name} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [string match -nocase *failed* $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
    if {![regexp -line "^$name\\s+=\\s+(\\S+)\\s*\$" $output -> value]
            || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return [format %g $value]
}

proc bench {name stub vdd figure} {
    figure [simulate [bytes [file join $::benches $name.sp]] $stub $vdd] $figure
}

# supply steps
set index 0
foreach class {s1 s2 s3} {
    test benches-1.[incr index] "quiet_$class counts all four flags just above vdd/2 and none just below" -body {
        list [bench quiet_$class flag_above.sp 1.2 trips] [bench quiet_$class flag_below.sp 1.2 trips] \
            [bench quiet_$class flag_above.sp 1.08 trips] [bench quiet_$class flag_below.sp 1.08 trips]
    } -result {4 0 4 0}
}

test benches-1.4 "each quiet deck instantiates its own class" -body {
    list [bench quiet_s1 flag_mixed.sp 1.2 trips] [bench quiet_s2 flag_mixed.sp 1.2 trips] \
        [bench quiet_s3 flag_mixed.sp 1.2 trips]
} -result {4 0 0}

# supply ramps
# The alarm stand-ins' Q divides CLR_N against SET, so a deck that did not hold
# SET low and CLR_N on the supply would count them otherwise.
test benches-2.1 "powerup counts all six flags and both latch outputs just below vdd/2 and none just above" -body {
    list [bench powerup flag_below.sp 1.2 unset] [bench powerup flag_above.sp 1.2 unset] \
        [bench powerup flag_below.sp 1.08 unset] [bench powerup flag_above.sp 1.08 unset]
} -result {8 0 8 0}

test benches-2.2 "powerup counts each class at both ramps" -body {
    bench powerup flag_mixed.sp 1.2 unset
} -result 4

test benches-2.3 "powerup counts the alarm latch at both ramps" -body {
    bench powerup latch_below.sp 1.2 unset
} -result 2

# runs that must fail
test benches-3.1 "a quiet deck whose measures fail is an error" -body {
    set deck [bytes [file join $benches quiet_s1.sp]]
    regsub -line {^\.tran .*$} $deck {.tran 10p 2n} deck
    figure [simulate $deck flag_below.sp 1.2] trips
} -returnCodes error -match glob -result {ngspice reported: Error: measure*out of interval}

test benches-3.2 "a power-up deck whose measures fail is an error" -body {
    set deck [bytes [file join $benches powerup.sp]]
    regsub -line {^\.tran .*$} $deck {.tran 10p 2n} deck
    figure [simulate $deck flag_above.sp 1.2] unset
} -returnCodes error -match glob -result {ngspice reported: Error: measure*out of interval}

test benches-3.3 "a missing cell is an error" -body {
    bench quiet_s1 "" 1.2 trips
} -returnCodes error -match glob -result {ngspice failed*unknown subckt*}

test benches-3.4 "a figure printed as failed or not printed is an error" -body {
    list [catch {figure "trips               =   failed" trips} one] $one \
        [catch {figure "unset = 0" trips} two] $two \
        [catch {figure "trips = nan0" trips} three] $three
} -result {1 {ngspice reported: trips               =   failed} 1 {no figure trips} 1 {no figure trips}}

file delete -force $scratch
cleanupTests
