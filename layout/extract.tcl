# Magic's extraction of the drawn core, flattened and capacitance only (make layout)

drc off
crashbackups stop
# a flat copy, as signoff extracts it
gds read [file join $env(LAYOUT_DIR) lna_core.gds]
load lna_core
select top cell
expand
flatten lna_core_flat
load lna_core_flat
select top cell

# capacitance only, since Magic extracts no inductance
cd $env(LAYOUT_DIR)
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o lna_core.magic.spice
quit -noprompt
