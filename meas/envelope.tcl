# ----------------------------------------------------------------------------
# envelope.tcl
# Tone envelope, wake-up time and tone gain from a transient
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] raw.tcl]

namespace eval envelope {
    variable carrier_hz     2.45e9
    variable window_cycles  2
    variable samples        24
    variable final_s        50e-9
    variable band_db        1.0
    variable dead_db        20.0
    variable least_gain_db  9.0
    variable bias_share     0.01
    variable settled_share  0.1
    variable sleep_s        40e-9
    variable drift_share    0.05
    variable drift_floor    2e-9
}

# ----------------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------------

# Solve a small dense system by Gaussian elimination with pivoting.
proc envelope::solve {matrix rhs} {
    set size [llength $rhs]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $col] == 0} {
            error "singular fit"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $col]
            lset rhs $col [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset rhs $row [expr {[lindex $rhs $row] - $factor * [lindex $rhs $col]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Tone amplitude over one window from begin, of whole carrier cycles. The
# window is resampled evenly and fitted with a + b t + I cos + Q sin, so a
# drifting DC level does not leak into the tone.
proc envelope::tone {time values begin width} {
    variable carrier_hz
    variable samples
    set count [expr {int(round($width * $carrier_hz)) * $samples}]
    set step [expr {$width / $count}]
    set centre [expr {$begin + 0.5 * $width}]
    set omega [expr {2.0 * acos(-1) * $carrier_hz}]
    set last [expr {[llength $time] - 1}]

    set low 1
    set high $last
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] < $begin} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    set cursor $low

    set normal [lrepeat 4 [lrepeat 4 0.0]]
    set rhs [lrepeat 4 0.0]
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$begin + ($n + 0.5) * $step}]
        while {$cursor < $last && [lindex $time $cursor] < $t} {
            incr cursor
        }
        set t0 [lindex $time [expr {$cursor - 1}]]
        set t1 [lindex $time $cursor]
        set v0 [lindex $values [expr {$cursor - 1}]]
        set v1 [lindex $values $cursor]
        set v [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
        set basis [list 1.0 [expr {($t - $centre) / $width}] [expr {cos($omega * $t)}] [expr {sin($omega * $t)}]]
        for {set i 0} {$i < 4} {incr i} {
            set bi [lindex $basis $i]
            lset rhs $i [expr {[lindex $rhs $i] + $bi * $v}]
            for {set j 0} {$j < 4} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $bi * [lindex $basis $j]}]
            }
        }
    }
    lassign [envelope::solve $normal $rhs] a b i q
    return [expr {hypot($i, $q)}]
}

# Tone amplitude in each window of window_cycles, as {centre amplitude} pairs.
proc envelope::track {time values} {
    variable carrier_hz
    variable window_cycles
    set width [expr {$window_cycles / $carrier_hz}]
    set start [lindex $time 0]
    set stop [lindex $time end]
    if {$stop - $start < 4 * $width} {
        error "the transient is shorter than four envelope windows"
    }

    set result {}
    for {set begin $start} {$begin + $width <= $stop} {set begin [expr {$begin + $width}]} {
        lappend result [expr {$begin + 0.5 * $width}] [envelope::tone $time $values $begin $width]
    }
    return $result
}

# Mean amplitude of the windows whose centres lie from low to high.
proc envelope::mean {track low high} {
    set sum 0.0
    set count 0
    foreach {centre amplitude} $track {
        if {$centre >= $low && $centre <= $high} {
            set sum [expr {$sum + $amplitude}]
            incr count
        }
    }
    if {$count == 0} {
        error "no envelope window from $low to $high s"
    }
    return [expr {$sum / $count}]
}

# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

