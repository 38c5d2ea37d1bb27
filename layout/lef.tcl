# LEF abstract of a drawn block from its GDS (make layout)
# The block is named by LAYOUT_CELL and read from LAYOUT_DIR; its schematic gives the pins.

drc off
crashbackups stop
set cell $env(LAYOUT_CELL)
set directory [file normalize $env(LAYOUT_DIR)]

# pins: the ports of the schematic's subcircuit
set file [open [file join cells $cell.spice]]
set pins {}
foreach line [split [read $file] "\n"] {
    if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
        set pins [lrange $line 2 end]
    }
}
close $file
if {$pins eq ""} {
    puts stderr "lef: cells/$cell.spice has no .subckt $cell"
    exit 1
}

# A GDS read back keeps its labels but not their ports. Only the pins are
# made ports, since inner labels made ports would become PINs too.
gds readonly true
gds read [file join $directory $cell.gds]
load $cell
select top cell
foreach pin $pins {
    if {[catch {findlabel $pin}]} {
        puts stderr "lef: no label $pin in $cell"
        exit 1
    }
    port make
}

lef write [file join $directory $cell.lef] -hide
quit -noprompt
