# ------------------------------------------------------------------------------------------
# extract.tcl: merged-finger extraction of the drawn core for simulation
# ------------------------------------------------------------------------------------------

# Run in build/layout after cadiq_core.gds is written. Parallel fingers of the same terminals,
# model and length become one device, so that the benches simulate about as many devices as
# the schematic has. Capacitance only, as in the sign-off's own extraction.
crashbackups stop
drc off
gds read cadiq_core.gds
load cadiq_core
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o cadiq_core.spice
quit -noprompt
