# ----------------------------------------------------------------------------
# all.tcl
# Runs every tcltest file of the measurement scripts
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lna_tests_[pid]]
file mkdir $scratch
set report [file join $scratch report.txt]

configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch \
    -singleproc 1 -verbose {pass error} -outfile $report
runAllTests

# runAllTests never sets the exit code, so its totals are read back here.
set channel [open $report]
set text [read $channel]
close $channel
puts -nonewline $text
file delete -force $scratch

if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "error: no totals in the tcltest report"
    exit 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0 || $passed != $total}]
