# The core's GDS with its fill keep-out removed extracts to the netlist that
# the benches simulate, so the keep-out is the only difference between them

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc wiring {path} {
    set file [open $path]
    set pairs [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp {^Cw\d+ (\S+) (\S+) (\S+)$} $line -> a b farads]} {
            dict incr pairs [lsort [list $a $b]] 0
            dict set pairs [lsort [list $a $b]] [expr {[dict get $pairs [lsort [list $a $b]]] + $farads}]
        }
    }
    close $file
    return $pairs
}

test keepout-1.1 {lna_core: only datatype 23 was added after the extraction} -body {
    set out [file join $::root build lef keepout]
    file delete -force $out
    file mkdir $out
    set gds [file join $::root build layout lna_core.gds]
    exec $::env(PYTHON_EXE) -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
kept = [index for index in layout.layer_indexes() if layout.get_info(index).datatype == 23]
if not kept:
    sys.exit("no datatype 23 shapes in " + sys.argv[1])
for index in kept:
    layout.clear_layer(index)
layout.write(sys.argv[2])
} $gds [file join $out lna_core.gds] 2>@1
    set magic [list magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]
    set ::env(LAYOUT_DIR) $out
    set ::env(LAYOUT_CELL) lna_core
    exec {*}$magic [file join $::root layout extract.tcl] > [file join $out extract.log] 2>@1
    exec tclsh [file join $::root layout merge.tcl] [file join $out lna_core.magic.spice] \
        [file join $::root cells lna_core.spice] [file join $out lna_core] 2>@1
    set ours [wiring [file join $::root build layout lna_core.bare.spice]]
    set again [wiring [file join $out lna_core.bare.spice]]
    set differences {}
    dict for {pair farads} [dict merge $ours $again] {
        set a [expr {[dict exists $ours $pair] ? [dict get $ours $pair] : 0.0}]
        set b [expr {[dict exists $again $pair] ? [dict get $again $pair] : 0.0}]
        if {abs($a - $b) > 1e-18} {
            lappend differences "$pair: [format %.3g $a] against [format %.3g $b]"
        }
    }
    unset ::env(LAYOUT_DIR) ::env(LAYOUT_CELL)
    if {[dict size $ours] == 0} {
        return "no wiring capacitance in the netlist"
    }
    if {[llength $differences]} {
        return [join $differences \n]
    }
    return ok
} -result ok

cleanupTests
