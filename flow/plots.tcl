# Datasheet curves at tt from a finished signoff run: writes CSV files for flow/plots.py
# usage: tclsh flow/plots.tcl RUN_FOLDER CSV_FOLDER
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas

if {$argc != 2} {
    puts stderr "usage: tclsh flow/plots.tcl RUN_FOLDER CSV_FOLDER"
    exit 2
}
lassign $argv run out
set corner tt
file mkdir $out

proc bench_file {bench name} {
    set path [file join $::run spec $bench $::corner $name]
    if {![file isfile $path]} {
        error "plots: $path is missing; the run has no $bench bench at $::corner"
    }
    return $path
}

proc write_csv {name header rows} {
    set channel [open [file join $::out $name] w]
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
    puts "wrote [file join $::out $name] ([llength $rows] rows)"
}

# A number in SPICE notation, as ngspice reads it in a deck
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*$} $text -> mantissa suffix]} {
        error "plots: \"$text\" is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc deck_text {bench} {
    set channel [open [bench_file $bench run.sp]]
    set text [read $channel]
    close $channel
    return $text
}

# S-parameters of both ranges
set rows {}
foreach range {high low} {
    set plot [meas::plot [meas::readraw [bench_file sp sp_$range.raw]] "SP*"]
    set frequencies($range) {}
    foreach value [meas::vec $plot frequency] {
        lappend frequencies($range) [lindex $value 0]
    }
    set s21($range) [lmap value [meas::vec $plot s_2_1] {meas::db20 $value}]
    set s11($range) [lmap value [meas::vec $plot s_1_1] {meas::db20 $value}]
}
if {$frequencies(high) ne $frequencies(low)} {
    error "plots: the sp bench swept other frequencies in the two ranges"
}
foreach f $frequencies(high) a $s21(high) b $s11(high) c $s21(low) d $s11(low) {
    lappend rows [list [format %.6g [expr {$f / 1e9}]] [format %.4f $a] [format %.4f $b] [format %.4f $c] [format %.4f $d]]
}
write_csv sparam.csv {frequency_ghz s21_high_db s11_high_db s21_low_db s11_low_db} $rows

# Noise figure of both ranges, referred to 290 K as the noise post does
if {![regexp -line {^\.temp\s+(\S+)} [deck_text noise] -> temperature]} {
    error "plots: the noise deck at $corner has no .temp line"
}
foreach range {high low} {
    set plot [meas::plot [meas::readraw [bench_file noise noise_$range.raw]] "Noise Spectral*"]
    set noiseFrequencies($range) [meas::vec $plot frequency]
    set nf($range) [lmap value [meas::vec $plot inoise_spectrum] {meas::nf_db $value 50 $temperature}]
}
if {$noiseFrequencies(high) ne $noiseFrequencies(low)} {
    error "plots: the noise bench swept other frequencies in the two ranges"
}
if {[llength $noiseFrequencies(high)] < 10} {
    error "plots: the noise bench has only [llength $noiseFrequencies(high)] frequencies, too few for a curve"
}
set rows {}
foreach f $noiseFrequencies(high) a $nf(high) b $nf(low) {
    lappend rows [list [format %.6g [expr {$f / 1e9}]] [format %.4f $a] [format %.4f $b]]
}
write_csv nf.csv {frequency_ghz nf_high_db nf_low_db} $rows

# Gain envelope around each mode edge, from the settle bench's tone
set deck [deck_text settle]
if {![regexp -nocase -line {^vsource\s+source\s+0\s.*sin\s*\(\s*0\s+(\S+)\s+(\S+)} $deck -> amplitude tone]} {
    error "plots: no sine source named vsource in the settle deck"
}
set emf [spice_number $amplitude]
set tone [spice_number $tone]
set plot [meas::plot [meas::readraw [bench_file settle settle.raw]] "Transient*"]
set time [meas::vec $plot time]
set output [meas::vec $plot v(rf_out)]
set mode [meas::vec $plot v(mode)]

set high 0.0
foreach value $mode {
    set high [expr {max($high, $value)}]
}
set edges {}
set previous [lindex $mode 0]
foreach t $time value $mode {
    if {($previous < $high / 2) != ($value < $high / 2)} {
        lappend edges [list $t [expr {$value > $previous ? "to_low" : "to_high"}]]
    }
    set previous $value
}
if {[llength $edges] != 2} {
    error "plots: the settle run has [llength $edges] mode edges, not 2"
}

# Windows of four periods, as the settle post takes, plotted at their middles
set window [expr {4.0 / $tone}]
set rows {}
foreach edge $edges {
    lassign $edge at direction
    set envelope [meas::envelope $time $output $tone [expr {$at - 20e-9}] [expr {$at + 80e-9}] $window]
    foreach point $envelope {
        lassign $point end magnitude
        set middle [expr {$end - $window / 2.0 - $at}]
        lappend rows [list $direction [format %.4f [expr {$middle * 1e9}]] [format %.4f [expr {20.0 * log10(2.0 * $magnitude / $emf)}]]]
    }
}
write_csv envelope.csv {edge time_ns gain_db} $rows
