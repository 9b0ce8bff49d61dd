# Dumps the output functions of the kit's cells, as OpenSTA reads them from the kit's Liberty, for the
# combinational cells of the kit's own cell list. One line per output pin: CELL PIN FUNCTION (Liberty syntax),
# and a last line '# end: N functions', by which a reader tells a whole list from one cut short.
# Usage: sta -no_init -no_splash -exit kit_functions.tcl  (with env KIT_LIB, KIT_CELLLIST, OUT)
read_liberty $::env(KIT_LIB)
set listed [split [string trim [read [open $::env(KIT_CELLLIST)]]] "\n"]
set out [open $::env(OUT).tmp w]
set written 0
foreach name [lsort $listed] {
  set name [string trim $name]
  if {$name eq ""} { continue }
  set cells [get_lib_cells -quiet */$name]
  if {[llength $cells] == 0} {
    puts stderr "KIT-0001: kit cell $name of the cell list is missing from $::env(KIT_LIB)"
    exit 1
  }
  set inputs {}
  foreach pin [get_lib_pins -of_objects $cells] {
    if {[get_property $pin direction] eq "input"} { lappend inputs [get_name $pin] }
  }
  foreach pin [get_lib_pins -of_objects $cells] {
    set f [$pin function]
    if {[get_property $pin direction] ne "output" || $f eq ""} { continue }
    # Outputs of flip-flops and latches are functions of internal state (IQ), not of the inputs.
    set combinational 1
    foreach var [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $f] {
      if {[lsearch -exact $inputs $var] < 0} { set combinational 0 }
    }
    if {$combinational} { puts $out "$name [get_name $pin] $f"; incr written }
  }
}
puts $out "# end: $written functions"
close $out
file rename -force $::env(OUT).tmp $::env(OUT)
