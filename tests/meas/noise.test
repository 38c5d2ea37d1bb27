# Noise figure from ngspice's input-referred noise

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [scratchDir noise]
runDeck noise_pair.cir $scratch noise_pair_27.raw noise_pair_85.raw
runDeck noise_thru.cir $scratch noise_thru.raw
runDeck noise_pad3.cir $scratch noise_pad3.raw
runDeck noise_pad6.cir $scratch noise_pad6.raw

# Noise figure at 2.44 GHz from one raw file, for a 50 ohm source at temp_c.
proc deckFigure {file temp_c} {
    set plot [meas::plot [meas::readraw [file join $::scratch $file]] "noise spectral*"]
    set inoise [meas::at [meas::vec $plot frequency] [meas::vec $plot inoise_spectrum] 2.44e9]
    return [meas::nf_db $inoise 50 $temp_c]
}

# The figure of a matched attenuator of loss L (in dB) held at temp_c.
proc padFigure {loss temp_c} {
    set factor [expr {1.0 + (10.0 ** ($loss / 10.0) - 1.0) * ($temp_c + 273.15) / 290.0}]
    return [expr {10.0 * log10($factor)}]
}

# known densities

test noise-1.1 {equal source and series resistor double the density} -body {
    within [meas::nf_from_densities 2e-18 1e-18] [expr {10 * log10(2)}] 1e-12
} -result ok

test noise-1.2 {a series resistor of 1/4 of the source} -body {
    within [meas::nf_from_densities 1.25e-18 1e-18] 0.9691 1e-4
} -result ok

test noise-1.3 {total below the source share} -body {
    meas::nf_from_densities 0.9e-18 1e-18
} -returnCodes error -match glob -result {*below the source*}

test noise-1.4 {zero source density} -body {
    meas::nf_from_densities 1e-18 0
} -returnCodes error -match glob -result {*must be positive*}

test noise-1.5 {input noise equal to the source share at 290 K reads 0 dB} -body {
    set inoise [expr {sqrt(4 * 1.380649e-23 * 290.0 * 50)}]
    within [meas::nf_db $inoise 50 [expr {290.0 - 273.15}]] 0.0 1e-9
} -result ok

test noise-1.6 {input noise below the source share} -body {
    set inoise [expr {0.99 * sqrt(4 * 1.380649e-23 * 358.15 * 50)}]
    meas::nf_db $inoise 50 85
} -returnCodes error -match glob -result {*below 1*}

test noise-1.7 {a NaN noise density} -body {
    meas::nf_db NaN 50 27
} -returnCodes error -match glob -result {*not a finite number*}

test noise-1.8 {an infinite source resistance} -body {
    meas::nf_db 1e-9 Inf 27
} -returnCodes error -match glob -result {*not a finite number*}

# resistor pair decks

test noise-2.1 {50 ohm source and 50 ohm series resistor at 27 C} -body {
    within [deckFigure noise_pair_27.raw 27] [expr {10 * log10(1 + 300.15 / 290)}] 0.01
} -result ok

test noise-2.2 {50 ohm source and 50 ohm series resistor at 85 C} -body {
    within [deckFigure noise_pair_85.raw 85] [expr {10 * log10(1 + 358.15 / 290)}] 0.01
} -result ok

test noise-2.3 {the pair read at the wrong temperature is off} -body {
    expr {abs([deckFigure noise_pair_85.raw 27] - 10 * log10(1 + 358.15 / 290)) > 0.05}
} -result 1

# known answers at 85 C

test noise-3.1 {thru into a noiseless load reads 0 dB} -body {
    within [deckFigure noise_thru.raw 85] 0.0 0.01
} -result ok

test noise-3.2 {3 dB pad at 85 C reads its own figure} -body {
    within [deckFigure noise_pad3.raw 85] [padFigure 3 85] 0.01
} -result ok

test noise-3.3 {6 dB pad at 85 C reads its own figure} -body {
    within [deckFigure noise_pad6.raw 85] [padFigure 6 85] 0.01
} -result ok

test noise-3.4 {3 dB and 6 dB pads differ by the expected step} -body {
    set step [expr {[deckFigure noise_pad6.raw 85] - [deckFigure noise_pad3.raw 85]}]
    within $step [expr {[padFigure 6 85] - [padFigure 3 85]}] 0.01
} -result ok

test noise-3.5 {3 dB pad differs from the room-temperature value of 3 dB} -body {
    expr {abs([deckFigure noise_pad3.raw 85] - [padFigure 3 16.85]) > 0.1}
} -result 1

test noise-3.6 {integrated noise plot of the thru} -body {
    set plot [meas::plot [meas::readraw [file join $scratch noise_thru.raw]] "integrated*"]
    set total [lindex [meas::vec $plot v(inoise_total)] 0]
    # the thru's input noise is flat, so its total is the density times the 100 MHz span
    within [expr {$total / sqrt(1e8)}] [expr {sqrt(4 * 1.380649e-23 * 358.15 * 50)}] 1e-12
} -result ok

file delete -force $scratch
cleanupTests
