set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {
  ss_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
  ss_hot sky130_fd_sc_hd__ss_100C_1v60.lib
  ff_cold sky130_fd_sc_hd__ff_n40C_1v95.lib
  ff_hot sky130_fd_sc_hd__ff_100C_1v95.lib
}

# final layout at every corner
define_corners {*}[dict keys $corners]
dict for {corner lib} $corners {
  read_liberty -corner $corner $kit_lib/$lib
}
read_db $results/6_final.odb
read_sdc [file dirname [info script]]/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

set figures [open $reports/figures.txt w]

# slack per corner
dict for {corner lib} $corners {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $min_max]
    if { abs($slack) > 1e6 } {
      error "no constrained $check path at $corner"
    }
    puts $figures [format "%s %s %.4f" $corner $check $slack]
  }
  report_checks -scenes $corner -path_delay min_max -group_path_count 5 \
    -fields {capacitance slew fanout} > $reports/paths_$corner.rpt
}

# electrical limits and antennas
# The violation counts crash unless report_check_types has run once in the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/limits.rpt
puts $figures "max_slew [sta::max_slew_violation_count]"
puts $figures "max_capacitance [sta::max_capacitance_violation_count]"
puts $figures "max_fanout [sta::max_fanout_violation_count]"
puts $figures "antenna [check_antennas -report_file $reports/antennas.rpt]"

close $figures
