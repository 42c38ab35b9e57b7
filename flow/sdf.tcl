# The routed sequencer's delays for gate-level simulation: typical Liberty (1.20 V, 25 C), the
# final layout with parasitics extracted by the kit's rules, the project's SDC without its
# derates (a simulation runs one nominal delay), propagated clocks. Writes the SDF to SEQ_SDF_OUT.
# Environment as for sta.tcl: SEQ_LIBS, SEQ_ODB, SEQ_SDC, SEQ_PLATFORM.
foreach lib $::env(SEQ_LIBS) { read_liberty $lib }
read_db $::env(SEQ_ODB)
source $::env(SEQ_SDC)
unset_timing_derate
set_propagated_clock [all_clocks]
source $::env(SEQ_PLATFORM)/setRC.tcl
extract_parasitics -ext_model_file $::env(SEQ_PLATFORM)/IHP_rcx_patterns.rules
write_sdf -include_typ -no_timestamp -no_version -digits 4 $::env(SEQ_SDF_OUT)
puts "sdf = $::env(SEQ_SDF_OUT)"
