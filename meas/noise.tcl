# ----------------------------------------------------------------------------
# noise.tcl
# Noise figure at 290 K from a .noise raw file
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] raw.tcl]

# The bench's source resistor is noiseless, so the input-referred noise is the
# circuit's own and F = 1 + vn^2 / (4 k T0 Rs) holds whatever the corner's temperature.
namespace eval noise {
    variable boltzmann  1.380649e-23
    variable t0         290.0
    variable source_ohm 50.0
    variable points     {nf_1g0_db 1.0e9 nf_2g45_db 2.45e9 nf_2g6_db 2.6e9}
}

proc noise::nf_db {plot frequency} {
    variable boltzmann
    variable t0
    variable source_ohm
    set density [raw::at [raw::scale $plot] [raw::vector $plot inoise_spectrum] $frequency]
    if {$density <= 0} {
        error "input noise density of $density at $frequency Hz"
    }
    set factor [expr {1.0 + $density * $density / (4.0 * $boltzmann * $t0 * $source_ohm)}]
    return [expr {10.0 * log10($factor)}]
}

proc noise::run {path} {
    variable points
    set plot [raw::find [raw::read $path] "Noise Spectral Density*"]
    foreach {name frequency} $points {
        raw::figure $name [noise::nf_db $plot $frequency]
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    raw::main {
        if {$argc != 1} {
            error "usage: noise.tcl RAW"
        }
        noise::run [lindex $argv 0]
    }
}
