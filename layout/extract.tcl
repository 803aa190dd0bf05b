# RX core extraction with capacitance
# Run from build/layout/magic: magic -dnull -noconsole -rcfile <kit magicrc> ../../../layout/extract.tcl
crashbackups stop
drc off
gds read ../rx_core.gds
load rx_core
select top cell
expand
# Extract devices and every coupling capacitance, flat
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o rx_core_magic.spice
quit -noprompt
