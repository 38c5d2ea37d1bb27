# ngspice raw file reader (binary and ASCII)

namespace eval meas {}

proc meas::readraw {path} {
    if {![file isfile $path]} {
        error "meas::readraw: no such file: $path"
    }
    if {[catch {open $path rb} channel]} {
        error "meas::readraw: cannot open $path: $channel"
    }
    fconfigure $channel -translation binary
    set status [catch {read $channel} bytes]
    close $channel
    if {$status} {
        error "meas::readraw: cannot read $path: $bytes"
    }
    if {[string trim $bytes] eq ""} {
        error "meas::readraw: $path is empty"
    }

    set plots {}
    set position 0
    set end [string length $bytes]
    while {$position < $end} {
        lassign [ReadPlot $path $bytes $position] plot position
        lappend plots $plot

        # ASCII plots are followed by blank lines, binary ones by nothing
        while {$position < $end} {
            set next [string first \n $bytes $position]
            if {$next < 0} {
                set next $end
            }
            if {[string trim [string range $bytes $position [expr {$next - 1}]]] ne ""} {
                break
            }
            set position [expr {$next + 1}]
        }
    }
    return $plots
}

# One header line as {text nextPosition}, or an error at the end of the file.
proc meas::HeaderLine {path bytes position} {
    set end [string length $bytes]
    if {$position >= $end} {
        error "meas::readraw: $path: file ends inside a header"
    }
    set next [string first \n $bytes $position]
    if {$next < 0} {
        error "meas::readraw: $path: file ends inside a header"
    }
    set text [string range $bytes $position [expr {$next - 1}]]
    return [list [string trimright $text] [expr {$next + 1}]]
}

proc meas::ReadPlot {path bytes position} {
    set seen {}

    # header keys up to Variables:
    while 1 {
        lassign [HeaderLine $path $bytes $position] line position
        if {![regexp {^([A-Za-z][A-Za-z. ]*):[ \t]*(.*)$} $line -> key value]} {
            error "meas::readraw: $path: cannot parse header line \"$line\""
        }
        set key [string tolower $key]
        if {$seen eq "" && $key ne "title"} {
            error "meas::readraw: $path: plot header does not begin with Title: (found \"$line\")"
        }
        switch -- $key {
            title - date - plotname - flags - "no. variables" - "no. points" {
                if {[dict exists $seen $key]} {
                    error "meas::readraw: $path: header line \"$key\" appears twice in one plot"
                }
                dict set seen $key $value
            }
            command - option {
                dict set seen $key $value
            }
            dimensions {
                error "meas::readraw: $path: multi-dimensional plots (Dimensions:) are not supported"
            }
            variables {
                if {$value ne ""} {
                    error "meas::readraw: $path: unexpected text after Variables: \"$value\""
                }
                break
            }
            default {
                error "meas::readraw: $path: unknown header line \"$line\""
            }
        }
    }
    foreach key {title date plotname flags "no. variables" "no. points"} {
        if {![dict exists $seen $key]} {
            error "meas::readraw: $path: header has no \"$key\" line before Variables:"
        }
    }

    # flags
    set flags ""
    foreach word [dict get $seen flags] {
        switch -- [string tolower $word] {
            real - complex {
                if {$flags ne ""} {
                    error "meas::readraw: $path: Flags: names both real and complex"
                }
                set flags [string tolower $word]
            }
            padded - unpadded {}
            default {
                error "meas::readraw: $path: unknown flag \"$word\""
            }
        }
    }
    if {$flags eq ""} {
        error "meas::readraw: $path: Flags: names neither real nor complex"
    }

    # counts
    foreach {key label} {"no. variables" variables "no. points" points} {
        set text [string trim [dict get $seen $key]]
        if {![string is digit -strict $text] || [scan $text %d count] != 1 || $count < 1} {
            error "meas::readraw: $path: bad number of $label \"[dict get $seen $key]\""
        }
        set counts($label) $count
    }
    set variableCount $counts(variables)
    set pointCount $counts(points)

    # variable table
    set names {}
    for {set index 0} {$index < $variableCount} {incr index} {
        lassign [HeaderLine $path $bytes $position] line position
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 3 || [lindex $fields 0] ne $index} {
            error "meas::readraw: $path: bad variable line \"$line\" (expected variable $index of $variableCount)"
        }
        set name [lindex $fields 1]
        foreach attribute [lrange $fields 3 end] {
            if {[regexp {^dims=} $attribute]} {
                error "meas::readraw: $path: variable $name has its own dimensions, which are not supported"
            }
            if {![regexp {^(min|max|color|grid|plot)=.+$} $attribute]} {
                error "meas::readraw: $path: unknown attribute \"$attribute\" of variable $name"
            }
        }
        if {$name in $names} {
            error "meas::readraw: $path: variable $name appears twice"
        }
        lappend names $name
    }

    # data
    lassign [HeaderLine $path $bytes $position] line position
    switch -- [string tolower $line] {
        binary: {
            lassign [ReadBinary $path $bytes $position $flags $variableCount $pointCount] columns position
        }
        values: {
            lassign [ReadAscii $path $bytes $position $flags $variableCount $pointCount] columns position
        }
        default {
            error "meas::readraw: $path: expected Values: or Binary: after the variables, found \"$line\""
        }
    }

    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    set plot [dict create \
        title [dict get $seen title] \
        plotname [dict get $seen plotname] \
        flags $flags \
        names $names \
        points $pointCount \
        data $data]
    return [list $plot $position]
}

