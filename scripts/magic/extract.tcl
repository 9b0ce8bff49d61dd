# Magic cross-check extraction of one cell: devices, every coupling and ground capacitance (no
# threshold) and the wires' resistance networks (extresist), as klayout-pex's RC mode has them.
# Every label is made a port: Magic takes only labels on the Metal1 pin layer as ports, and a label
# over a contact lands on the contact's tile.
# Run: magic -dnull -noconsole -rcfile KIT/ihp-sg13g2.magicrc extract.tcl  with env GDS, CELL, OUT_DIR
gds read $env(GDS)
load $env(CELL)
select top cell
port makeall
extract path $env(OUT_DIR)
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $env(OUT_DIR)/$env(CELL).magic.spice
quit -noprompt
