package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root generator flare.tcl]
source $generator
set params [file join $root params flare_sensor_s3.tcl]

set scratch_handle [file tempfile scratch flare_generator]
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

proc generate {out args} {
    exec tclsh $::generator --out $out {*}$args 2>@1
}

proc views {out cell} {
    list [file join $out xschem $cell.sch] [file join $out xschem $cell.sym] \
        [file join $out lef $cell.lef] [file join $out gds $cell.gds] \
        [file join $out verilog $cell.v]
}

# two runs from the same parameters
generate [file join $scratch first] $params
generate [file join $scratch second] $params

test generator-1.1 "two runs give byte-equal schematic, symbol, LEF, GDS and Verilog" -body {
    set differ {}
    foreach one [views [file join $scratch first] flare_sensor_s3] \
            two [views [file join $scratch second] flare_sensor_s3] {
        if {[bytes $one] ne [bytes $two]} {
            lappend differ [file tail $one]
        }
    }
    set differ
} -result {}

test generator-1.2 "the LEF states the row cell as the kit's cells do" -body {
    set lef [bytes [file join $scratch first lef flare_sensor_s3.lef]]
    list [regexp {CLASS CORE ;} $lef] [regexp {SITE CoreSite ;} $lef] \
        [regexp {SYMMETRY X Y ;} $lef] [regexp {SIZE [0-9.]+ BY 3\.780 ;} $lef] \
        [regexp {GatPoly} $lef] [regexp {NOWIREEXTENSIONATPIN} $lef] \
        [regexp -all {SHAPE ABUTMENT ;\n    NETEXPR "(VDD VDD|VSS VSS)!" ;} $lef] \
        [regexp -all {ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA [0-9.]+ LAYER Metal1 ;} $lef] \
        [regexp -all {ANTENNADIFFAREA [0-9.]+ LAYER Metal1 ;} $lef]
} -result {1 1 1 1 0 0 2 2 1}

test generator-1.3 "the cell width is whole sites" -body {
    regexp {SIZE ([0-9.]+) BY} [bytes [file join $scratch first lef flare_sensor_s3.lef]] -> width
    expr {round($width * 1000) % 480}
} -result 0

test generator-1.4 "the netlist has the circuit's devices and no absolute path in the views" -body {
    set netlist [bytes [file join $scratch first netlist flare_sensor_s3.spice]]
    set devices [regexp -all -line {^M} $netlist]
    set absolute 0
    foreach view [views [file join $scratch first] flare_sensor_s3] {
        if {[string first $::scratch [bytes $view]] >= 0} {
            incr absolute
        }
    }
    set circuit [flare::circuit::build [flare::params::read $::params] params/flare_sensor_s3.tcl]
    list [expr {$devices == [llength [dict get $circuit devices]]}] $devices $absolute
} -result {1 16 0}

test generator-1.5 "a bias length mirrors every restore gate from one branch" -body {
    set out [file join $scratch mirror]
    generate $out [file join $::root params flare_sensor_s1.tcl]
    set netlist [bytes [file join $out netlist flare_sensor_s1.spice]]
    set gates {}
    foreach device {MMPM MMNB MMNM MMPR1 MMNR2} {
        regexp -line "^$device \\S+ (\\S+) " $netlist -> gate
        lappend gates $gate
    }
    list [regexp -all -line {^M} $netlist] $gates
} -result {19 {bias_p VDD bias_n bias_p bias_n}}

test generator-1.6 "rail restore gates take the rails and the n restore its own length" -body {
    set netlist [bytes [file join $scratch first netlist flare_sensor_s3.spice]]
    regexp -line {^MMPR1 \S+ (\S+) .* l=(\S+) } $netlist -> gate_p length_p
    regexp -line {^MMNR2 \S+ (\S+) .* l=(\S+) } $netlist -> gate_n length_n
    list $gate_p $length_p $gate_n $length_n
} -result {VSS 0.2u VDD 1u}

# a failing run keeps what was there
test generator-2.1 "a bad parameter set leaves the previous views untouched" -setup {
    set out [file join $scratch kept]
    generate $out $params
    set before {}
    foreach view [views $out flare_sensor_s3] {
        lappend before [bytes $view]
    }
    set bad [makeFile "cell flare_sensor_s2\nfamily sensor\nkit nokit\nstages 2\nrestore_w 0.15\nrestore_l 0.8\ncollect_w 0.15\nset_w 0.3\nlatch standard" flare_sensor_s2.tcl]
} -body {
    set failed [catch {generate $out $params $bad} message]
    set after {}
    foreach view [views $out flare_sensor_s3] {
        lappend after [bytes $view]
    }
    list $failed [expr {$before eq $after}] [file exists [file join $out lef flare_sensor_s2.lef]] \
        [llength [glob -nocomplain -directory $out .generate-*]]
} -result {1 1 0 0}