# First time the signal rises through half of its final value.
proc envelope::rise {time values name} {
    set level [expr {0.5 * [lindex $values end]}]
    if {$level <= 0} {
        error "$name never rises"
    }
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t $time v $values {
        if {$previous_v < $level && $v >= $level} {
            return [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "$name never rises through [format %.3g $level] V"
}

# Times at which the signal crosses the level going up (rise) or down (fall).
proc envelope::crossings {time values level direction} {
    set result {}
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {($direction eq "rise" && $previous_v < $level && $v >= $level)
                || ($direction eq "fall" && $previous_v > $level && $v <= $level)} {
            lappend result [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Time from which the signal stays within share of final up to the time
# until. A signal that lies outside the band at until gives its first entry
# after until instead, so a late entry reads as a time after until.
proc envelope::entry {time values final share until} {
    set low [expr {$final - abs($share * $final)}]
    set high [expr {$final + abs($share * $final)}]
    set level [raw::at $time $values $until]
    set last [expr {[llength $time] - 1}]

    set index -1
    if {$level >= $low && $level <= $high} {
        for {set n 0} {$n <= $last && [lindex $time $n] <= $until} {incr n} {
            set v [lindex $values $n]
            if {$v < $low || $v > $high} {
                set index $n
            }
        }
        if {$index < 0} {
            return [lindex $time 0]
        }
    } else {
        for {set n 1} {$n <= $last} {incr n} {
            set v [lindex $values $n]
            if {[lindex $time $n] > $until && $v >= $low && $v <= $high} {
                set index [expr {$n - 1}]
                break
            }
        }
        if {$index < 0} {
            error "the signal never settles within [expr {100 * $share}] % of its final value"
        }
    }

    set t0 [lindex $time $index]
    set t1 [lindex $time [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    set edge [expr {$v0 < $low ? $low : $high}]
    return [expr {$t0 + ($t1 - $t0) * ($edge - $v0) / ($v1 - $v0)}]
}

# Mean of a sampled signal from low to high, by the trapezoid rule.
proc envelope::average {time values low high} {
    if {$high <= $low || $low < [lindex $time 0] || $high > [lindex $time end]} {
        error "no samples from $low to $high s"
    }
    set sum 0.0
    set previous_t $low
    set previous_v [raw::at $time $values $low]
    foreach t $time v $values {
        if {$t <= $low} {
            continue
        }
        if {$t >= $high} {
            break
        }
        set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    set v [raw::at $time $values $high]
    set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($high - $previous_t)}]
    return [expr {$sum / ($high - $low)}]
}

# Time of the last point that lies outside the band from low to high.
proc envelope::last_exit {pairs low high} {
    set exit ""
    foreach {t value} $pairs {
        if {$value < $low || $value > $high} {
            set exit $t
        }
    }
    return $exit
}

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

proc envelope::load {path names} {
    set plot [raw::find [raw::read $path] "Transient*"]
    set data [dict create time [raw::scale $plot]]
    foreach name $names {
        dict set data $name [raw::vector $plot v($name)]
    }
    return $data
}

# Final envelope and tone gain, from the last final_s of the record.
proc envelope::final_gain {time input output} {
    variable final_s
    set stop [lindex $time end]
    set final [envelope::mean $output [expr {$stop - $final_s}] $stop]
    set final_in [envelope::mean $input [expr {$stop - $final_s}] $stop]
    return [list $final [raw::db [expr {$final / $final_in}]]]
}

# Time from the enable edge to the last exit of the envelope from the band
# around final. The circuit must wake, and must sleep from asleep to enable.
proc envelope::wake {output final gain_db enable asleep} {
    variable band_db
    variable dead_db
    variable least_gain_db
    variable carrier_hz
    variable window_cycles
    if {$gain_db < $least_gain_db} {
        error [format "final tone gain %.2f dB is under %.1f dB, so the circuit never woke" $gain_db $least_gain_db]
    }
    set width [expr {$window_cycles / $carrier_hz}]
    set before [envelope::mean $output [expr {$asleep + $width}] [expr {$enable - $width}]]
    if {$before > 0 && [raw::db [expr {$final / $before}]] < $dead_db} {
        error [format "the envelope before en is only %.1f dB below final, so the start was not asleep" [raw::db [expr {$final / $before}]]]
    }

    set low [expr {$final * pow(10.0, -$band_db / 20.0)}]
    set high [expr {$final * pow(10.0, $band_db / 20.0)}]
    set exit [envelope::last_exit $output $low $high]
    if {$exit eq "" || $exit < $enable} {
        error "the envelope never left the 1 dB band after en"
    }
    return [expr {$exit + 0.5 * $width - $enable}]
}

proc envelope::wakeup {path bias_node} {
    variable bias_share
    set data [envelope::load $path [list rfin rfout en ready $bias_node]]
    set time [dict get $data time]
    set enable [envelope::rise $time [dict get $data en] en]
    set ready [envelope::rise $time [dict get $data ready] ready]

    set output [envelope::track $time [dict get $data rfout]]
    set input [envelope::track $time [dict get $data rfin]]
    lassign [envelope::final_gain $time $input $output] final gain_db
    set wake [envelope::wake $output $final $gain_db $enable [lindex $time 0]]

    set bias [dict get $data $bias_node]
    set bias_final [lindex $bias end]
    set margin [expr {abs($bias_share * $bias_final)}]
    set pairs {}
    foreach t $time v $bias {
        lappend pairs $t $v
    }
    set bias_exit [envelope::last_exit $pairs [expr {$bias_final - $margin}] [expr {$bias_final + $margin}]]
    if {$bias_exit eq "" || $bias_exit < $enable} {
        error "$bias_node never left its final value after en"
    }

    set at_ready [raw::at [envelope::centres $output] [envelope::amplitudes $output] $ready]
    raw::figure t_wake_ns [expr {$wake * 1e9}]
    raw::figure t_bias_ns [expr {($bias_exit - $enable) * 1e9}]
    raw::figure t_ready_ns [expr {($ready - $enable) * 1e9}]
    raw::figure ready_error_db [expr {abs([raw::db [expr {$at_ready / $final}]])}]
    raw::figure final_gain_db $gain_db
}

# Time from the reference current's entry within 10 % of its final value to
# the first rise of charge. The count is read back from the count inputs.
proc envelope::margin {path source} {
    variable settled_share
    set plot [raw::find [raw::read $path] "Transient*"]
    set time [raw::scale $plot]
    set current [raw::vector $plot i($source)]
    set enable [raw::vector $plot v(en)]
    set charge [raw::vector $plot v(charge)]
    set high [lindex $enable end]
    if {$high <= 0} {
        error "en never rises"
    }
    set count 0
    foreach bit {3 2 1 0} {
        set count [expr {2 * $count + ([lindex [raw::vector $plot v(count$bit)] end] > 0.5 * $high)}]
    }

    set final [lindex $current end]
    if {$final <= 0} {
        error [format "the reference current ends at %.3g A, so the loop never ran" $final]
    }
    set start [lindex [envelope::crossings $time $enable [expr {0.5 * $high}] rise] 0]
    set rises [envelope::crossings $time $charge [expr {0.5 * $high}] rise]
    if {[llength $rises] == 0} {
        if {$count == 0} {
            puts "count 0 opens no charge window, so charge_margin_ns is not measured"
            return
        }
        error "charge never rises with count $count"
    }
    set rise [lindex $rises 0]
    set settled [envelope::entry $time $current $final $settled_share $rise]
    raw::figure t_reference_ns [expr {($settled - $start) * 1e9}]
    raw::figure charge_margin_ns [expr {($rise - $settled) * 1e9}]
}

# Supply current in the sleep and the second wake-up. en must rise, fall once
# ready has risen, and rise again. The current is averaged over whole carrier cycles just before
# the second rise, and its two halves must agree, so that a sleep too short to
# settle fails instead of reading high.
proc envelope::dutycycle {path source} {
    variable carrier_hz
    variable sleep_s
    variable drift_share
    variable drift_floor
    set plot [raw::find [raw::read $path] "Transient*"]
    set time [raw::scale $plot]
    set enable [raw::vector $plot v(en)]
    set current [raw::vector $plot i($source)]

    set level [expr {0.5 * [lindex $enable end]}]
    set rises [envelope::crossings $time $enable $level rise]
    set falls [envelope::crossings $time $enable $level fall]
    if {[llength $rises] != 2 || [llength $falls] != 1
            || [lindex $falls 0] < [lindex $rises 0] || [lindex $falls 0] > [lindex $rises 1]} {
        error "en must rise, fall and rise again"
    }
    set fall [lindex $falls 0]
    set second [lindex $rises 1]
    set awake [envelope::crossings $time [raw::vector $plot v(ready)] $level rise]
    if {[llength $awake] == 0 || [lindex $awake 0] > $fall} {
        error "ready had not risen when en fell, so the power-down was not from the awake state"
    }

    set half [expr {floor(0.5 * $sleep_s * $carrier_hz) / $carrier_hz}]
    set begin [expr {$second - 2 * $half}]
    if {$begin < $fall} {
        error [format "the sleep is shorter than %.0f ns" [expr {2e9 * $half}]]
    }
    set early [expr {-[envelope::average $time $current $begin [expr {$begin + $half}]]}]
    set late [expr {-[envelope::average $time $current [expr {$begin + $half}] $second]}]
    raw::figure idd_sleep_ua [expr {0.5e6 * ($early + $late)}]
    if {abs($early - $late) > $drift_share * abs($late) + $drift_floor} {
        error [format "the sleep current moves from %.4g to %.4g uA within the window, so it has not settled" \
            [expr {1e6 * $early}] [expr {1e6 * $late}]]
    }

    set output [envelope::track $time [raw::vector $plot v(rfout)]]
    set input [envelope::track $time [raw::vector $plot v(rfin)]]
    lassign [envelope::final_gain $time $input $output] final gain_db
    raw::figure gain2_db $gain_db
    set wake [envelope::wake $output $final $gain_db $second $begin]
    raw::figure t_wake2_ns [expr {$wake * 1e9}]
}

proc envelope::function {path} {
    set data [envelope::load $path {rfin rfout en}]
    set time [dict get $data time]
    set enable [envelope::rise $time [dict get $data en] en]
    set low [expr {$enable + 200e-9}]
    set high [expr {$enable + 300e-9}]
    set output [envelope::mean [envelope::track $time [dict get $data rfout]] $low $high]
    set input [envelope::mean [envelope::track $time [dict get $data rfin]] $low $high]
    raw::figure tone_gain_db [raw::db [expr {$output / $input}]]
}

proc envelope::centres {track} {
    set result {}
    foreach {centre amplitude} $track {
        lappend result $centre
    }
    return $result
}

proc envelope::amplitudes {track} {
    set result {}
    foreach {centre amplitude} $track {
        lappend result $amplitude
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    raw::main {
        switch -- [lindex $argv 0] {
            wakeup {
                if {$argc != 3} {
                    error "usage: envelope.tcl wakeup RAW BIAS_NODE"
                }
                envelope::wakeup [lindex $argv 1] [lindex $argv 2]
            }
            margin {
                if {$argc != 3} {
                    error "usage: envelope.tcl margin RAW SENSE_SOURCE"
                }
                envelope::margin [lindex $argv 1] [lindex $argv 2]
            }
            dutycycle {
                if {$argc != 3} {
                    error "usage: envelope.tcl dutycycle RAW SUPPLY_SOURCE"
                }
                envelope::dutycycle [lindex $argv 1] [lindex $argv 2]
            }
            function {
                if {$argc != 2} {
                    error "usage: envelope.tcl function RAW"
                }
                envelope::function [lindex $argv 1]
            }
            default {
                error "usage: envelope.tcl wakeup|margin|dutycycle|function RAW ..."
            }
        }
    }
}
