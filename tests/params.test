package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root generator params.tcl]
set cases [file join $root tests cases params]

# scratch folder for the generated cases
set scratch_handle [file tempfile scratch flare_params]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

# Each variant is written under the good case's name so that the cell name
# still matches the file name.
set case [file join $scratch flare_sensor_good.tcl]

proc good_entries {} {
    set channel [open [file join $::cases flare_sensor_good.tcl] r]
    set text [read $channel]
    close $channel
    return $text
}

proc entry_lines {entries} {
    set lines {}
    dict for {key value} $entries {
        lappend lines [list $key $value]
    }
    join $lines \n
}

proc variant {key value} {
    set entries [good_entries]
    dict set entries $key $value
    makeFile [entry_lines $entries] flare_sensor_good.tcl
}

proc without {key} {
    makeFile [entry_lines [dict remove [good_entries] $key]] flare_sensor_good.tcl
}

proc with_text {text} {
    makeFile $text flare_sensor_good.tcl
}

proc rejection {key value reason} {
    return "$::case: key $key: value '$value': $reason"
}

# valid sets
test params-1.1 {the typical set is read with sizes in nm} -body {
    flare::params::read [file join $cases flare_sensor_good.tcl]
} -result {cell flare_sensor_good family sensor kit ihp-sg13g2 stages 4 restore_w 150 restore_l 1000 restore_n_l 1200 bias_l 2000 collect_w 500 set_w 400 latch standard}

test params-1.2 {the smallest set is read} -body {
    flare::params::read [file join $cases flare_sensor_small.tcl]
} -result {cell flare_sensor_small family sensor kit ihp-sg13g2 stages 2 restore_w 150 restore_l 130 restore_n_l 130 bias_l 130 collect_w 150 set_w 150 latch standard}

test params-1.3 {the largest set is read} -body {
    flare::params::read [file join $cases flare_sensor_large.tcl]
} -result {cell flare_sensor_large family sensor kit ihp-sg13g2 stages 30 restore_w 650 restore_l 5000 restore_n_l 5000 bias_l rail collect_w 650 set_w 650 latch standard}

test params-1.4 {a generated copy of the good case is read} -body {
    dict get [flare::params::read [variant stages 4]] stages
} -result 4

# width limits
foreach key {restore_w collect_w set_w} {
    test params-2.1.$key "$key 0.145 is under the kit minimum" -body {
        flare::params::read [variant $key 0.145]
    } -returnCodes error -result [rejection $key 0.145 "under the kit minimum of 0.15 um"]

    test params-2.2.$key "$key 0.15 is accepted" -body {
        dict get [flare::params::read [variant $key 0.15]] $key
    } -result 150

    test params-2.3.$key "$key 0.65 is accepted" -body {
        dict get [flare::params::read [variant $key 0.65]] $key
    } -result 650

    test params-2.4.$key "$key 0.655 is over the band" -body {
        flare::params::read [variant $key 0.655]
    } -returnCodes error -result [rejection $key 0.655 "over the band maximum of 0.65 um"]

    test params-2.5.$key "$key 0.1525 is off the grid" -body {
        flare::params::read [variant $key 0.1525]
    } -returnCodes error -result [rejection $key 0.1525 "off the 5 nm grid"]

    test params-2.6.$key "$key 0.152 is off the grid" -body {
        flare::params::read [variant $key 0.152]
    } -returnCodes error -result [rejection $key 0.152 "off the 5 nm grid"]
}

test params-2.7 {zeros past the third decimal are accepted} -body {
    dict get [flare::params::read [variant collect_w 0.1500]] collect_w
} -result 150

test params-2.8 {a leading zero in a size is read as decimal} -body {
    dict get [flare::params::read [variant collect_w 00.65]] collect_w
} -result 650

test params-2.9 {a whole number of um is accepted} -body {
    dict get [flare::params::read [variant restore_l 1]] restore_l
} -result 1000

test params-2.14 {a width too long for a machine integer is over the maximum} -body {
    flare::params::read [variant set_w 123456789012345678901234567890.5]
} -returnCodes error -result [rejection set_w 123456789012345678901234567890.5 "over the band maximum of 0.65 um"]

