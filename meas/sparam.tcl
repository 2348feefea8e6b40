# ----------------------------------------------------------------------------
# sparam.tcl
# Input match and Rollett K from an S-parameter raw file
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] raw.tcl]

namespace eval sparam {
    variable match_band     {1.0e9 2.6e9}
    variable stability_band {0.1e9 10.0e9}
}

# Worst S11 in dB over the band.
proc sparam::s11_max_db {plot low high} {
    set frequency [raw::scale $plot]
    set s11 [raw::vector $plot s_1_1]
    set worst -1e9
    foreach index [raw::band $frequency $low $high] {
        set worst [expr {max($worst, [raw::db [raw::cabs [lindex $s11 $index]]])}]
    }
    return $worst
}

proc sparam::rollett {s11 s12 s21 s22} {
    set delta [raw::csub [raw::cmul $s11 $s22] [raw::cmul $s12 $s21]]
    set loop [raw::cabs [raw::cmul $s12 $s21]]
    if {$loop == 0} {
        error "S12 S21 is zero, so K is undefined"
    }
    set a11 [raw::cabs $s11]
    set a22 [raw::cabs $s22]
    set ad [raw::cabs $delta]
    return [expr {(1.0 - $a11 * $a11 - $a22 * $a22 + $ad * $ad) / (2.0 * $loop)}]
}

# Least Rollett K over the band.
proc sparam::k_min {plot low high} {
    set frequency [raw::scale $plot]
    foreach name {s_1_1 s_1_2 s_2_1 s_2_2} {
        set $name [raw::vector $plot $name]
    }
    set least 1e99
    foreach index [raw::band $frequency $low $high] {
        set k [sparam::rollett [lindex $s_1_1 $index] [lindex $s_1_2 $index] [lindex $s_2_1 $index] [lindex $s_2_2 $index]]
        set least [expr {min($least, $k)}]
    }
    return $least
}

proc sparam::run {path} {
    variable match_band
    variable stability_band
    set plot [raw::find [raw::read $path] "SP Analysis"]
    raw::figure s11_max_db [sparam::s11_max_db $plot {*}$match_band]
    raw::figure k_min [sparam::k_min $plot {*}$stability_band]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    raw::main {
        if {$argc != 1} {
            error "usage: sparam.tcl RAW"
        }
        sparam::run [lindex $argv 0]
    }
}
