# ----------------------------------------------------------------------------
# merge.test
# Finger merging of extracted netlists
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

namespace eval merge {
    variable here   [file dirname [file normalize [info script]]]
    variable root   [file dirname $here]
    variable script [file join $root scripts merge_fingers.py]
}

# The merged netlist of a case as a list of lines
proc merge::run {input} {
    variable script
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set"
    }
    set output [makeFile {} merged.spice]
    exec $::env(PYTHON_EXE) $script $input $output
    set channel [open $output]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

proc merge::case {name} {
    variable here
    return [file join $here cases $name]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

test merge-turned {fingers turned round join those of equal geometry} -body {
    set lines [merge::run [merge::case merge_fingers.spice]]
    lsearch -all -inline $lines {X0 *}
} -result {{X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.34p ps=2.3u w=2u l=0.13u pre_layout=0 m=3}}

test merge-apart {an edge finger, another length and another kind stay apart} -body {
    set lines [merge::run [merge::case merge_fingers.spice]]
    list [llength [lsearch -all $lines {X3 * m=1}]] [llength [lsearch -all $lines {X4 * l=0.26u * m=1}]] \
        [llength [lsearch -all $lines {X5 * sg13_lv_pmos * m=1}]] [llength [lsearch -all $lines {X1 *}]]
} -result {1 1 1 0}

test merge-copied {resistors and capacitors pass unchanged} -body {
    set lines [merge::run [merge::case merge_fingers.spice]]
    list [lsearch -inline $lines {X6 *}] [lsearch -inline $lines {Cw0 *}]
} -result {{X6 a vss vss rppd l=8.93u w=2u} {Cw0 a vss 1.5e-15}}

test merge-garbled {a finger without its junction areas fails} -body {
    set input [makeFile ".subckt cell a b g\nX0 a g b 0 sg13_lv_nmos w=2u l=0.13u\n.ends cell\n" garbled.spice]
    merge::run $input
} -returnCodes error -match glob -result {*no ad*}

test merge-empty {a file with no subcircuit fails} -body {
    merge::run [makeFile "* nothing\n" empty.spice]
} -returnCodes error -match glob -result {*holds no .subckt*}

cleanupTests
