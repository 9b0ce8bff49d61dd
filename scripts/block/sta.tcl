# OpenSTA over the routed block: the kit's Liberty and ours, the routed netlist, its SDC and (when
# the flow wrote one) its SPEF. Fails (exit 1) when our Liberty is not read, when an instance has no
# Liberty cell (unresolved or black box) or when a library cell of CELLS is missing from the netlist.
# Run: KIT_LIB=... FSG_LIBS="..." NETLIST=6_final.v SDC=6_final.sdc SPEF=6_final.spef CELLS=cells.txt
#      TOP=fsg_block sta -no_init -no_splash -exit sta.tcl
# Without SDC it checks the cells only (CELLS=library.txt: every library cell in the block). With
# INSTANCES (instances.txt from gen_block.py), each generated instance must keep its cell.
proc fail { msg } {
  puts "$msg"
  exit 1
}
if { [catch {
  read_liberty $env(KIT_LIB)
  foreach lib $env(FSG_LIBS) { read_liberty $lib }
} err] } { fail "BLK-0010: Liberty not read: $err" }
# Our libraries are named fitsize_sg13g2_<corner>.
if { [llength [get_libs -quiet fitsize_sg13g2*]] == 0 } { fail "BLK-0011: no library fitsize_sg13g2* read" }
if { [catch { read_verilog $env(NETLIST); link_design $env(TOP) } err] } { fail "BLK-0012: $err" }

# Every instance resolves to a Liberty cell; count the instances of each of our cells.
set unresolved 0
array set count {}
foreach inst [get_cells *] {
  set ref [get_property $inst ref_name]
  set lc [get_lib_cells -quiet */$ref]
  if { [llength $lc] == 0 } {
    puts "BLK-0013: instance [get_full_name $inst] of $ref has no Liberty cell"
    incr unresolved
    continue
  }
  if { [string match fsg_* $ref] } {
    if { [llength [get_lib_cells -quiet fitsize_sg13g2*/$ref]] == 0 } {
      fail "BLK-0014: $ref is not read from a library fitsize_sg13g2*"
    }
    if { ![info exists count($ref)] } { set count($ref) 0 }
    incr count($ref)
  }
}
if { $unresolved } { fail "BLK-0013: $unresolved unresolved instance(s)" }
set missing 0
set fh [open $env(CELLS)]
foreach cell [split [string trim [read $fh]] "\n"] {
  if { ![info exists count($cell)] } {
    puts "BLK-0015: library cell $cell is not in the routed netlist"
    incr missing
  }
}
close $fh
if { $missing } { fail "BLK-0015: $missing library cell(s) missing" }
# Each generated instance of ours is still there, of the same cell (not resized or removed).
if { [info exists env(INSTANCES)] } {
  set fh [open $env(INSTANCES)]
  set changed 0
  foreach line [split [string trim [read $fh]] "\n"] {
    lassign $line name ref
    set inst [get_cells -quiet $name]
    if { [llength $inst] == 0 } {
      puts "BLK-0017: instance $name ($ref) is not in the routed netlist"
      incr changed
    } elseif { [get_property $inst ref_name] ne $ref } {
      puts "BLK-0017: instance $name is [get_property $inst ref_name], generated as $ref"
      incr changed
    }
  }
  close $fh
  if { $changed } { fail "BLK-0017: $changed instance(s) of ours removed or changed" }
}
puts "block: [array size count] library cells, [llength [get_cells *]] instances, all resolved"
foreach ref [lsort [array names count]] { puts "  $ref $count($ref)" }
# Without SDC, the cell checks alone (block-cells).
if { ![info exists env(SDC)] } { exit 0 }

read_sdc $env(SDC)
if { [info exists env(SPEF)] && $env(SPEF) ne "" && [file exists $env(SPEF)] } {
  if { [catch { read_spef $env(SPEF) } err] } { fail "BLK-0016: SPEF not read: $err" }
  puts "block: parasitics from $env(SPEF)"
} else {
  puts "block: no SPEF, wire load only"
}
set_propagated_clock [all_clocks]
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -digits 3
# The register-to-register paths are those through our cells' chains.
puts "register to register (through the chains of library cells):"
report_checks -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay max \
  -fields {slew cap} -digits 3
report_tns -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
