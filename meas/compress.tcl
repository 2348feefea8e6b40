# ----------------------------------------------------------------------------
# compress.tcl
# Cubic transfer fitted to a stepped-level tone
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] envelope.tcl]

# The record holds a tone whose level steps once a segment. The last
# fit_cycles of each segment give the input and output fundamentals, and
# y = a1 x + a3 x^3 gives Y = a1 X + 3/4 a3 X^3 at the fundamental.
namespace eval compress {
    variable fit_cycles  4
    variable least_steps 5
    variable least_span  2.0
}

# Input and output fundamentals of each segment, as {input output} pairs.
proc compress::levels {time input output segment_s steps} {
    variable fit_cycles
    set width [expr {$fit_cycles / $envelope::carrier_hz}]
    set start [lindex $time 0]
    if {[lindex $time end] < $start + $steps * $segment_s - 1e-15} {
        error [format "the record ends at %.4g s, before the last of %d segments of %.4g s" \
            [lindex $time end] $steps $segment_s]
    }

    set pairs {}
    for {set k 1} {$k <= $steps} {incr k} {
        set begin [expr {$start + $k * $segment_s - $width}]
        lappend pairs [envelope::tone $time $input $begin $width] [envelope::tone $time $output $begin $width]
    }
    return $pairs
}

# Least-squares a1 and a3 from {X Y} pairs. The fit is undetermined unless
# the input amplitudes span a ratio of least_span.
proc compress::fit {pairs} {
    variable least_steps
    variable least_span
    if {[llength $pairs] < 2 * $least_steps} {
        error "[expr {[llength $pairs] / 2}] levels, under the $least_steps that the fit needs"
    }
    set smallest Inf
    set largest 0.0
    set s11 0.0
    set s13 0.0
    set s33 0.0
    set r1 0.0
    set r3 0.0
    foreach {x y} $pairs {
        if {![string is double -strict $x] || ![string is double -strict $y] || $x <= 0} {
            error "level pair '$x $y' is not a positive amplitude"
        }
        set smallest [expr {min($smallest, $x)}]
        set largest [expr {max($largest, $x)}]
        set cubic [expr {0.75 * $x * $x * $x}]
        set s11 [expr {$s11 + $x * $x}]
        set s13 [expr {$s13 + $x * $cubic}]
        set s33 [expr {$s33 + $cubic * $cubic}]
        set r1 [expr {$r1 + $x * $y}]
        set r3 [expr {$r3 + $cubic * $y}]
    }
    if {$largest < $least_span * $smallest} {
        error [format "input amplitudes span %.3g to %.3g V, so the cubic term is undetermined" $smallest $largest]
    }
    set det [expr {$s11 * $s33 - $s13 * $s13}]
    if {$det <= 1e-12 * $s11 * $s33} {
        error "singular cubic fit"
    }
    set a1 [expr {($r1 * $s33 - $r3 * $s13) / $det}]
    set a3 [expr {($s11 * $r3 - $s13 * $r1) / $det}]
    if {$a1 <= 0 || $a3 == 0} {
        error [format "fit gives a1 = %.4g and a3 = %.4g" $a1 $a3]
    }
    return [list $a1 $a3]
}

proc compress::run {path input output segment_s steps} {
    set data [envelope::load $path [list $input $output]]
    set pairs [compress::levels [dict get $data time] [dict get $data $input] \
        [dict get $data $output] $segment_s $steps]
    lassign [compress::fit $pairs] a1 a3
    raw::figure a1 $a1
    raw::figure a3 $a3
    return [list $a1 $a3]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    raw::main {
        if {$argc != 5} {
            error "usage: compress.tcl RAW INPUT_NODE OUTPUT_NODE SEGMENT_S STEPS"
        }
        compress::run {*}$argv
    }
}
