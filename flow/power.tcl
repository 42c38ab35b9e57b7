# The routed sequencer's power from OpenSTA: typical Liberty (1.20 V, 25 C), the final layout with
# parasitics extracted by the kit's rules, the project's SDC (80 MHz on clk) without its derates,
# propagated clocks, and every net's activity from a VCD of the netlist in fast mode
# (tb/seq_power.sv). Environment as for sta.tcl, plus SEQ_VCD and SEQ_VCD_SCOPE (the instance's
# path in the VCD). Prints the report and logic_power_mw = total (internal, switching, leakage).
foreach lib $::env(SEQ_LIBS) { read_liberty $lib }
read_db $::env(SEQ_ODB)
source $::env(SEQ_SDC)
unset_timing_derate
set_propagated_clock [all_clocks]
source $::env(SEQ_PLATFORM)/setRC.tcl
extract_parasitics -ext_model_file $::env(SEQ_PLATFORM)/IHP_rcx_patterns.rules
read_vcd -scope $::env(SEQ_VCD_SCOPE) $::env(SEQ_VCD)
report_power -digits 5
set p [sta::design_power [sta::cmd_scene]]
puts "logic_internal_mw = [format %.4f [expr {[lindex $p 0] * 1e3}]]"
puts "logic_switching_mw = [format %.4f [expr {[lindex $p 1] * 1e3}]]"
puts "logic_leakage_mw = [format %.6f [expr {[lindex $p 2] * 1e3}]]"
puts "logic_power_mw = [format %.4f [expr {[lindex $p 3] * 1e3}]]"
