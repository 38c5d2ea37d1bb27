# Post of the sat bench: input 1 dB compression and saturated output of both ranges
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas

proc fail {message} {
    puts stderr "sat: $message"
    exit 1
}

set tone 2.44e9
set period [expr {1.0 / $tone}]

# the deck's levels in dBm available, high range first
set levels {
    high {-40 -16 -12 -9 -6 -3 0}
    low {-40 -12 -6 -3 -1 1 3.5}
}

# 61 periods from 15 ns, and its two halves of 30 periods for the drift check
set start 15e-9
set stop [expr {$start + 61 * $period}]
set middle [expr {$start + 30 * $period}]
set late [expr {$start + 60 * $period}]

set plots {}
foreach plot [meas::readraw [file join $::env(SIGNOFF_DIR) sat.raw]] {
    if {[string match "Transient*" [dict get $plot plotname]]} {
        lappend plots $plot
    }
}
if {[llength $plots] != 14} {
    fail "sat.raw holds [llength $plots] transient runs, not 14"
}

set density Inf
set index 0
foreach range {high low} {
    set inputs {}
    set outputs {}
    foreach level [dict get $levels $range] {
        set plot [lindex $plots $index]
        incr index
        set time [meas::vec $plot time]
        set out [meas::vec $plot v(rf_out)]

        # available power from the EMF, e^2/(8 R)
        set pin [meas::dbm [meas::tone $time [meas::vec $plot v(source)] $tone $start $stop] 200.0]
        if {abs($pin - $level) > 0.1} {
            fail "run $index drove [format %.2f $pin] dBm, where the deck's order gives $level dBm in the $range range"
        }
        set pout [meas::dbm [meas::tone $time $out $tone $start $stop] 50.0]

        # The gate's DC moves under a large tone, so the output must have stopped moving.
        set first [meas::dbm [meas::tone $time $out $tone $start $middle] 50.0]
        set second [meas::dbm [meas::tone $time $out $tone $middle $late] 50.0]
        if {abs($second - $first) > 0.05} {
            fail [format "the %s range's output moves by %.3f dB inside the window at %.1f dBm" $range [expr {$second - $first}] $pin]
        }

        set density [expr {min($density, [meas::points_per_period $time $tone $start $stop])}]
        lappend inputs $pin
        lappend outputs $pout
    }

    # compression against the smallest level's gain, interpolated in dB
    set small [expr {[lindex $outputs 0] - [lindex $inputs 0]}]
    set p1db {}
    for {set k 1} {$k < [llength $inputs]} {incr k} {
        set c0 [expr {$small - ([lindex $outputs $k-1] - [lindex $inputs $k-1])}]
        set c1 [expr {$small - ([lindex $outputs $k] - [lindex $inputs $k])}]
        if {$c0 < 1.0 && $c1 >= 1.0} {
            set p1db [expr {[lindex $inputs $k-1] + (1.0 - $c0) / ($c1 - $c0) * ([lindex $inputs $k] - [lindex $inputs $k-1])}]
            break
        }
    }
    if {$p1db eq ""} {
        fail "the $range range never compresses by 1 dB up to [format %.1f [lindex $inputs end]] dBm"
    }

    # saturated output: the output fundamental 5 dB past the compression point
    set past [expr {$p1db + 5.0}]
    if {$past > [lindex $inputs end]} {
        fail [format "the %s range's sweep ends at %.2f dBm, short of 5 dB past its compression point (%.2f dBm)" \
            $range [lindex $inputs end] $past]
    }
    set psat($range) [meas::at $inputs $outputs $past]
    set op1db [meas::at $inputs $outputs $p1db]

    puts [format "gain_small_%s_db = %.4f" $range $small]
    puts [format "p1db_%s_dbm = %.3f" $range $p1db]
    puts [format "op1db_%s_dbm = %.3f" $range $op1db]
    puts [format "psat_%s_dbm = %.3f" $range $psat($range)]
    set k 0
    foreach pin $inputs pout $outputs {
        incr k
        puts [format "sweep_%s_%d_in_dbm = %.3f" $range $k $pin]
        puts [format "sweep_%s_%d_out_dbm = %.3f" $range $k $pout]
    }
}

# the committed saturated outputs against these, so a stale package fails its row
set package [file join $root model lna_model_sat.sv]
if {[catch {open $package} channel]} {
    fail "no committed package $package"
}
set text [read $channel]
close $channel
set gap 0.0
foreach range {high low} {
    if {![regexp "localparam real PSAT_[string toupper $range]_DBM = (\[^;\]+);" $text -> committed]
            || ![string is double -strict $committed]} {
        fail "$package gives no PSAT_[string toupper $range]_DBM"
    }
    set gap [expr {max($gap, abs($committed - $psat($range)))}]
}
puts [format "psat_package_gap_db = %.3f" $gap]

# Gear integration damps a tone with fewer than about 60 points a period.
puts [format "points_per_period = %.1f" $density]
if {$density < 60} {
    fail "[format %.1f $density] points a period in a window, under 60"
}
