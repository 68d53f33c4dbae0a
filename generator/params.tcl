namespace eval flare::params {
    variable families {
        sensor {
            cell      cell
            family    family
            kit       kit
            stages    stages
            restore_w width
            restore_l length
            restore_n_l length
            bias_l    bias
            collect_w width
            set_w     width
            latch     latch
        }
        hardened_bulk {
            cell      cell
            family    family
            kit       kit
            circuit   circuit
            rail      factor
            isolated  factor
            shunt_w   wide
            shunt_l   length
            pass_w    wide
        }
        hardened_triple {
            cell      cell
            family    family
            kit       kit
            circuit   circuit
            rail      factor
            isolated  factor
            shunt_w   wide
            shunt_l   length
            n_shunt_w wide
            n_shunt_l length
        }
        hardened {
            cell      cell
            family    family
            kit       kit
            circuit   circuit
            rail      factor
            isolated  factor
            shunt_w   wide
            shunt_l   length
            n_shunt_w wide
            n_shunt_l length
            skew_p_l  length
            skew_n_l  length
        }
    }

    variable kit ihp-sg13g2
    variable latch_presets {standard}

    # sizes in nm: minimum, maximum, name of the maximum
    variable grid 5
    variable sizes {
        width  {150 650 {band maximum}}
        length {130 5000 {generator maximum}}
        wide   {150 10000 {generator maximum}}
    }
    variable stage_range {2 30}

    # hardened circuits, and device widths in units of sg13g2_inv_1's
    variable circuits {inverter majority loop alarm}
    variable factor_range {1 4}
}

proc flare::params::fail {message} {
    return -code error -errorcode {FLARE PARAMS} $message
}

# Escape line breaks and tabs so that every message stays on one line.
proc flare::params::shown {text} {
    string map [list \n {\n} \r {\r} \t {\t}] $text
}

proc flare::params::reject {file key value reason} {
    fail "$file: key [shown $key]: value '[shown $value]': $reason"
}

# Strip leading zeros so that expr never reads the digits as octal.
proc flare::params::decimal {digits} {
    set digits [string trimleft $digits 0]
    if {$digits eq ""} {
        return 0
    }
    return $digits
}

proc flare::params::latches {} {
    variable latch_presets
    return $latch_presets
}

proc flare::params::microns {nm} {
    if {![regexp {^[0-9]+$} $nm]} {
        fail "microns: '[shown $nm]' is not a whole number of nanometres"
    }
    set nm [decimal $nm]
    set whole [expr {$nm / 1000}]
    set fraction [string trimright [format %03d [expr {$nm % 1000}]] 0]
    if {$fraction eq ""} {
        return $whole
    }
    return $whole.$fraction
}

proc flare::params::read {file} {
    variable families

    # text of the file
    if {[catch {
        set channel [open $file r]
        try {
            fconfigure $channel -encoding utf-8
            set text [::read $channel]
        } finally {
            close $channel
        }
    }]} {
        fail "$file: cannot read the parameter set"
    }

    # entries in file order
    if {[catch {llength $text} count] || $count % 2} {
        fail "$file: not a dict of keys and values"
    }
    set entries [dict create]
    foreach {key value} $text {
        if {[dict exists $entries $key]} {
            reject $file $key $value "duplicate key"
        }
        dict set entries $key $value
    }

    # family and its keys
    if {![dict exists $entries family]} {
        fail "$file: key family: missing"
    }
    set family [check_family $file family [dict get $entries family]]
    set keys [dict get $families $family]
    dict for {key value} $entries {
        if {![dict exists $keys $key]} {
            reject $file $key $value "unknown key for family $family"
        }
    }
    dict for {key kind} $keys {
        if {![dict exists $entries $key]} {
            fail "$file: key $key: missing"
        }
    }

    # values
    set result [dict create]
    dict for {key kind} $keys {
        dict set result $key [check_$kind $file $key [dict get $entries $key]]
    }
    return $result
}

proc flare::params::check_cell {file key value} {
    if {![regexp {^flare_[a-z0-9_]+$} $value]} {
        reject $file $key $value "not a name of the form flare_\[a-z0-9_\]+"
    }
    set root [file rootname [file tail $file]]
    if {$value ne $root} {
        reject $file $key $value "does not match the file name $root"
    }
    return $value
}

proc flare::params::check_family {file key value} {
    variable families
    if {![dict exists $families $value]} {
        reject $file $key $value "not a known family ([join [dict keys $families] {, }])"
    }
    return $value
}

proc flare::params::check_kit {file key value} {
    variable kit
    if {$value ne $kit} {
        reject $file $key $value "not the supported kit $kit"
    }
    return $value
}

proc flare::params::check_latch {file key value} {
    variable latch_presets
    if {$value ni $latch_presets} {
        reject $file $key $value "not a latch preset ([join $latch_presets {, }])"
    }
    return $value
}

proc flare::params::check_stages {file key value} {
    variable stage_range
    count $file $key $value $stage_range even
}

# a whole number in a range, and even when asked
proc flare::params::count {file key value range {parity any}} {
    lassign $range minimum maximum
    if {![regexp {^[0-9]+$} $value]} {
        reject $file $key $value "not a decimal integer"
    }
    set count [decimal $value]
    if {$parity eq "even" && $count % 2} {
        reject $file $key $value "odd, the count must be even"
    }
    if {$count < $minimum} {
        reject $file $key $value "under the minimum of $minimum"
    }
    if {$count > $maximum} {
        reject $file $key $value "over the maximum of $maximum"
    }
    return $count
}

proc flare::params::check_circuit {file key value} {
    variable circuits
    if {$value ni $circuits} {
        reject $file $key $value "not a hardened circuit ([join $circuits {, }])"
    }
    return $value
}

proc flare::params::check_factor {file key value} {
    variable factor_range
    count $file $key $value $factor_range
}

proc flare::params::check_wide {file key value} {
    size $file $key $value wide
}

# a bias device length, or rail for restore gates tied to the rails
proc flare::params::check_bias {file key value} {
    if {$value eq "rail"} {
        return rail
    }
    size $file $key $value length
}

proc flare::params::check_width {file key value} {
    size $file $key $value width
}

proc flare::params::check_length {file key value} {
    size $file $key $value length
}

# Convert the digits to nanometres as strings, never through a double.
# Digits past the third decimal are allowed only when they are zeros.
proc flare::params::size {file key value kind} {
    variable grid
    variable sizes
    lassign [dict get $sizes $kind] minimum maximum limit
    if {![regexp {^([0-9]+)(?:\.([0-9]+))?$} $value -> whole fraction]} {
        reject $file $key $value "not a plain decimal number"
    }
    if {[string trimright [string range $fraction 3 end] 0] ne ""} {
        reject $file $key $value "off the $grid nm grid"
    }
    set fraction [string range ${fraction}000 0 2]
    set nm [expr {[decimal $whole] * 1000 + [decimal $fraction]}]
    if {$nm % $grid} {
        reject $file $key $value "off the $grid nm grid"
    }
    if {$nm < $minimum} {
        reject $file $key $value "under the kit minimum of [microns $minimum] um"
    }
    if {$nm > $maximum} {
        reject $file $key $value "over the $limit of [microns $maximum] um"
    }
    return $nm
}
