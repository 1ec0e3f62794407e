# Timing of the routed sequencer at one corner (CORNER = slow or fast), as the flow bench reads it: the
# corner's Liberty alone, parasitics extracted afresh from the routed database with the platform's OpenRCX
# rules, the committed SDC (its 5 % derates included), clocks propagated. Prints the worst setup and hold
# slack of every path group (recovery and removal, and the clock gate's own checks, included) and the
# paths behind them. Run by flow/run.sh with CORNER, LAUFOLD_ROOT, ODB and SPEF in the environment.
set libs {
  slow sky130_fd_sc_hd__ss_100C_1v60.lib
  fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}
set corner $::env(CORNER)
if { ![dict exists $libs $corner] } {
  error "sta.tcl: unknown corner '$corner'"
}
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/[dict get $libs $corner]
read_db $::env(ODB)

set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
write_spef $::env(SPEF)
read_spef $::env(SPEF)

read_sdc $::env(LAUFOLD_ROOT)/flow/laufold_seq.sdc
set_propagated_clock [all_clocks]

# every register and output must be constrained: check_setup lists what is not
check_setup -verbose

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner = $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "setup_slack = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack = [format %.4f [sta::worst_slack -min]]"
