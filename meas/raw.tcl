# ----------------------------------------------------------------------------
# raw.tcl
# ngspice raw file reader and vector helpers
# ----------------------------------------------------------------------------

namespace eval raw {}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

# Every plot of the file as a dict: name, complex, points, names, data.
# data maps a lower-case vector name to its values; a complex value is {re im}.
proc raw::read {path} {
    if {![file readable $path]} {
        error "cannot read raw file $path"
    }
    set channel [open $path rb]
    set text [::read $channel]
    close $channel

    set plots {}
    set offset 0
    while {$offset < [string length $text]} {
        if {[string trim [string range $text $offset end]] eq ""} {
            break
        }
        lassign [raw::plot $text $offset $path] plot offset
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "$path holds no plot"
    }
    return $plots
}

proc raw::plot {text offset path} {
    set header {}
    while 1 {
        set end [string first "\n" $text $offset]
        if {$end < 0} {
            error "$path: header ends early"
        }
        set line [string trimright [string range $text $offset [expr {$end - 1}]] "\r"]
        set offset [expr {$end + 1}]
        if {$line in {Values: Binary:}} {
            set format [string trimright $line :]
            break
        }
        lappend header $line
    }

    set name ""
    set flags ""
    set count -1
    set points -1
    set names {}
    set inside 0
    foreach line $header {
        if {$inside} {
            if {![regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index vector] || $index != [llength $names]} {
                error "$path: unreadable variable line '$line'"
            }
            lappend names [string tolower $vector]
            continue
        }
        switch -regexp -matchvar match -- $line {
            {^Plotname:\s*(.*)$}      {set name [string trim [lindex $match 1]]}
            {^Flags:\s*(.*)$}         {set flags [lindex $match 1]}
            {^No\. Variables:\s*(\d+)} {set count [lindex $match 1]}
            {^No\. Points:\s*(\d+)}    {set points [lindex $match 1]}
            {^Variables:}             {set inside 1}
        }
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count} {
        error "$path: plot '$name' has an incomplete header"
    }
    set complex [expr {[string first complex $flags] >= 0}]

    if {$format eq "Binary"} {
        lassign [raw::binary_values $text $offset $count $points $complex $path] columns offset
    } else {
        lassign [raw::ascii_values $text $offset $count $points $complex $path] columns offset
    }

    set data [dict create]
    foreach vector $names column $columns {
        dict set data $vector $column
    }
    return [list [dict create name $name complex $complex points $points names $names data $data] $offset]
}

proc raw::binary_values {text offset count points complex path} {
    set width [expr {$complex ? 16 : 8}]
    set size [expr {$width * $count * $points}]
    if {[string length $text] - $offset < $size} {
        error "$path: binary data holds fewer than $points points"
    }
    binary scan [string range $text $offset [expr {$offset + $size - 1}]] q* numbers
    array set column {}
    set index 0
    for {set point 0} {$point < $points} {incr point} {
        for {set vector 0} {$vector < $count} {incr vector} {
            if {$complex} {
                set value [lrange $numbers $index [expr {$index + 1}]]
                incr index 2
            } else {
                set value [lindex $numbers $index]
                incr index
            }
            lappend column($vector) $value
        }
    }
    return [list [raw::columns column $count] [expr {$offset + $size}]]
}

proc raw::ascii_values {text offset count points complex path} {
    array set column {}
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    for {set point 0} {$point < $points} {incr point} {
        for {set vector 0} {$vector < $count} {incr vector} {
            set end [string first "\n" $text $offset]
            if {$end < 0} {
                set end [string length $text]
            }
            set line [string trim [string range $text $offset [expr {$end - 1}]]]
            set offset [expr {$end + 1}]
            if {$vector == 0} {
                if {![regexp "^(\\d+)\\s+(\\S+)\$" $line -> index word] || $index != $point} {
                    error "$path: point $point is missing or garbled"
                }
            } else {
                set word $line
            }
            if {$complex} {
                if {![regexp "^($number),($number)\$" $word -> re im]} {
                    error "$path: garbled value '$word' at point $point"
                }
                set value [list [expr {double($re)}] [expr {double($im)}]]
            } else {
                if {![regexp "^$number\$" $word]} {
                    error "$path: garbled value '$word' at point $point"
                }
                set value [expr {double($word)}]
            }
            lappend column($vector) $value
        }
        while {$offset < [string length $text] && [string index $text $offset] eq "\n"} {
            incr offset
        }
    }
    return [list [raw::columns column $count] $offset]
}

proc raw::columns {arrayName count} {
    upvar 1 $arrayName column
    set columns {}
    for {set vector 0} {$vector < $count} {incr vector} {
        lappend columns $column($vector)
    }
    return $columns
}

# ----------------------------------------------------------------------------
# Access
# ----------------------------------------------------------------------------

# The first plot whose name matches the pattern.
proc raw::find {plots pattern} {
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot name]]} {
            return $plot
        }
    }
    error "no plot matches '$pattern'"
}

proc raw::vector {plot name} {
    set name [string tolower $name]
    if {![dict exists $plot data $name]} {
        error "plot '[dict get $plot name]' has no vector $name"
    }
    return [dict get $plot data $name]
}

# The scale (first vector) with any complex part dropped.
proc raw::scale {plot} {
    set values {}
    foreach value [dict get $plot data [lindex [dict get $plot names] 0]] {
        lappend values [lindex $value 0]
    }
    return $values
}

# ----------------------------------------------------------------------------
# Complex arithmetic
# ----------------------------------------------------------------------------

proc raw::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc raw::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero complex value"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc raw::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc raw::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc raw::db {magnitude} {
    if {$magnitude <= 0} {
        error "no dB value for a magnitude of $magnitude"
    }
    return [expr {20.0 * log10($magnitude)}]
}

# ----------------------------------------------------------------------------
# Interpolation and bands
# ----------------------------------------------------------------------------

# Linear interpolation of real values at x; x must lie inside the scale.
proc raw::at {scale values x} {
    set last [expr {[llength $scale] - 1}]
    if {$last < 1 || $x < [lindex $scale 0] || $x > [lindex $scale end]} {
        error "$x lies outside the sweep [lindex $scale 0] to [lindex $scale end]"
    }
    for {set index 1} {$index <= $last} {incr index} {
        if {[lindex $scale $index] >= $x} {
            break
        }
    }
    set x0 [lindex $scale [expr {$index - 1}]]
    set x1 [lindex $scale $index]
    set y0 [lindex $values [expr {$index - 1}]]
    set y1 [lindex $values $index]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Indices of the scale from low to high; the sweep must reach both ends.
proc raw::band {scale low high} {
    set tolerance [expr {1e-6 * $high}]
    if {[lindex $scale 0] > $low + $tolerance || [lindex $scale end] < $high - $tolerance} {
        error "the sweep [lindex $scale 0] to [lindex $scale end] does not cover $low to $high"
    }
    set indices {}
    set index 0
    foreach x $scale {
        if {$x >= $low - $tolerance && $x <= $high + $tolerance} {
            lappend indices $index
        }
        incr index
    }
    if {[llength $indices] < 2} {
        error "fewer than two points from $low to $high"
    }
    return $indices
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

# Run a script body; any error is printed as 'error: ...' and exits 1.
proc raw::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

proc raw::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
