# Magic's extraction of a drawn block, flattened and capacitance only (make layout)
# The block is named by LAYOUT_CELL (default lna_core) and read from LAYOUT_DIR.

drc off
crashbackups stop
set cell lna_core
if {[info exists env(LAYOUT_CELL)] && $env(LAYOUT_CELL) ne ""} {
    set cell $env(LAYOUT_CELL)
}

# a flat copy, as signoff extracts it
gds read [file join $env(LAYOUT_DIR) $cell.gds]
load $cell
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat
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
ext2spice -o $cell.magic.spice
quit -noprompt
