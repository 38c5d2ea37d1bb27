# meas::readraw, meas::plot and meas::vec

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratchDir raw]
runDeck sparam.cir $scratch sparam_binary.raw sparam_ascii.raw
runDeck noise_thru.cir $scratch noise_thru.raw noise_thru_binary.raw
set binaryPlots [meas::readraw [file join $scratch sparam_binary.raw]]
set asciiPlots [meas::readraw [file join $scratch sparam_ascii.raw]]

# ngspice output

test raw-1.1 {binary S-parameter plot has the expected header} -body {
    set plot [lindex $binaryPlots 0]
    list [llength $binaryPlots] [dict get $plot plotname] [dict get $plot flags] \
        [dict get $plot points] [lrange [dict get $plot names] 0 4] [llength [dict get $plot names]]
} -result {1 {SP Analysis} complex 11 {frequency s_1_1 s_1_2 s_1_3 s_2_1} 41}

test raw-1.2 {title is the first line of the deck, lower-cased by ngspice} -body {
    dict get [lindex $binaryPlots 0] title
} -result {two-port of 20 db gain with a 100 ohm input, and a one-port r-l load}

test raw-1.3 {every vector holds one {re im} pair per point} -body {
    set plot [lindex $binaryPlots 0]
    set bad {}
    dict for {name values} [dict get $plot data] {
        if {[llength $values] != 11} {
            lappend bad $name
        }
        foreach value $values {
            if {[llength $value] != 2} {
                lappend bad $name
                break
            }
        }
    }
    set bad
} -result {}

test raw-1.4 {binary and ASCII files of one run agree} -body {
    set binary [dict get [lindex $binaryPlots 0] data]
    set ascii [dict get [lindex $asciiPlots 0] data]
    set worst 0.0
    dict for {name values} $binary {
        foreach a $values b [dict get $ascii $name] {
            foreach x $a y $b {
                set difference [expr {abs($x - $y) / max(1e-300, abs($x), abs($y))}]
                if {$difference > $worst} {
                    set worst $difference
                }
            }
        }
    }
    list [dict get [lindex $asciiPlots 0] names] [expr {$worst < 1e-13}]
} -result [list [dict get [lindex $binaryPlots 0] names] 1]

test raw-1.5 {frequency scale is complex with the sweep in its real part} -body {
    set frequency [meas::vec [lindex $binaryPlots 0] frequency]
    list [lindex $frequency 0] [lindex $frequency end]
} -result {{2300000000.0 0.0} {2500000000.0 0.0}}

foreach file {noise_thru.raw noise_thru_binary.raw} {
    test raw-1.6-$file "several plots in one file, in file order ($file)" -body {
        set plots [meas::readraw [file join $scratch $file]]
        set summary {}
        foreach plot $plots {
            lappend summary [dict get $plot plotname] [dict get $plot points] [dict get $plot names]
        }
        set summary
    } -result {{Noise Spectral Density Curves} 3 {frequency inoise_spectrum onoise_spectrum} {Integrated Noise} 1 {v(onoise_total) v(inoise_total)}}
}

# batch rawfile

test raw-1.7 {batch-mode rawfile with a padded No. Points line} -setup {
    set dir [scratchDir batch]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
} -body {
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b -r batch.raw [file join $cases batch.cir] 2>@1} output]
    cd $here
    if {$status} {
        error $output
    }
    set channel [open [file join $dir batch.raw] rb]
    set header [read $channel 400]
    close $channel
    set plot [lindex [meas::readraw [file join $dir batch.raw]] 0]
    list [regexp {No\. Points: [0-9]+ +\n} $header] [dict get $plot plotname] \
        [expr {[dict get $plot points] == [llength [meas::vec $plot v(out)]]}]
} -cleanup {
    file delete -force $dir
} -result {1 {Transient Analysis} 1}

# hand-written files

test raw-2.1 {small ASCII plot with an Option line and a padded point count} -body {
    set plot [lindex [meas::readraw [file join $cases small.rawtext]] 0]
    list [dict get $plot points] [dict get $plot names] [meas::vec $plot V(OUT)] [meas::vec $plot i(vdd)]
} -result {3 {time v(out) i(vdd)} {1.0 1.5 2.0} {-0.002 -0.0025 -0.003}}

test raw-2.2 {small complex ASCII plot with a grid attribute} -body {
    set plot [lindex [meas::readraw [file join $cases small_complex.rawtext]] 0]
    list [dict get $plot flags] [meas::vec $plot v(out)]
} -result {complex {{0.3 -0.4} {0.6 0.8}}}

test raw-2.3 {a NaN in the data is read, and refused where it is used} -body {
    set plot [lindex [meas::readraw [file join $cases nan_value.rawtext]] 0]
    set time [meas::vec $plot time]
    list [meas::vec $plot v(out)] [format %.6g [meas::at $time [meas::vec $plot i(vdd)] 2e-9]] \
        [catch {meas::at $time [meas::vec $plot v(out)] 2e-9}]
} -result {{1.0 NaN 2.0} -0.00275 1}

