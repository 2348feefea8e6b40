# ----------------------------------------------------------------------------
# gain.tcl
# Voltage gain from an AC raw file
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] raw.tcl]

namespace eval gain {
    variable points {gain_1g0_db 1.0e9 gain_2g45_db 2.45e9 gain_2g6_db 2.6e9}
}

# |out / in| in dB at one frequency, interpolated in dB.
proc gain::db_at {plot output input frequency} {
    set scale [raw::scale $plot]
    set out [raw::vector $plot v($output)]
    set in [raw::vector $plot v($input)]
    set values {}
    foreach a $out b $in {
        lappend values [raw::db [raw::cabs [raw::cdiv $a $b]]]
    }
    return [raw::at $scale $values $frequency]
}

proc gain::run {path output input} {
    variable points
    set plot [raw::find [raw::read $path] "AC Analysis"]
    foreach {name frequency} $points {
        raw::figure $name [gain::db_at $plot $output $input $frequency]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    raw::main {
        if {$argc != 3} {
            error "usage: gain.tcl RAW OUTPUT_NODE INPUT_NODE"
        }
        gain::run {*}$argv
    }
}
