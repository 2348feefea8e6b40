# ----------------------------------------------------------------------------
# meas.test
# Known-answer tests of the measurement scripts
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set case_folders {}
set root [file dirname $here]
foreach script {raw sparam gain noise envelope} {
    source [file join $root meas $script.tcl]
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Run one deck of tests/cases in a fresh folder and return the raw file's path.
proc simulate {deck} {
    set folder [file join [::tcltest::temporaryDirectory] [file rootname $deck]]
    file delete -force $folder
    file mkdir $folder
    lappend ::case_folders $folder
    file copy [file join $::here cases $deck] $folder
    set log [file join $folder run.log]
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$deck'" > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    set raw [file join $folder case.raw]
    if {![file exists $raw]} {
        error "ngspice wrote no raw file for $deck"
    }
    return $raw
}

# The figures that a script prints, as a dict.
proc figures {script args} {
    set output [exec tclsh [file join $::root meas $script] {*}$args]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# A copy of a raw file with its end cut off.
proc truncated {raw} {
    set channel [open $raw rb]
    set data [read $channel]
    close $channel
    set copy [file rootname $raw]_truncated.raw
    set channel [open $copy wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] * 2 / 3}]]
    close $channel
    return $copy
}

# An ASCII copy of a raw file with one value turned into text.
proc garbled {deck} {
    set raw [simulate $deck]
    set folder [file dirname $raw]
    set channel [open [file join $folder [file tail $deck]]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder ascii.sp] w]
    puts $channel [string map {"write case.raw" "set filetype=ascii\nwrite ascii.raw"} $text]
    close $channel
    exec -ignorestderr sh -c "cd '$folder' && ngspice -b ascii.sp" > [file join $folder ascii.log] 2>@1
    set channel [open [file join $folder ascii.raw]]
    set text [read $channel]
    close $channel
    regsub {(\n\s*3\s+)[-0-9.e+]+} $text {\1x.5e+0q} text
    set copy [file join $folder garbled.raw]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

test gain-divider {divider of 100 and 50 ohm gives one third} -body {
    set result [figures gain.tcl [simulate divider_ac.sp] out in]
    list [near [dict get $result gain_1g0_db] -9.5424 0.001] \
         [near [dict get $result gain_2g45_db] -9.5424 0.001] \
         [near [dict get $result gain_2g6_db] -9.5424 0.001]
} -result {1 1 1}

test gain-divider-swapped {output and input swapped gives plus 9.54 dB} -body {
    set result [figures gain.tcl [simulate divider_ac.sp] in out]
    near [dict get $result gain_2g6_db] 9.5424 0.001
} -result 1

test gain-missing-node {a node that is not in the file fails} -body {
    figures gain.tcl [simulate divider_ac.sp] rfout in
} -returnCodes error -match glob -result {*no vector v(rfout)*}

# Charge low: 1/80 + 1/400 S and gain 0.75. Charge high: 1/80 + 1/200 S and gain 0.5.
test gain-admittance {conductance and gains from the charge-low plot} -body {
    set result [figures gain.tcl [simulate admittance_ac.sp] out in src]
    list [near [dict get $result gin_ms] 15.0 0.01] \
         [near [dict get $result gain_2g45_db] -2.4988 0.001] \
         [near [dict get $result charge_step_db] 3.5218 0.001]
} -result {1 1 1}

test gain-admittance-high-first {charge-high plot written first gives the same figures} -body {
    set result [figures gain.tcl [simulate admittance_swapped_ac.sp] out in src]
    list [near [dict get $result gin_ms] 15.0 0.01] \
         [near [dict get $result gain_2g45_db] -2.4988 0.001] \
         [near [dict get $result charge_step_db] 3.5218 0.001]
} -result {1 1 1}

# With source and input swapped the script reads -1 / (50 + Zin), from nodal analysis.
test gain-admittance-swapped-nodes {source and input nodes swapped give a negative conductance} -body {
    set result [figures gain.tcl [simulate admittance_ac.sp] out src in]
    near [dict get $result gin_ms] -9.6528 0.001
} -result 1

test gain-no-charge-high {one AC plot has no charge step and fails} -body {
    figures gain.tcl [simulate divider_ac.sp] out in in
} -returnCodes error -match glob -result {*no AC plot with charge high*}

test gain-missing-source {a source node that is not in the file fails} -body {
    figures gain.tcl [simulate admittance_ac.sp] out in rfsrc
} -returnCodes error -match glob -result {*no vector v(rfsrc)*}

