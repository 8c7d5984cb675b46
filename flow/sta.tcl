# sta.tcl: the routed logic timed once more for the flow bench's figures, in OpenROAD
# through the ORFS Makefile's `run` target (which sets the flow's variables): its final
# database with the extracted parasitics, the project's constraints (flow/constraint.sdc,
# 5 % derate) and the flow's Liberty corners (CORNERS). Writes JSON reports to REPORTS_DIR:
#   7_checks_CORNER.json   the worst path of each path group, setup and hold side
#   7_c2q_LINE_min.json    the earliest change of LINE at the fast corner
#   7_c2q_LINE_max.json    the latest change of LINE at the slow corner
# flow/figures.py reads them.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set rpt $::env(REPORTS_DIR)
foreach corner {slow fast} {
  if { [lsearch -exact $::env(CORNERS) $corner] < 0 } {
    error "sta.tcl: corner $corner is not among CORNERS ($::env(CORNERS))"
  }
}

foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -corner $corner -digits 4 -format json \
    > $rpt/7_checks_$corner.json
}

# the lines that the clock generator (and the OTA's power-down gate) take from the logic
foreach line {smp dump_en cand_p cand_m rs_en rst_sel strobe_en hold pre} {
  report_checks -to [get_ports $line] -path_delay min -corner fast -digits 4 -format json \
    > $rpt/7_c2q_${line}_min.json
  report_checks -to [get_ports $line] -path_delay max -corner slow -digits 4 -format json \
    > $rpt/7_c2q_${line}_max.json
}
puts "sta.tcl: reports written to $rpt"