# length limits
test params-2.10 {restore_l 0.125 is under the kit minimum} -body {
    flare::params::read [variant restore_l 0.125]
} -returnCodes error -result [rejection restore_l 0.125 "under the kit minimum of 0.13 um"]

test params-2.11 {restore_l 0.13 is accepted} -body {
    dict get [flare::params::read [variant restore_l 0.13]] restore_l
} -result 130

test params-2.12 {restore_l 5.00 is accepted} -body {
    dict get [flare::params::read [variant restore_l 5.00]] restore_l
} -result 5000

test params-2.13 {restore_l 5.005 is over the generator maximum} -body {
    flare::params::read [variant restore_l 5.005]
} -returnCodes error -result [rejection restore_l 5.005 "over the generator maximum of 5 um"]

# stage counts
test params-3.1 {stages 0 is under the minimum} -body {
    flare::params::read [variant stages 0]
} -returnCodes error -result [rejection stages 0 "under the minimum of 2"]

test params-3.2 {stages 32 is over the maximum} -body {
    flare::params::read [variant stages 32]
} -returnCodes error -result [rejection stages 32 "over the maximum of 30"]

test params-3.3 {stages 2 is accepted} -body {
    dict get [flare::params::read [variant stages 2]] stages
} -result 2

test params-3.4 {stages 30 is accepted} -body {
    dict get [flare::params::read [variant stages 30]] stages
} -result 30

for {set count 1} {$count <= 31} {incr count 2} {
    test params-3.5.$count "odd stages $count is rejected" -body {
        flare::params::read [variant stages $count]
    } -returnCodes error -result [rejection stages $count "odd, the count must be even"]
}

test params-3.9 {a count too long for a machine integer is over the maximum} -body {
    flare::params::read [variant stages 123456789012345678901234567890]
} -returnCodes error -result [rejection stages 123456789012345678901234567890 "over the maximum of 30"]

# Leading zeros are read as decimal, never as octal.
test params-3.6 {stages 08 is read as 8} -body {
    dict get [flare::params::read [variant stages 08]] stages
} -result 8

test params-3.7 {stages 010 is read as 10} -body {
    dict get [flare::params::read [variant stages 010]] stages
} -result 10

test params-3.8 {stages 09 is odd} -body {
    flare::params::read [variant stages 09]
} -returnCodes error -result [rejection stages 09 "odd, the count must be even"]

# bias device length or rail
test params-2.30 {bias_l rail ties the restore gates to the rails} -body {
    dict get [flare::params::read [variant bias_l rail]] bias_l
} -result rail

test params-2.31 {bias_l 5.00 is accepted} -body {
    dict get [flare::params::read [variant bias_l 5.00]] bias_l
} -result 5000

test params-2.32 {bias_l 5.005 is over the generator maximum} -body {
    flare::params::read [variant bias_l 5.005]
} -returnCodes error -result [rejection bias_l 5.005 "over the generator maximum of 5 um"]

test params-2.33 {bias_l 0.125 is under the kit minimum} -body {
    flare::params::read [variant bias_l 0.125]
} -returnCodes error -result [rejection bias_l 0.125 "under the kit minimum of 0.13 um"]

test params-2.34 {bias_l Rail is neither rail nor a length} -body {
    flare::params::read [variant bias_l Rail]
} -returnCodes error -result [rejection bias_l Rail "not a plain decimal number"]

test params-2.35 {restore_n_l 0.125 is under the kit minimum} -body {
    flare::params::read [variant restore_n_l 0.125]
} -returnCodes error -result [rejection restore_n_l 0.125 "under the kit minimum of 0.13 um"]

# garbled values
set garbled [list {} nan inf 0x1f { 0.2 } -0.2 1e-1 .5 +0.2 0.2. 1,5 0.2um]
foreach key {restore_w restore_l restore_n_l bias_l collect_w set_w} {
    foreach value $garbled {
        test "params-4.1.$key.'$value'" "$key '$value' is not a plain decimal" -body {
            flare::params::read [variant $key $value]
        } -returnCodes error -result [rejection $key $value "not a plain decimal number"]
    }
}
foreach value [concat $garbled {4.0 +4 " 4" 4\n}] {
    set shown [string map {\n \\n} $value]
    test "params-4.2.'$shown'" "stages '$shown' is not a decimal integer" -body {
        flare::params::read [variant stages $value]
    } -returnCodes error -result [rejection stages $shown "not a decimal integer"]
}

