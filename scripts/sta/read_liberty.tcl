# OpenSTA reads one Liberty file and lists its cells, one per line as "CELL name"; the caller
# (scripts/char/liberty_read.sh) fails on any warning or error and on a cell list that differs
# from the library's. Run: LIB=FILE sta -no_init -no_splash -exit read_liberty.tcl
read_liberty $env(LIB)
foreach cell [get_lib_cells */*] {
  puts "CELL [get_name $cell]"
}
