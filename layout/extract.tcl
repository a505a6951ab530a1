# ------------------------------------------------------------------------------------------
# extract.tcl: merged-finger extraction of the drawn core for simulation
# ------------------------------------------------------------------------------------------

# Run in build/layout after cadiq_core.gds is written; merge.py then joins the fingers, so that
# the benches simulate about as many devices as the schematic has. Magic's own merge is left
# off, because it writes the diffusion area that it lumps onto one finger of a net beside m,
# and the simulator then counts that area m times over. Capacitance only, as in the sign-off's
# own extraction.
crashbackups stop
drc off
gds read cadiq_core.gds
load cadiq_core
# Flat, so that a device in a generated cell takes its body from the wells drawn around it
# (the small slice's gate resistors sit in an n-well on VDD)
flatten cadiq_core_flat
load cadiq_core_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge none
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o cadiq_core.spice
quit -noprompt