# file structure
test params-5.1 {a missing file cannot be read} -body {
    flare::params::read [file join $scratch flare_sensor_absent.tcl]
} -returnCodes error -result "[file join $scratch flare_sensor_absent.tcl]: cannot read the parameter set"

test params-5.2 {a folder cannot be read} -body {
    flare::params::read $scratch
} -returnCodes error -result "$scratch: cannot read the parameter set"

foreach key {cell family kit stages restore_w restore_l restore_n_l bias_l collect_w set_w latch} {
    test params-5.3.$key "a missing $key is reported" -body {
        flare::params::read [without $key]
    } -returnCodes error -result "$case: key $key: missing"
}

test params-5.4 {an unknown key is reported} -body {
    flare::params::read [with_text "[good_entries]\ncolour red"]
} -returnCodes error -result [rejection colour red "unknown key for family sensor"]

test params-5.5 {a duplicated key is reported} -body {
    flare::params::read [with_text "[good_entries]\nstages 6"]
} -returnCodes error -result [rejection stages 6 "duplicate key"]

test params-5.6 {a duplicated key with the same value is reported} -body {
    flare::params::read [with_text "[good_entries]\nstages 4"]
} -returnCodes error -result [rejection stages 4 "duplicate key"]

test params-5.7 {an odd number of words is not a dict} -body {
    flare::params::read [with_text "[good_entries]\ncolour"]
} -returnCodes error -result "$case: not a dict of keys and values"

test params-5.8 {unbalanced braces are not a dict} -body {
    flare::params::read [with_text "[good_entries]\nlatch \{standard"]
} -returnCodes error -result "$case: not a dict of keys and values"

test params-5.9 {text after a closing quote is not a dict} -body {
    flare::params::read [with_text "[good_entries]\nlatch \"standard\"x"]
} -returnCodes error -result "$case: not a dict of keys and values"

test params-5.10 {an empty file misses the family} -body {
    flare::params::read [with_text ""]
} -returnCodes error -result "$case: key family: missing"

test params-5.11 {brackets in a value are never evaluated} -body {
    flare::params::read [variant latch {[exit 3]}]
} -returnCodes error -result [rejection latch {[exit 3]} "not a latch preset (standard)"]

test params-5.12 {a line break in a value is shown escaped} -body {
    flare::params::read [variant latch "standard\nstandard"]
} -returnCodes error -result [rejection latch {standard\nstandard} "not a latch preset (standard)"]

test params-5.13 {rejections carry the FLARE PARAMS error code} -body {
    catch {flare::params::read [variant stages 3]} message options
    dict get $options -errorcode
} -result {FLARE PARAMS}

test params-5.14 {a missing file carries the FLARE PARAMS error code} -body {
    catch {flare::params::read [file join $scratch flare_sensor_absent.tcl]} message options
    dict get $options -errorcode
} -result {FLARE PARAMS}

# names
test params-6.1 {a cell name that differs from the file name is rejected} -body {
    flare::params::read [variant cell flare_sensor_s1]
} -returnCodes error -result [rejection cell flare_sensor_s1 "does not match the file name flare_sensor_good"]

test params-6.2 {a cell name outside the flare_ pattern is rejected} -body {
    flare::params::read [variant cell Flare_Sensor_Good]
} -returnCodes error -result [rejection cell Flare_Sensor_Good "not a name of the form flare_\[a-z0-9_\]+"]

test params-6.3 {the kit nokit is rejected} -body {
    flare::params::read [variant kit nokit]
} -returnCodes error -result [rejection kit nokit "not the supported kit ihp-sg13g2"]

test params-6.4 {an unknown family is rejected} -body {
    flare::params::read [variant family detector]
} -returnCodes error -result [rejection family detector "not a known family (sensor, hardened_bulk, hardened_triple, hardened)"]

