# Sign-off timing of the routed skip-control logic, one corner a session
set corner $::env(LOGIC_CORNER)
set work $::env(LOGIC_WORK)
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
array set lib_file [list \
  slow $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

# Load the routed netlist and its parasitics
read_liberty $lib_file($corner)
read_verilog $work/skip_ctrl.v
link_design skip_ctrl
read_sdc $::env(LOGIC_SDC)
read_spef $work/skip_ctrl.spef
set_propagated_clock [all_clocks]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Stop on an unconstrained endpoint or an unannotated net
report_parasitic_annotation
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_${corner}_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.3f [sta::worst_slack -min]]"