test generator-2.2 "Magic that exits 0 without drawing fails the run and keeps the views" -setup {
    set out [file join $scratch magic]
    generate $out $params
    set before [bytes [file join $out gds flare_sensor_s3.gds]]
    set fake [file join $scratch fakebin]
    file mkdir $fake
    set script [file join $fake magic]
    set channel [open $script w]
    puts $channel "#!/bin/sh\necho 'Magic 8.3'\nexit 0"
    close $channel
    file attributes $script -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $fake:$path
} -body {
    set failed [catch {generate $out $params} message]
    list $failed [string match "*did not finish*" $message] \
        [expr {[bytes [file join $out gds flare_sensor_s3.gds]] eq $before}]
} -cleanup {
    set ::env(PATH) $path
} -result {1 1 1}

test generator-2.3 "a Magic script error is read from the log" -setup {
    set out [file join $scratch script]
    set fake [file join $scratch errorbin]
    file mkdir $fake
    set script [file join $fake magic]
    set channel [open $script w]
    puts $channel "#!/bin/sh\necho 'flare: error: invalid command name \"paint\"'\necho 'flare: layout done'\nexit 0"
    close $channel
    file attributes $script -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $fake:$path
} -body {
    set failed [catch {generate $out $params} message]
    list $failed [string match "*invalid command*" $message] [file exists [file join $out gds]]
} -cleanup {
    set ::env(PATH) $path
} -result {1 1 0}

test generator-2.4 "a cell whose signal pins are narrower than a Via1 landing is refused on one line" -setup {
    set copy [file join $scratch narrow]
    file mkdir $copy
    file copy [file join $::root generator] $copy
    set rules [file join $copy generator rules.tcl]
    set text [bytes $rules]
    set channel [open $rules w]
    puts -nonewline $channel [regsub {pin_width +320} $text {pin_width 280}]
    close $channel
    set out [file join $scratch narrow_out]
} -body {
    set failed [catch {exec tclsh [file join $copy generator flare.tcl] --out $out $params 2>@1} message]
    set lines [lsearch -all -inline -not -exact [split $message \n] {child process exited abnormally}]
    list $failed $lines [file exists [file join $out lef flare_sensor_s3.lef]]
} -result {1 {{flare: flare_sensor_s3.lef: pin TEST of flare_sensor_s3 has no Metal1 area of 0.290 by 0.290 um for a Via1 landing}} 0}

test generator-2.5 "every signal pin offers 0.32 by 0.33 um, the input pin of sg13g2_inv_1" -body {
    set lef [bytes [file join $scratch first lef flare_sensor_s3.lef]]
    set pins [flare::lef::pins flare_sensor_s3.lef $lef flare_sensor_s3]
    set narrow {}
    foreach name {TEST CLR_N FLAG} {
        set rects {}
        foreach rect [dict get $pins $name rects] {
            lappend rects [lrange $rect 1 end]
        }
        if {![flare::lef::fits $rects 320 330]} {
            lappend narrow $name
        }
    }
    set narrow
} -result {}

# the GDS layer check
test generator-3.1 "a GDS without a layer of the row template fails" -body {
    set gds [bytes [file join $scratch first gds flare_sensor_s3.gds]]

    # rewrite every layer 31 record to layer 63 so that NWell is gone
    set stripped ""
    set offset 0
    while {$offset < [string length $gds]} {
        binary scan $gds @${offset}Su length
        binary scan $gds @[expr {$offset + 2}]cu record
        set chunk [string range $gds $offset [expr {$offset + $length - 1}]]
        if {$record == 0x0d} {
            binary scan $chunk @4Su layer
            if {$layer == 31} {
                set chunk [string replace $chunk 4 5 [binary format Su 63]]
            }
        }
        append stripped $chunk
        incr offset $length
    }
    set file [file join $scratch nowell.gds]
    set channel [open $file wb]
    puts -nonewline $channel $stripped
    close $channel
    catch {flare::check_gds $file flare_sensor_s3} message
    set message
} -match glob -result {*layer 31/0 missing*}

test generator-3.2 "a garbled GDS fails" -body {
    set file [file join $scratch garbled.gds]
    set channel [open $file wb]
    puts -nonewline $channel [binary format Su2 {0 0}]
    close $channel
    catch {flare::check_gds $file flare_sensor_s3} message
    set message
} -match glob -result {*broken GDS record*}

test generator-3.3 "an empty GDS fails" -body {
    set file [file join $scratch empty.gds]
    close [open $file w]
    catch {flare::check_gds $file flare_sensor_s3} message
    set message
} -match glob -result {*missing*}

# the Verilog model
test generator-4.1 "the model powers up set and clear dominates" -body {
    set text [bytes [file join $scratch first verilog flare_sensor_s3.v]]
    list [regexp {initial flag = 1'b1;} $text] \
        [regexp {if \(!CLR_N\)\s+flag = 1'b0;\s+else if \(TEST\)\s+flag = 1'b1;} $text] \
        [regexp {module flare_sensor_s3 \(TEST, CLR_N, FLAG\);} $text]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