test params-6.5 {an unknown latch preset is rejected} -body {
    flare::params::read [variant latch fast]
} -returnCodes error -result [rejection latch fast "not a latch preset (standard)"]

test params-6.6 {the latch presets are listed} -body {
    flare::params::latches
} -result standard

# micron formatting
foreach {nm microns} {150 0.15 1000 1 1250 1.25 130 0.13 0 0 5 0.005 700 0.7 5000 5 12345 12.345 0150 0.15} {
    test params-7.1.$nm "$nm nm is $microns um" -body {
        flare::params::microns $nm
    } -result $microns
}

foreach nm {{} -150 1.5 0x10 nan} {
    test "params-7.2.'$nm'" "'$nm' is not a whole number of nm" -body {
        flare::params::microns $nm
    } -returnCodes error -result "microns: '$nm' is not a whole number of nanometres"
}

# hardened study circuits
set hardened_case [file join $scratch flare_hardened_good.tcl]

proc hardened {key value} {
    set channel [open [file join $::root params hardened flare_hardened_inverter_bulk.tcl] r]
    set entries [read $channel]
    close $channel
    dict set entries cell flare_hardened_good
    if {$value eq "-"} {
        set entries [dict remove $entries $key]
    } else {
        dict set entries $key $value
    }
    makeFile [entry_lines $entries] flare_hardened_good.tcl
}

proc hardened_rejection {key value reason} {
    return "$::hardened_case: key $key: value '$value': $reason"
}

test params-8.1 {the bulk study inverter is read with sizes in nm} -body {
    flare::params::read [file join $root params hardened flare_hardened_inverter_bulk.tcl]
} -result {cell flare_hardened_inverter_bulk family hardened_bulk kit ihp-sg13g2 circuit inverter rail 2 isolated 2 shunt_w 1120 shunt_l 130 pass_w 2240}

test params-8.2 {the triple-well study majority is read} -body {
    flare::params::read [file join $root params hardened flare_hardened_majority_triple.tcl]
} -result {cell flare_hardened_majority_triple family hardened_triple kit ihp-sg13g2 circuit majority rail 2 isolated 2 shunt_w 1120 shunt_l 130 n_shunt_w 740 n_shunt_l 130}

foreach {value code} {1 1 4 4} {
    test params-8.3.$value "a rail factor of $value is accepted" -body {
        dict get [flare::params::read [hardened rail $value]] rail
    } -result $code
}

test params-8.4 {a rail factor of 0 is under the minimum} -body {
    flare::params::read [hardened rail 0]
} -returnCodes error -result [hardened_rejection rail 0 "under the minimum of 1"]

test params-8.5 {an isolated factor of 5 is over the maximum} -body {
    flare::params::read [hardened isolated 5]
} -returnCodes error -result [hardened_rejection isolated 5 "over the maximum of 4"]

test params-8.6 {a fractional factor is refused} -body {
    flare::params::read [hardened rail 2.5]
} -returnCodes error -result [hardened_rejection rail 2.5 "not a decimal integer"]

test params-8.7 {a pass device of 10 um is accepted and 10.005 um is not} -body {
    list [dict get [flare::params::read [hardened pass_w 10.000]] pass_w] \
        [catch {flare::params::read [hardened pass_w 10.005]} message] $message
} -result [list 10000 1 [hardened_rejection pass_w 10.005 "over the generator maximum of 10 um"]]

test params-8.8 {an unknown circuit is refused} -body {
    flare::params::read [hardened circuit nand2]
} -returnCodes error -result [hardened_rejection circuit nand2 "not a hardened circuit (inverter, majority, loop, alarm)"]

test params-8.9 {the well shunt of the triple-well family is unknown to the bulk family} -body {
    flare::params::read [hardened n_shunt_w 0.74]
} -returnCodes error -result [hardened_rejection n_shunt_w 0.74 "unknown key for family hardened_bulk"]

test params-8.10 {the bulk family needs its pass device} -body {
    flare::params::read [hardened pass_w -]
} -returnCodes error -result "$hardened_case: key pass_w: missing"

cleanupTests
file delete -force $scratch