test gain-untagged {two AC plots without charge levels fail} -body {
    set raw [simulate admittance_ac.sp]
    set channel [open $raw rb]
    set data [read $channel]
    close $channel
    set copy [file rootname $raw]_untagged.raw
    set channel [open $copy wb]
    puts -nonewline $channel [string map {charge_level charge_label} $data]
    close $channel
    figures gain.tcl $copy out in src
} -returnCodes error -match glob -result {*no charge_level to tell them apart*}

test gain-truncated {a file cut inside the charge-high plot fails} -body {
    figures gain.tcl [truncated [simulate admittance_ac.sp]] out in src
} -returnCodes error -match glob -result {*error:*}

# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

# Expected values come from nodal analysis of the same network, typed in here.
test sparam-attenuator {worst S11 at the top of the band, K least at 10 GHz} -body {
    set result [figures sparam.tcl [simulate attenuator_sp.sp]]
    list [near [dict get $result s11_max_db] -7.0780 0.001] [near [dict get $result k_min] 5.00633 0.0001]
} -result {1 1}

test sparam-attenuator-swapped {ports swapped: worst S11 at the bottom of the band} -body {
    set result [figures sparam.tcl [simulate attenuator_swapped_sp.sp]]
    list [near [dict get $result s11_max_db] -9.4369 0.001] [near [dict get $result k_min] 5.00633 0.0001]
} -result {1 1}

test sparam-inductive {K least at 0.1 GHz} -body {
    set result [figures sparam.tcl [simulate attenuator_inductive_sp.sp]]
    list [near [dict get $result s11_max_db] -8.5926 0.001] [near [dict get $result k_min] 5.00099 0.0001]
} -result {1 1}

test sparam-truncated {a truncated raw file fails} -body {
    figures sparam.tcl [truncated [simulate attenuator_sp.sp]]
} -returnCodes error -match glob -result {*error:*}

test sparam-garbled {a garbled raw file fails} -body {
    figures sparam.tcl [garbled attenuator_sp.sp]
} -returnCodes error -match glob -result {*garbled*}

test sparam-short-sweep {a sweep that misses the band fails} -body {
    sparam::s11_max_db [raw::find [raw::read [simulate attenuator_sp.sp]] "SP*"] 1.0e9 12e9
} -returnCodes error -match glob -result {*does not cover*}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

test noise-divider {matched divider behind a noiseless source has F = 6} -body {
    set result [figures noise.tcl [simulate divider_noise.sp]]
    near [dict get $result nf_2g45_db] 7.7815 0.001
} -result 1

test noise-truncated {a truncated noise file fails} -body {
    figures noise.tcl [truncated [simulate divider_noise.sp]]
} -returnCodes error -match glob -result {*error:*}

# ----------------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------------

# tau 20 ns from 1 % of final: the envelope enters the 1 dB band at
# 20 ns x ln(0.99 / 0.1087) = 44.2 ns, plus half a window.
test envelope-step {exponential envelope with a DC step} -body {
    set result [figures envelope.tcl wakeup [simulate envelope_step.sp] bias]
    list [near [dict get $result t_wake_ns] 44.6 0.5] \
         [near [dict get $result t_bias_ns] 23.0 0.2] \
         [near [dict get $result t_ready_ns] 50.0 0.1] \
         [near [dict get $result ready_error_db] 0.737 0.02] \
         [near [dict get $result final_gain_db] 12.01 0.05]
} -result {1 1 1 1 1}

test envelope-function {tone gain 200 to 300 ns after en} -body {
    set result [figures envelope.tcl function [simulate envelope_step.sp]]
    near [dict get $result tone_gain_db] 12.01 0.05
} -result 1

test envelope-flat {a flat envelope is a dead circuit and fails} -body {
    figures envelope.tcl wakeup [simulate envelope_flat.sp] bias
} -returnCodes error -match glob -result {*not asleep*}

test envelope-truncated {a truncated transient fails} -body {
    figures envelope.tcl wakeup [truncated [simulate envelope_step.sp]] bias
} -returnCodes error -match glob -result {*error:*}

# ----------------------------------------------------------------------------
# Charge margin
# ----------------------------------------------------------------------------

# tau 10 ns from en at 100.025 ns: within 10 % at 10 ns x ln 10 = 23.03 ns,
# that is 123.03 ns, and charge rises through half at 150.05 ns.
test envelope-margin-step {reference current settles 27 ns before charge} -body {
    set result [figures envelope.tcl margin [simulate margin_step.sp] vrep]
    list [near [dict get $result t_reference_ns] 23.00 0.05] \
         [near [dict get $result charge_margin_ns] 27.02 0.05]
} -result {1 1}

