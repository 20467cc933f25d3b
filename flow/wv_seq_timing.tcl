# ============================================================================
# wv_seq_timing.tcl   Slack and violations of the routed sequencer
# ============================================================================

set root      $::env(WV_ROOT)
set results   $::env(WV_RESULTS)
set reports   $::env(WV_REPORTS)
set lib_dir   $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set platform  $::env(FLOW_HOME)/platforms/sky130hd

# Corners
# The flow repairs at ss 100 C and ff -40 C. Timing also covers ss -40 C and
# ff 100 C, which lie nearest the slow-cold and fast-hot analog corners.
set corners {
    ss_hot  sky130_fd_sc_hd__ss_100C_1v60.lib
    ss_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
    ff_cold sky130_fd_sc_hd__ff_n40C_1v95.lib
    ff_hot  sky130_fd_sc_hd__ff_100C_1v95.lib
}

define_corners {*}[dict keys $corners]
dict for {corner lib} $corners {
    read_liberty -corner $corner $lib_dir/$lib
}

read_db $results/6_final.odb
read_sdc $root/flow/wv_seq.sdc
set_propagated_clock [all_clocks]

# Parasitics from the routed wires
source $platform/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $results/6_final_check.spef
read_spef $results/6_final_check.spef

# Slack
proc slack_over {corners kind} {
    set worst ""
    foreach corner $corners {
        set slack [worst_slack -$kind -corner $corner]
        if {$slack > 1e6} {
            error "no $kind path is timed at $corner"
        }
        puts [format "%-8s %-4s slack %10.3f ns" $corner $kind $slack]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 > $reports/timing_setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 > $reports/timing_hold.rpt
foreach corner [dict keys $corners] {
    report_checks -corner $corner -path_delay max -digits 3 >> $reports/timing_setup.rpt
    report_checks -corner $corner -path_delay min -digits 3 >> $reports/timing_hold.rpt
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/timing_electrical.rpt

set setup [slack_over [dict keys $corners] max]
set hold  [slack_over [dict keys $corners] min]

check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks > $reports/timing_setup_check.rpt

# Antennas on the final database
set antennas [check_antennas -report_file $reports/final_antennas.log]

puts "antennas = $antennas"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
