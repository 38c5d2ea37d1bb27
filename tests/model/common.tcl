# Shared setup for the model tests

package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root meas]
package require meas
source [file join $root benches model_figures.tcl]

set cases [file join $root tests cases model]
set model [file join $root model lna_model.sv]
set drive [file join $root benches model_drive.sv]
set known [file join $cases known_params.sv]

# Cases that still fail after an honest attempt carry this constraint.
testConstraint knownMiss 0

# the parameters in known_params.sv
array set knownParam {
    gain_high 20.0 gain_low 6.0
    nf_high 2.0 nf_low 8.0
    s11_high -15.0 s11_low -9.0
    iip3_high -5.0 iip3_low 3.0
    to_low_delay 3.0e-9 to_low_tau 2.0e-9
    to_high_delay 1.0e-9 to_high_tau 0.5e-9
    restart 200.0e-9
}

source [file join [file dirname [file dirname [file normalize [info script]]]] scratch.tcl]

# Compile sources with Icarus into dir/name, top module top, and return the image.
proc compile {dir name top sources args} {
    set image [file join $dir $name]
    if {[catch {exec iverilog -g2012 -s $top {*}$args -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed on $name: $message"
    }
    return $image
}

# Run an image and return the samples that it wrote, as modelbench::read_samples does.
proc run {image path args} {
    if {[catch {exec vvp -n $image {*}$args +out=$path 2>@1} message]} {
        error "vvp failed on [file tail $image]: $message"
    }
    return [modelbench::read_samples $path]
}

# the model's own equations, for the expected values
proc peakWave {dbm} {
    return [expr {sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

proc cubicOut {x gainDb iip3Dbm} {
    set a1 [expr {pow(10.0, $gainDb / 20.0)}]
    set a3 [expr {4.0 * $a1 / (3.0 * [peakWave $iip3Dbm] ** 2)}]
    set peak [expr {sqrt($a1 / (3.0 * $a3))}]
    set x [expr {min($peak, max(-$peak, $x))}]
    return [expr {$a1 * $x - $a3 * $x ** 3}]
}

# "ok", or a line saying how far off the value is.
proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}
