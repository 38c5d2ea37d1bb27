# Merges each device's fingers in Magic's netlist of a drawn block (make layout)
# usage: tclsh layout/merge.tcl MAGIC_NETLIST SCHEMATIC STEM
# writes STEM.bare.spice (pre_layout=0) and STEM.estimate.spice (pre_layout=1)

lassign $argv extraction schematic stem
if {$stem eq ""} {
    puts stderr "usage: tclsh merge.tcl MAGIC_NETLIST SCHEMATIC STEM"
    exit 2
}
set cell [file rootname [file tail $schematic]]

proc read_lines {path} {
    set file [open $path]
    set text [read $file]
    close $file
    # join continuation lines
    return [split [string map [list "\n+" " "] $text] "\n"]
}

# SPICE number with an optional scale suffix
proc value {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "cannot read the number '$text'"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set suffix [string tolower $suffix]
    foreach {key scale} $scales {
        if {[string match "$key*" $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    return [expr {double($number)}]
}

# Ports in the schematic's order, and which side of each transistor the
# schematic calls its drain, so the merged devices read the same way
set ports {}
set drains [dict create]
foreach line [read_lines $schematic] {
    set words [regexp -all -inline {\S+} [string tolower $line]]
    if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
        set ports [lrange $words 2 end]
    } elseif {[regexp {^x} [lindex $words 0]] && [regexp {^sg13_lv_[np]mos$} [lindex $words 5]]} {
        lassign $words name drain gate source bulk model
        dict set drains [list $model $gate $bulk [lsort [list $drain $source]]] $drain
    }
}
if {$ports eq ""} {
    error "$schematic has no .subckt $cell"
}

# Magic's devices and capacitors
set merged [dict create]
set order {}
set kept {}
set capacitors {}
set fingers 0
set dummies 0
set nodes [dict create]
foreach line [read_lines $extraction] {
    # Magic ends the names of unlabelled nets in #, which SPICE readers need not see.
    set line [string map {# ""} [string trim [regsub {\$.*$} $line ""]]]
    if {$line eq "" || [string index $line 0] in {* .}} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [string toupper [string index $line 0]] {
        C {
            lassign $words name a b farads
            if {$a ne $b && [value $farads] > 0} {
                lappend capacitors [list {*}[lsort [list $a $b]] [value $farads]]
            }
        }
        X {
            set values [dict create]
            set terminals {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] > 0} {
                    lassign [split $word =] key number
                    dict set values [string tolower $key] $number
                } else {
                    lappend terminals $word
                }
            }
            set model [lindex $terminals end]
            set terminals [lrange $terminals 0 end-1]
            foreach node $terminals {
                dict set nodes $node 1
            }
            if {![regexp {^sg13_lv_[np]mos$} $model]} {
                lappend kept [list $terminals $model $values]
                continue
            }
            # Fingers on one gate, bulk and pair of diffusion nets become one
            # instance with their total w, their count as ng and their summed
            # areas and perimeters. The kit's mismatch scales with the whole
            # instance's area, so the merged device keeps it. Dummies, with
            # every terminal on one net, are left out.
            incr fingers
            lassign $terminals drain gate source bulk
            if {$drain eq $gate && $gate eq $source} {
                incr dummies
                continue
            }
            set pair [lsort [list $drain $source]]
            set key [list $model $gate $bulk $pair [dict get $values l]]
            if {![dict exists $merged $key]} {
                lappend order $key
                dict set merged $key [dict create w 0 ng 0 area {} perimeter {}]
            }
            # diffusion area and perimeter, gathered by net
            set device [dict get $merged $key]
            dict set device w [expr {[dict get $device w] + [value [dict get $values w]]}]
            dict incr device ng
            foreach {net area perimeter} [list $drain ad pd $source as ps] {
                foreach {total part} [list area $area perimeter $perimeter] {
                    set sums [dict get $device $total]
                    dict set sums $net [expr {[expr {[dict exists $sums $net] ? [dict get $sums $net] : 0}] + [value [dict get $values $part]]}]
                    dict set device $total $sums
                }
            }
            dict set merged $key $device
        }
        default {
            error "cannot read '$line' in $extraction"
        }
    }
}

foreach port $ports {
    if {![dict exists $nodes $port]} {
        error "port $port is on no device in $extraction"
    }
}

# Nodes that only capacitors reach (a resistor's body) get a DC path for
# ngspice, as signoff gives its own extraction.
set floating {}
foreach capacitor $capacitors {
    foreach node [lrange $capacitor 0 1] {
        if {![dict exists $nodes $node] && $node ni $floating} {
            lappend floating $node
        }
    }
}

# Magic's order changes from run to run, ours does not
set order [lsort $order]
set kept [lsort $kept]
set capacitors [lsort -index 1 [lsort -index 0 $capacitors]]

proc number {value} {
    return [format %.6g $value]
}

# The two readings of one extraction. Magic extracts no gate overlap or
# contact-to-gate capacitance, so pre_layout=0 (signoff's own form) leaves it
# out, while pre_layout=1 adds the kit's estimate of it on top of the wiring
# that Magic did extract. Neither is pessimistic for every row, so both run.
proc write_reading {path cell ports order merged drains kept capacitors floating reading} {
    set file [open $path w]
    puts $file "* $cell, extracted by Magic with each device's fingers merged, pre_layout=$reading, written by layout/merge.tcl"
    puts $file "* [llength $order] merged MOS, [llength $kept] other devices"
    puts $file ".subckt $cell $ports"
    set index 0
    foreach key $order {
        set model [lindex $key 0]
        set gate [lindex $key 1]
        set bulk [lindex $key 2]
        set pair [lindex $key 3]
        set device [dict get $merged $key]
        set schematic_key [lrange $key 0 3]
        set drain [expr {[dict exists $drains $schematic_key] ? [dict get $drains $schematic_key] : [lindex $pair 0]}]
        set source [lindex $pair [expr {[lindex $pair 0] eq $drain}]]
        set area [dict get $device area]
        set perimeter [dict get $device perimeter]
        puts $file [format "Xm%d %s %s %s %s %s w=%su l=%s ng=%d as=%s ad=%s ps=%s pd=%s pre_layout=%d" \
            $index $drain $gate $source $bulk $model \
            [number [expr {[dict get $device w] * 1e6}]] [lindex $key 4] [dict get $device ng] \
            [number [dict get $area $source]] [number [dict get $area $drain]] \
            [number [dict get $perimeter $source]] [number [dict get $perimeter $drain]] $reading]
        incr index
    }
    set index 0
    foreach device $kept {
        lassign $device terminals model values
        set words {}
        dict for {key number} $values {
            lappend words "$key=$number"
        }
        puts $file "Xp$index [join $terminals] $model [join $words]"
        incr index
    }
    set index 0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        puts $file "Cw$index $a $b [number $farads]"
        incr index
    }
    set index 0
    foreach node $floating {
        puts $file "Rfloat$index $node vss 1e15"
        incr index
    }
    puts $file ".ends $cell"
    close $file
}

foreach {name reading} {bare 0 estimate 1} {
    write_reading $stem.$name.spice $cell $ports $order $merged $drains $kept $capacitors $floating $reading
}
puts "[file tail $stem]: $fingers MOS fingers ([expr {$fingers - $dummies}] active) merged into [llength $order] instances, [llength $kept] other devices, [llength $capacitors] capacitors"
