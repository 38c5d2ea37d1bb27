# Magic's extraction of the core with wiring resistance on its RF nets (make rc-check)
# Reads lna_core.gds from LAYOUT_DIR, without its fill keep-out, and writes lna_core.rc.spice there.

drc off
crashbackups stop

gds read [file join $env(LAYOUT_DIR) lna_core.gds]
load lna_core
select top cell
expand
flatten lna_core_flat
load lna_core_flat
select top cell

# capacitance as in make layout, then resistance on g, x, s, d and vss,
# where the replica's source returns, with no net left out for its size
cd $env(LAYOUT_DIR)
extract do local
extract do resistance
extract do aliases
extract all
ext2sim labels on
ext2sim
extresist tolerance 0.001
extresist simplify off
extresist threshold 0
foreach net {g x s d vss} {
    extresist include $net
}
extresist all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o lna_core.rc.spice
quit -noprompt