# garbled and missing files

test raw-3.1 {missing file} -body {
    meas::readraw [file join $scratch no_such.raw]
} -returnCodes error -match glob -result {*no such file*}

test raw-3.2 {empty file} -body {
    meas::readraw [file join $cases empty.rawtext]
} -returnCodes error -match glob -result {*is empty*}

test raw-3.3 {No. Points larger than the data} -body {
    meas::readraw [file join $cases points_short.rawtext]
} -returnCodes error -match glob -result {*data ends at point 3*}

test raw-3.4 {No. Points smaller than the data} -body {
    meas::readraw [file join $cases points_long.rawtext]
} -returnCodes error -match glob -result {*more data than No. Points*}

test raw-3.5 {unknown header line} -body {
    meas::readraw [file join $cases unknown_header.rawtext]
} -returnCodes error -match glob -result {*unknown header line "Offset:*}

test raw-3.6 {non-number in the data} -body {
    meas::readraw [file join $cases not_a_number.rawtext]
} -returnCodes error -match glob -result {*"1.5e+00V" is not a number*}

test raw-3.7 {a point with a value missing} -body {
    meas::readraw [file join $cases short_point.rawtext]
} -returnCodes error -match glob -result {*expected value 2 of point 1*}

test raw-3.8 {No. Variables larger than the variable table} -body {
    meas::readraw [file join $cases variable_count.rawtext]
} -returnCodes error -match glob -result {*bad variable line "Values:"*}

test raw-3.9 {complex value without its imaginary part} -body {
    meas::readraw [file join $cases complex_half.rawtext]
} -returnCodes error -match glob -result {*not a complex value*}

# The cut files are made from a fresh binary run, so that they follow
# whatever this ngspice writes.
proc cutCopy {from to length} {
    set channel [open $from rb]
    set bytes [read $channel]
    close $channel
    if {$length < 0} {
        set length [expr {[string length $bytes] + $length}]
    }
    set channel [open $to wb]
    puts -nonewline $channel [string range $bytes 0 $length-1]
    close $channel
    return [string length $bytes]
}

test raw-3.10 {binary file cut in the middle of the data} -body {
    cutCopy [file join $scratch sparam_binary.raw] [file join $scratch cut_data.raw] -1000
    meas::readraw [file join $scratch cut_data.raw]
} -returnCodes error -match glob -result {*binary data is truncated*}

test raw-3.11 {binary file cut by one byte} -body {
    cutCopy [file join $scratch sparam_binary.raw] [file join $scratch cut_byte.raw] -1
    meas::readraw [file join $scratch cut_byte.raw]
} -returnCodes error -match glob -result {*binary data is truncated*}

test raw-3.12 {binary file cut inside the variable table} -body {
    cutCopy [file join $scratch sparam_binary.raw] [file join $scratch cut_header.raw] 300
    meas::readraw [file join $scratch cut_header.raw]
} -returnCodes error -match glob -result {*file ends inside a header*}

test raw-3.13 {binary file with bytes after the data} -body {
    file copy -force [file join $scratch sparam_binary.raw] [file join $scratch longer.raw]
    set channel [open [file join $scratch longer.raw] ab]
    puts -nonewline $channel [binary format q 1.0]
    close $channel
    meas::readraw [file join $scratch longer.raw]
} -returnCodes error -match glob -result {*unexpected bytes after 11 points*}

test raw-3.14 {ASCII file cut in the middle of a point} -body {
    set size [file size [file join $scratch sparam_ascii.raw]]
    cutCopy [file join $scratch sparam_ascii.raw] [file join $scratch cut_ascii.raw] [expr {$size / 2}]
    meas::readraw [file join $scratch cut_ascii.raw]
} -returnCodes error -match glob -result {*data ends at point*}

# plot and vector lookup

test raw-4.1 {plot by a case-insensitive pattern} -body {
    set plots [meas::readraw [file join $scratch noise_thru.raw]]
    dict get [meas::plot $plots "NOISE SPECTRAL*"] names
} -result {frequency inoise_spectrum onoise_spectrum}

test raw-4.2 {no plot matches} -body {
    meas::plot [meas::readraw [file join $scratch noise_thru.raw]] "tran*"
} -returnCodes error -match glob -result {*no plot matches "tran\*"*}

test raw-4.3 {several plots match} -body {
    meas::plot [meas::readraw [file join $scratch noise_thru.raw]] "*noise*"
} -returnCodes error -match glob -result {*2 plots match*}

test raw-4.4 {missing vector} -body {
    meas::vec [lindex $binaryPlots 0] s_4_1
} -returnCodes error -match glob -result {*has no vector "s_4_1"*}

test raw-4.5 {vector by a case-insensitive name} -body {
    llength [meas::vec [lindex $binaryPlots 0] S_2_1]
} -result 11

file delete -force $scratch
cleanupTests
