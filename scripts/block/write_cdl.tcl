# The routed block's CDL for LVS: OpenROAD's write_cdl over the final database, each master's
# subcircuit taken from the CDL files given (the kit's and our cells').
# Run: ODB=6_final.odb MASTERS="a.cdl b.cdl" OUT=block.cdl openroad -no_init -no_splash -exit write_cdl.tcl
read_db $env(ODB)
write_cdl -include_fillers -masters $env(MASTERS) $env(OUT)
puts "block: wrote $env(OUT)"
