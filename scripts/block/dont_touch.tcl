# PRE_FLOORPLAN_TCL of the routed test block: the flow's resizer may swap a cell for another of the
# same footprint (fsg_a22oi_2 for sg13g2_a22oi_1, fsg_a211oi_1 for fsg_a211oi_2) or remove it; every
# library cell must stay as the generated netlist instantiates it, so our instances are dont_touch.
# global_connect skips dont_touch instances (ODB-0383), which left our cells' VDD and VSS unconnected
# in the netlist (LVS then failed): the platform's power connections (pdn.tcl) are made first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set fsg_insts [get_cells -filter "ref_name =~ fsg_*" *]
puts "block: dont_touch on [llength $fsg_insts] fsg_* instances"
set_dont_touch $fsg_insts
