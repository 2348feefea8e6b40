# ----------------------------------------------------------------------------
# bench.tcl
# Model parameters from block runs, then the model
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] .. meas compress.tcl]

namespace eval bench {
    variable root        [file normalize [file join [file dirname [info script]] ..]]
    variable leaves      {lna_cg lna_bias lna_sf lna_sw}
    variable table_step  1.0e-9
    variable final_s     50e-9
    variable steps       5
}

# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

# Text of a deck of model/decks
proc bench::text {name} {
    variable root
    set channel [open [file join $root model decks $name.sp]]
    set text [read $channel]
    close $channel
    return $text
}

# Write a deck of model/decks into the run folder, with the corner, the cells,
# the kit's standard cells for the drivers and the core after its title line.
proc bench::deck {name cells} {
    variable root
    global env
    set lines [split [bench::text $name] \n]
    set head [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)"]
    foreach cell $cells {
        lappend head ".include $cell"
    }
    lappend head ".include [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    lappend head ".include [file join $root spice lna_core.spice]" ".include [file join $root benches fixture.spice]"
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]

    set path [file join $env(SIGNOFF_DIR) $name.sp]
    set channel [open $path w]
    puts $channel [join $head \n]
    puts -nonewline $channel $body
    close $channel
    return $path
}

# Run ngspice on a deck in the run folder and return its log. Any error line,
# an aborted analysis or a missing output fails the bench.
proc bench::simulate {name cells outputs} {
    global env
    set deck [bench::deck $name $cells]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    set status [catch {exec sh -c "cd '$env(SIGNOFF_DIR)' && ngspice -b '$deck'" > $log 2>@1} message]

    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice failed on $name.sp: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M} $line] || [regexp {Timestep too small|simulation\(s\) aborted} $line]} {
            error "$name.sp: [string trim $line]"
        }
    }
    foreach output $outputs {
        if {[string match *.raw $output]} {
            if {![file exists [file join $env(SIGNOFF_DIR) $output]]} {
                error "$name.sp wrote no $output"
            }
        } elseif {![regexp -line "^$output\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "$name.sp printed no value of $output"
        } else {
            dict set values $output $value
        }
    }
    return [expr {[info exists values] ? $values : {}}]
}

