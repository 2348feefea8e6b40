# ----------------------------------------------------------------------------
# slack.tcl
# Worst slack of the routed sequencer at one corner
# ----------------------------------------------------------------------------

set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# Routed design
read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design  lna_seq
read_spef    $results/6_final.spef
read_sdc     $results/6_final.sdc

# Reports
check_setup -verbose
report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded -digits 3

# Figures
foreach {check limit} {setup max hold min} {
    set slack [worst_slack -$limit]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
        puts "error: no $check slack at the $corner corner ($slack)"
        exit 1
    }
    puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
}
