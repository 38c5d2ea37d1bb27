# Tone amplitude, dBm and IIP3

source [file join [file dirname [file normalize [info script]]] common.tcl]

set pi 3.141592653589793

# A time grid from 0 to stop whose step wanders between step/2 and step,
# much like a simulator's, and a waveform sampled on it.
proc unevenGrid {step stop} {
    set grid {}
    set time 0.0
    set k 0
    while {$time < $stop} {
        lappend grid $time
        set time [expr {$time + $step * (0.5 + 0.5 * sin(0.7 * $k) ** 2)}]
        incr k
    }
    lappend grid $stop
    return $grid
}

proc sampled {grid expression} {
    set values {}
    foreach t $grid {
        lappend values [expr $expression]
    }
    return $values
}

# 0.3 V at 1 GHz and 0.05 V at 1.25 GHz over a small offset
set grid [unevenGrid 25e-12 21e-9]
set wave [sampled $grid {0.01 + 0.3 * cos(2 * $::pi * 1e9 * $t + 0.4) + 0.05 * sin(2 * $::pi * 1.25e9 * $t)}]

# synthetic tones

test tone-1.1 {amplitude of the stronger tone} -body {
    within [meas::tone $grid $wave 1e9 0.5e-9 20.5e-9] 0.3 1e-4
} -result ok

test tone-1.2 {amplitude of the weaker tone} -body {
    within [meas::tone $grid $wave 1.25e9 0.5e-9 20.5e-9] 0.05 1e-4
} -result ok

test tone-1.3 {nothing at a frequency that is not there} -body {
    within [meas::tone $grid $wave 0.75e9 0.5e-9 20.5e-9] 0.0 1e-4
} -result ok

test tone-1.4 {window ends between samples} -body {
    within [meas::tone $grid $wave 1e9 0.5123e-9 20.5123e-9] 0.3 1e-4
} -result ok

test tone-1.5 {window past the end of the run} -body {
    meas::tone $grid $wave 1e9 10e-9 22e-9
} -returnCodes error -match glob -result {*outside the run*}

test tone-1.6 {window before the start of the run} -body {
    meas::tone $grid $wave 1e9 -1e-9 1e-9
} -returnCodes error -match glob -result {*outside the run*}

test tone-1.7 {too few samples per period} -body {
    set coarse [unevenGrid 200e-12 21e-9]
    meas::tone $coarse [sampled $coarse {0.3 * cos(2 * $::pi * 1e9 * $t)}] 1e9 0.5e-9 20.5e-9
} -returnCodes error -match glob -result {*fewer than 8 samples per period*}

test tone-1.8 {window that is not a whole number of periods} -body {
    meas::tone $grid $wave 1e9 0.5e-9 20.25e-9
} -returnCodes error -match glob -result {*not a whole number*}

test tone-1.9 {a NaN inside the window} -body {
    meas::tone $grid [lreplace $wave 100 100 NaN] 1e9 0.5e-9 20.5e-9
} -returnCodes error -match glob -result {*not a finite number*}

test tone-1.10 {time running backwards} -body {
    meas::tone [lreplace $grid 50 50 0.0] $wave 1e9 0.5e-9 20.5e-9
} -returnCodes error -match glob -result {*not ascending*}

# points per period

test tone-1.11 {80 points a period on an even grid} -body {
    set even {}
    for {set k 0} {$k <= 800} {incr k} {
        lappend even [expr {$k * 1e-9 / 80.0}]
    }
    within [meas::points_per_period $even 1e9 0.0 10e-9] 80.0 1e-9
} -result ok

test tone-1.12 {counts only the points inside the window} -body {
    set grid2 {0 1e-9 2e-9 2.5e-9 3e-9 3.25e-9 3.5e-9 4e-9 5e-9}
    within [meas::points_per_period $grid2 1e9 2e-9 4e-9] 2.5 1e-9
} -result ok

test tone-1.13 {a coarse stretch lowers the density} -body {
    set fine [meas::points_per_period $grid 1e9 0.5e-9 20.5e-9]
    set sparse [meas::points_per_period [unevenGrid 50e-12 21e-9] 1e9 0.5e-9 20.5e-9]
    expr {$fine > 1.9 * $sparse && $fine < 2.1 * $sparse}
} -result 1

test tone-1.14 {window outside the run} -body {
    meas::points_per_period $grid 1e9 10e-9 22e-9
} -returnCodes error -match glob -result {*outside the run*}

# dBm and IIP3

test tone-2.1 {1 V peak into 50 ohm is 10 dBm} -body {
    within [meas::dbm 1.0 50] 10.0 1e-12
} -result ok

test tone-2.2 {0.316 V peak into 50 ohm is 0 dBm} -body {
    within [meas::dbm [expr {sqrt(0.1)}] 50] 0.0 1e-12
} -result ok

test tone-2.3 {zero amplitude has no dBm value} -body {
    meas::dbm 0 50
} -returnCodes error -match glob -result {*must be positive*}

