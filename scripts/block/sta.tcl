# OpenSTA over the routed block: the kit's Liberty and ours, the routed netlist, its SDC and SPEF.
# Fails (exit 1) when our Liberty is not read, when an instance has no Liberty cell (unresolved or
# black box), when a library cell of CELLS is missing from the netlist or when a generated instance of
# INSTANCES is removed or changed; and, with its own message, when an input is missing or does not
# read (a timing run without its SPEF is one: wire load alone is not the routed block's timing), and
# when the worst setup or hold slack is under the spec's least.
# Run: KIT_LIB=... FSG_LIBS="..." NETLIST=6_final.v SDC=6_final.sdc SPEF=6_final.spef CELLS=cells.txt
#      INSTANCES=instances.txt TOP=fsg_block sta -no_init -no_splash -exit sta.tcl
# Without SDC it checks the cells only (CELLS=library.txt: every library cell in the block). CELLS
# lists one cell a line, INSTANCES (from gen_block.py) an instance and its cell a line.
proc fail { msg } {
  puts "$msg"
  exit 1
}
# The file an input variable names, which must exist: else the input's own message ID.
proc input { var id what } {
  global env
  if { ![info exists env($var)] || $env($var) eq "" } { fail "$id: no $what ($var not given)" }
  if { ![file isfile $env($var)] } { fail "$id: no $what: $env($var) does not exist" }
  return $env($var)
}
# The lines of a list file, each WORDS names (FORM); none, or a line of other words, is a list that
# does not parse.
proc name_lines { path words form id } {
  set fh [open $path]
  set lines [split [string trim [read $fh]] "\n"]
  close $fh
  if { [llength $lines] == 0 } { fail "$id: $path is empty (one $form a line expected)" }
  set name {[A-Za-z_][A-Za-z0-9_]*}
  foreach line $lines {
    if { ![regexp "^[join [lrepeat $words $name] { +}]\$" $line] } {
      fail "$id: $path: line '$line' does not parse as $form"
    }
  }
  return $lines
}
set timing [info exists env(SDC)]
set kit_lib [input KIT_LIB BLK-0058 "kit Liberty"]
set fsg_libs [expr { [info exists env(FSG_LIBS)] ? $env(FSG_LIBS) : "" }]
foreach lib $fsg_libs {
  if { ![file isfile $lib] } { fail "BLK-0058: no Liberty $lib" }
}
set netlist [input NETLIST BLK-0050 "routed netlist"]
set cells [name_lines [input CELLS BLK-0053 "cell list"] 1 "a cell name" BLK-0056]
if { [info exists env(INSTANCES)] } {
  set instances [name_lines [input INSTANCES BLK-0054 "instance list"] 2 "an instance and its cell" BLK-0057]
}
if { $timing } {
  set sdc [input SDC BLK-0051 "SDC"]
  set spef [input SPEF BLK-0052 "SPEF (the routed parasitics)"]
}
if { [catch {
  read_liberty $kit_lib
  foreach lib $fsg_libs { read_liberty $lib }
} err] } { fail "BLK-0010: Liberty not read: $err" }
# Our libraries are named fitsize_sg13g2_<corner>.
if { [llength [get_libs -quiet fitsize_sg13g2*]] == 0 } { fail "BLK-0011: no library fitsize_sg13g2* read" }
if { [catch { read_verilog $netlist; link_design $env(TOP) } err] } { fail "BLK-0012: netlist not read: $err" }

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
foreach cell $cells {
  if { ![info exists count($cell)] } {
    puts "BLK-0015: library cell $cell is not in the routed netlist"
    incr missing
  }
}
if { $missing } { fail "BLK-0015: $missing library cell(s) missing" }
# Each generated instance of ours is still there, of the same cell (not resized or removed).
if { [info exists instances] } {
  set changed 0
  foreach line $instances {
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
  if { $changed } { fail "BLK-0017: $changed instance(s) of ours removed or changed" }
}
puts "block: [array size count] library cells, [llength [get_cells *]] instances, all resolved"
foreach ref [lsort [array names count]] { puts "  $ref $count($ref)" }
# Without SDC, the cell checks alone (block-cells).
if { !$timing } { exit 0 }

if { [catch { read_sdc $sdc } err] } { fail "BLK-0055: SDC not read: $err" }
if { [catch { read_spef $spef } err] } { fail "BLK-0016: SPEF not read: $err" }
puts "block: parasitics from $spef"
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
# The spec's least setup and hold slack (MIN_SETUP_SLACK, MIN_HOLD_SLACK in ns): a block that misses
# either is not timed clean, and a timing run without them judges nothing.
foreach {var kind id} {MIN_SETUP_SLACK max BLK-0060 MIN_HOLD_SLACK min BLK-0061} {
  if { ![info exists env($var)] || ![string is double -strict $env($var)] } {
    fail "BLK-0062: no least slack to judge against ($var not given as a number)"
  }
  # worst_slack_cmd gives seconds; the spec gives ns.
  set slack [expr { [sta::worst_slack_cmd $kind] * 1e9 }]
  set least $env($var)
  set name [expr { $kind eq "max" ? "setup" : "hold" }]
  if { $slack < $least } {
    fail [format "%s: worst %s slack %.4f ns is under the spec's least %.4f ns" $id $name $slack $least]
  }
  puts [format "block: worst %s slack %.4f ns, the spec's least %.4f ns" $name $slack $least]
}
