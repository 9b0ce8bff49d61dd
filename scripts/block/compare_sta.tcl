# OpenSTA over one build of the comparison design, apart from the flow: its Liberty files, the final
# netlist, SDC and SPEF; reports the worst setup slack and the power (the default activity, as the
# flow's report) for compare_report.py to set beside the flow's own figures.
# Run: LIBS="..." NETLIST=6_final.v SDC=6_final.sdc SPEF=6_final.spef TOP=cmp_alu sta -no_init -no_splash -exit compare_sta.tcl
foreach lib $env(LIBS) { read_liberty $lib }
read_verilog $env(NETLIST)
link_design $env(TOP)
read_sdc $env(SDC)
read_spef $env(SPEF)
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_power -digits 4