test tone-2.4 {IIP3 from the two-tone powers} -body {
    within [meas::iip3_dbm -30.0 -20.0 -80.0] 0.0 1e-12
} -result ok

# Two tones of amplitude a into v - c v^3 give a fundamental of
# a - (9/4) c a^3 and products at 2f1-f2 of (3/4) c a^3.
proc cubicIip3 {amplitude c} {
    set fundamental [expr {$amplitude - 2.25 * $c * $amplitude ** 3}]
    set product [expr {0.75 * $c * $amplitude ** 3}]
    set pin [expr {10 * log10($amplitude ** 2 / 100.0 / 1e-3)}]
    return [expr {$pin + 10 * log10($fundamental / $product)}]
}

test tone-2.5 {IIP3 of a synthetic cubic stage} -body {
    set input [sampled $grid {0.1 * cos(2 * $::pi * 1e9 * $t) + 0.1 * cos(2 * $::pi * 1.2e9 * $t)}]
    set output {}
    foreach v $input {
        lappend output [expr {$v - 4.0 / 3.0 * $v ** 3}]
    }
    set fundamental [meas::tone $grid $output 1e9 0.5e-9 20.5e-9]
    set product [meas::tone $grid $output 0.8e9 0.5e-9 20.5e-9]
    set iip3 [meas::iip3_dbm [meas::dbm 0.1 50] [meas::dbm $fundamental 50] [meas::dbm $product 50]]
    within $iip3 [cubicIip3 0.1 [expr {4.0 / 3.0}]] 0.02
} -result ok

# transient deck

set scratch [scratchDir tone]
runDeck tones.cir $scratch tones.raw
set plot [meas::plot [meas::readraw [file join $scratch tones.raw]] "transient*"]
set time [meas::vec $plot time]

test tone-3.1 {the divider halves the 0.4 V sine} -body {
    within [meas::tone $time [meas::vec $plot v(half)] 1e9 10e-9 20e-9] 0.2 1e-4
} -result ok

test tone-3.2 {the source itself} -body {
    within [meas::tone $time [meas::vec $plot v(sine)] 1e9 10e-9 20e-9] 0.4 1e-4
} -result ok

test tone-3.3 {both input tones of the two-tone source} -body {
    list [within [meas::tone $time [meas::vec $plot v(pair)] 1e9 10e-9 20e-9] 0.1 1e-4] \
        [within [meas::tone $time [meas::vec $plot v(pair)] 1.1e9 10e-9 20e-9] 0.1 1e-4]
} -result {ok ok}

test tone-3.4 {IIP3 of the cubic stage} -body {
    set cubic [meas::vec $plot v(cubic)]
    set fundamental [meas::tone $time $cubic 1e9 10e-9 20e-9]
    set product [meas::tone $time $cubic 0.9e9 10e-9 20e-9]
    set iip3 [meas::iip3_dbm [meas::dbm 0.1 50] [meas::dbm $fundamental 50] [meas::dbm $product 50]]
    within $iip3 [cubicIip3 0.1 [expr {4.0 / 3.0}]] 0.05
} -result ok

test tone-3.5 {upper product matches the lower one} -body {
    set cubic [meas::vec $plot v(cubic)]
    within [meas::tone $time $cubic 1.2e9 10e-9 20e-9] [meas::tone $time $cubic 0.9e9 10e-9 20e-9] 1e-5
} -result ok

file delete -force $scratch
# third-order products of unequal size

proc twoToneWave {lower upper} {
    set grid [unevenGrid 20e-12 1010e-9]
    set wave [sampled $grid "0.2 * cos(2 * \$::pi * 1.00e9 * \$t) + 0.2 * cos(2 * \$::pi * 1.01e9 * \$t) + $lower * cos(2 * \$::pi * 0.99e9 * \$t) + $upper * cos(2 * \$::pi * 1.02e9 * \$t)"]
    return [list $grid $wave]
}

test tone-5.1 {the lower product is the stronger} -body {
    lassign [twoToneWave 2e-3 0.5e-3] grid wave
    within [meas::im3_dbm $grid $wave 1.00e9 1.01e9 5e-9 1005e-9 50] [meas::dbm 2e-3 50] 0.01
} -result ok

test tone-5.2 {the upper product is the stronger} -body {
    lassign [twoToneWave 0.5e-3 2e-3] grid wave
    within [meas::im3_dbm $grid $wave 1.00e9 1.01e9 5e-9 1005e-9 50] [meas::dbm 2e-3 50] 0.01
} -result ok

test tone-5.3 {a window that is no whole number of periods of the products} -body {
    lassign [twoToneWave 2e-3 0.5e-3] grid wave
    meas::im3_dbm $grid $wave 1.00e9 1.01e9 5e-9 55e-9 50
} -returnCodes error -match glob -result {*not a whole number*}

cleanupTests