# A 50 % overshoot with tau 40 ns comes down within 10 % at 40 ns x ln 5 =
# 64.38 ns after en, 14.33 ns after charge rises.
test envelope-margin-late {an entry after charge gives a negative margin} -body {
    set result [figures envelope.tcl margin [simulate margin_late.sp] vrep]
    near [dict get $result charge_margin_ns] -14.33 0.05
} -result 1

test envelope-margin-idle {count 0 opens no charge window and gives no margin} -body {
    dict exists [figures envelope.tcl margin [simulate margin_idle.sp] vrep] charge_margin_ns
} -result 0

test envelope-margin-missing {a sense source that is not in the file fails} -body {
    figures envelope.tcl margin [simulate margin_step.sp] vnone
} -returnCodes error -match glob -result {*no vector i(vnone)*}

test envelope-margin-garbled {a garbled raw file fails} -body {
    figures envelope.tcl margin [garbled margin_step.sp] vrep
} -returnCodes error -match glob -result {*garbled*}

# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

# The sleep current is 2.5 uA under a 3 uA ripple at the carrier, and the
# second wake repeats the envelope-step case (44.2 ns plus half a window).
test envelope-dutycycle-step {sleep current, second wake and tone gain} -body {
    set result [figures envelope.tcl dutycycle [simulate dutycycle_step.sp] vsup]
    list [near [dict get $result idd_sleep_ua] 2.5 0.01] \
         [near [dict get $result t_wake2_ns] 44.6 0.5] \
         [near [dict get $result gain2_db] 12.01 0.05]
} -result {1 1 1}

test envelope-dutycycle-drift {a sleep current still settling fails} -body {
    figures envelope.tcl dutycycle [simulate dutycycle_drift.sp] vsup
} -returnCodes error -match glob -result {*has not settled*}

test envelope-dutycycle-early {a power-down before ready fails} -body {
    figures envelope.tcl dutycycle [simulate dutycycle_early.sp] vsup
} -returnCodes error -match glob -result {*not from the awake state*}

test envelope-dutycycle-single {a run with one wake and no sleep fails} -body {
    figures envelope.tcl dutycycle [simulate margin_step.sp] vrep
} -returnCodes error -match glob -result {*rise, fall and rise again*}

test envelope-dutycycle-missing {a supply source that is not in the file fails} -body {
    figures envelope.tcl dutycycle [simulate dutycycle_step.sp] vnone
} -returnCodes error -match glob -result {*no vector i(vnone)*}

test envelope-dutycycle-truncated {a truncated transient fails} -body {
    figures envelope.tcl dutycycle [truncated [simulate dutycycle_step.sp]] vsup
} -returnCodes error -match glob -result {*error:*}

# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

# y = 3 x - 40 x^3 from 10 to 80 mV, segments of 4 ns
proc within {value expected share} {
    return [expr {abs($value - $expected) <= $share * abs($expected)}]
}

test compress-rising {a known cubic with rising levels is recovered within 1 %} -body {
    set result [figures compress.tcl [simulate cubic_rising.sp] in out 4e-9 5]
    list [within [dict get $result a1] 3.0 0.01] [within [dict get $result a3] -40.0 0.01]
} -result {1 1}

test compress-falling {the same cubic with falling levels is recovered within 1 %} -body {
    set result [figures compress.tcl [simulate cubic_falling.sp] in out 4e-9 5]
    list [within [dict get $result a1] 3.0 0.01] [within [dict get $result a3] -40.0 0.01]
} -result {1 1}

test compress-flat {one level repeated leaves the cubic term undetermined} -body {
    figures compress.tcl [simulate cubic_flat.sp] in out 4e-9 5
} -returnCodes error -match glob -result {*undetermined*}

test compress-short {a record shorter than its segments fails} -body {
    figures compress.tcl [simulate cubic_rising.sp] in out 5e-9 5
} -returnCodes error -match glob -result {*before the last of 5 segments*}

test compress-truncated {a truncated raw file fails} -body {
    figures compress.tcl [truncated [simulate cubic_rising.sp]] in out 4e-9 5
} -returnCodes error -match glob -result {*error:*}

test compress-garbled {a garbled raw file fails} -body {
    figures compress.tcl [garbled cubic_rising.sp] in out 4e-9 5
} -returnCodes error -match glob -result {*error:*}

# Only the folders that simulate made, since a tcltest run without -tmpdir
# works in the current folder.
foreach folder [lsort -unique $::case_folders] {
    file delete -force $folder
}

cleanupTests