proc meas::ReadBinary {path bytes position flags variableCount pointCount} {
    set width [expr {$flags eq "complex" ? 16 : 8}]
    set needed [expr {$width * $variableCount * $pointCount}]
    set present [expr {[string length $bytes] - $position}]
    if {$present < $needed} {
        error "meas::readraw: $path: binary data is truncated ($present bytes present, $needed needed for $pointCount points of $variableCount variables)"
    }

    set doubles [expr {$needed / 8}]
    if {[binary scan $bytes @${position}q$doubles values] != 1} {
        error "meas::readraw: $path: cannot decode binary data"
    }

    set index 0
    if {$flags eq "complex"} {
        foreach {re im} $values {
            lappend column($index) [list $re $im]
            if {[incr index] == $variableCount} {
                set index 0
            }
        }
    } else {
        foreach value $values {
            lappend column($index) $value
            if {[incr index] == $variableCount} {
                set index 0
            }
        }
    }

    set columns {}
    for {set index 0} {$index < $variableCount} {incr index} {
        lappend columns $column($index)
    }

    # a following plot must start right after the data
    set position [expr {$position + $needed}]
    if {$position < [string length $bytes]
            && ![string equal -nocase -length 6 [string range $bytes $position [expr {$position + 5}]] "title:"]} {
        error "meas::readraw: $path: unexpected bytes after $pointCount points (No. Points is too small or the file is garbled)"
    }
    return [list $columns $position]
}

proc meas::ReadAscii {path bytes position flags variableCount pointCount} {

    # Data lines begin with a blank or a tab, so the first line that does
    # not ends this plot.
    if {[regexp -indices -start $position {\n[^ \t\r\n]} $bytes match]} {
        set dataEnd [lindex $match 0]
    } else {
        set dataEnd [string length $bytes]
    }

    set real [expr {$flags eq "real"}]
    set point 0
    set index 0
    foreach line [split [string range $bytes $position [expr {$dataEnd - 1}]] \n] {
        set text [string trim $line]
        if {$index == 0} {
            if {$text eq ""} {
                continue
            }
            if {$point >= $pointCount} {
                error "meas::readraw: $path: more data than No. Points ($pointCount) says"
            }
            if {[scan $text "%d %s%n" number text length] != 3 || $number != $point
                    || $length != [string length [string trim $line]]} {
                error "meas::readraw: $path: expected the start of point $point, found \"$line\""
            }
        } elseif {$text eq "" || ![string is space [string index $line 0]]} {
            error "meas::readraw: $path: expected value $index of point $point, found \"$line\""
        }
        if {$real && [string is double -strict $text] && [string trim $text 0123456789.eE+-] eq ""} {
            lappend column($index) [expr {double($text)}]
        } else {
            lappend column($index) [AsciiValue $path $text $flags $point]
        }
        if {[incr index] == $variableCount} {
            set index 0
            incr point
        }
    }
    if {$point < $pointCount || $index != 0} {
        error "meas::readraw: $path: data ends at point $point variable $index, but No. Points is $pointCount"
    }

    set columns {}
    for {set index 0} {$index < $variableCount} {incr index} {
        lappend columns $column($index)
    }
    return [list $columns [expr {$dataEnd + 1}]]
}

proc meas::AsciiValue {path text flags point} {
    if {$flags eq "complex"} {
        set parts [split $text ,]
        if {[llength $parts] != 2} {
            error "meas::readraw: $path: point $point: \"$text\" is not a complex value re,im"
        }
        return [list [AsciiNumber $path [lindex $parts 0] $point] [AsciiNumber $path [lindex $parts 1] $point]]
    }
    return [AsciiNumber $path $text $point]
}

# ngspice prints a NaN or an infinity through printf, so "nan", "-nan" and
# "inf" are kept (as Tcl spells them) and left for the figures to reject.
proc meas::AsciiNumber {path text point} {
    if {[string is double -strict $text] && [string trim $text 0123456789.eE+-] eq ""} {
        return [expr {double($text)}]
    }
    switch -- [string tolower $text] {
        nan - -nan - +nan {
            return NaN
        }
        inf - +inf - infinity - +infinity {
            return Inf
        }
        -inf - -infinity {
            return -Inf
        }
    }
    error "meas::readraw: $path: point $point: \"$text\" is not a number"
}