# A deck parameter's value as its deck gives it.
proc bench::parameter {name parameter} {
    if {![regexp -line "^\\.param\\s+$parameter=(\\S+)" [bench::text $name] -> value]} {
        error "model/decks/$name.sp sets no $parameter"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Middle value of each three neighbours, ends kept.
proc bench::median3 {values} {
    set result [list [lindex $values 0]]
    for {set n 1} {$n < [llength $values] - 1} {incr n} {
        lappend result [lindex [lsort -real [lrange $values [expr {$n - 1}] [expr {$n + 1}]]] 1]
    }
    if {[llength $values] > 1} {
        lappend result [lindex $values end]
    }
    return $result
}

# Gain share of final from the bias_en edge on, one point a table step, from
# the pin-to-load tone gain of each envelope window. The release of charge
# kicks a DC step into rfin and rfout that no window fit can take out, and
# that reads as a 2 dB gain dip in the one window that holds it, so the gains
# pass a median of three windows first.
proc bench::wake_share {path} {
    variable table_step
    variable final_s
    set data [envelope::load $path {rfin rfout bias_en}]
    set time [dict get $data time]
    set edge [envelope::rise $time [dict get $data bias_en] bias_en]

    set output [envelope::track $time [dict get $data rfout]]
    set input [envelope::track $time [dict get $data rfin]]
    set centres {}
    set gains {}
    foreach {centre out} $output {in_centre in} $input {
        lappend centres $centre
        lappend gains [expr {$out / $in}]
    }
    set gains [bench::median3 $gains]
    set track {}
    foreach centre $centres gain $gains {
        lappend track $centre $gain
    }
    set stop [lindex $centres end]
    set final [envelope::mean $track [expr {$stop - $final_s}] $stop]

    set shares {}
    for {set t $edge} {$t <= $stop} {set t [expr {$t + $table_step}]} {
        lappend shares [expr {[raw::at $centres $gains $t] / $final}]
    }
    if {[llength $shares] < 2} {
        error "the release record ends at the bias_en edge"
    }
    return $shares
}

proc bench::write_parameters {path a1 a3 noise_emf shares} {
    variable table_step
    global env
    set channel [open $path w]
    puts $channel "# Parameters of lna_model at $env(SIGNOFF_CORNER), written by model/bench.tcl"
    puts $channel [format "%-14s %.6e" a1 $a1]
    puts $channel [format "%-14s %.6e" a3 $a3]
    puts $channel [format "%-14s %.6e" noise_emf $noise_emf]
    puts $channel [format "%-14s %.6g" wake_step_ns [expr {$table_step * 1e9}]]
    foreach share $shares {
        puts $channel [format "%-14s %.6f" wake_share $share]
    }
    close $channel
}

# Fundamentals at the input pin and the load, and the fit, for the datasheet
proc bench::write_compression {path levels a1 a3} {
    set channel [open $path w]
    puts $channel "# Compression of the chain on the schematic, written by model/bench.tcl"
    puts $channel [format "%-8s %.6e" a1 $a1]
    puts $channel [format "%-8s %.6e" a3 $a3]
    foreach {input output} $levels {
        puts $channel [format "%-8s %.6e %.6e" level $input $output]
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

proc bench::model {parameters count} {
    variable root
    global env
    set image [file join $env(SIGNOFF_DIR) lna_model.vvp]
    exec iverilog -g2012 -o $image [file join $root rtl lna_seq.sv] \
        [file join $root model lna_model.sv] [file join $root model lna_model_tb.sv] 2>@1
    set text [exec vvp -n $image +lna_params=$parameters +count=$count 2>@1]
    set channel [open [file join $env(SIGNOFF_DIR) model.log] w]
    puts $channel $text
    close $channel

    set figures [dict create]
    foreach name {gain_2g45_db t_wake_ns t_ready_ns nf_2g45_db iip3_dbm} {
        if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            error "the model printed no value of $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc bench::run {} {
    variable root
    variable leaves
    variable steps
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists env($name)]} {
            error "$name is not set, so the bench runs only under signoff"
        }
    }
    set schematic {}
    foreach leaf $leaves {
        set netlist [file join $root build netlists $leaf.spice]
        if {![file exists $netlist]} {
            error "$netlist is missing; make netlists writes it"
        }
        lappend schematic $netlist
    }

    # Without its image d_cosim leaves bias_en undefined rather than failing.
    if {![file exists [file join $root build rtl lna_seq.vvp]]} {
        error "build/rtl/lna_seq.vvp is missing; make rtl writes it"
    }

    # Gain and noise of the chain, extracted where drawn
    set chain [bench::simulate chain [list $env(SIGNOFF_NETLIST)] {a1 noise_emf}]
    set a1 [dict get $chain a1]

    # Compression on the schematic
    bench::simulate compress $schematic compress.raw
    if {![regexp {^([0-9.]+)n$} [bench::parameter compress segment] -> segment_ns]} {
        error "the compression segment is not given in ns"
    }
    set data [envelope::load [file join $env(SIGNOFF_DIR) compress.raw] {rfin rfout}]
    set levels [compress::levels [dict get $data time] [dict get $data rfin] [dict get $data rfout] \
        [expr {$segment_ns * 1e-9}] $steps]
    lassign [compress::fit $levels] fit_a1 fit_a3
    bench::write_compression [file join $env(SIGNOFF_DIR) compress.txt] $levels $fit_a1 $fit_a3

    # Release from park, extracted where drawn
    bench::simulate release [list $env(SIGNOFF_NETLIST)] release.raw
    set shares [bench::wake_share [file join $env(SIGNOFF_DIR) release.raw]]

    # The cubic term keeps the schematic's a3 / a1 on the chain's gain.
    set parameters [file join $env(SIGNOFF_DIR) lna_model.par]
    bench::write_parameters $parameters $a1 [expr {$a1 * $fit_a3 / $fit_a1}] [dict get $chain noise_emf] $shares
    set model [bench::model $parameters [bench::parameter release count]]

    set chain_db [raw::db $a1]
    raw::figure chain_gain_db $chain_db
    raw::figure fit_gain_db [raw::db $fit_a1]
    dict for {name value} $model {
        raw::figure $name $value
    }
    raw::figure gain_error_db [expr {abs([dict get $model gain_2g45_db] - $chain_db)}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    raw::main {
        bench::run
    }
}
