# Figures of the model bench: Icarus sample files, noise figure back from the samples, mode-edge timing
namespace eval modelbench {
    variable boltzmann 1.380649e-23
    variable referenceTemperature 290.0
    variable z0 50.0
}

# A file of "time rf_in rf_out" lines, as model_drive writes them, as {times inputs outputs}.
proc modelbench::read_samples {path} {
    if {![file isfile $path]} {
        error "modelbench::read_samples: no file $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "modelbench::read_samples: $path holds [llength $lines] samples"
    }
    set times {}
    set inputs {}
    set outputs {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            error "modelbench::read_samples: line $number of $path has [llength $words] fields: \"$line\""
        }
        foreach word $words {
            if {![string is double -strict $word] || [catch {expr {abs($word) <= 1.7976931348623157e308}} finite] || !$finite} {
                error "modelbench::read_samples: line $number of $path holds \"$word\", not a finite number"
            }
        }
        lassign $words t x y
        lappend times $t
        lappend inputs $x
        lappend outputs $y
    }
    return [list $times $inputs $outputs]
}

# The largest |value - expected| over a list of {value expected} pairs.
proc modelbench::largest_difference {pairs} {
    if {[llength $pairs] == 0} {
        error "modelbench::largest_difference: no pairs"
    }
    set largest 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "modelbench::largest_difference: \"$pair\" is not a {value expected} pair"
        }
        lassign $pair value expected
        set largest [expr {max($largest, abs($value - $expected))}]
    }
    return $largest
}

# Noise figure from the output samples after start, with no input. The model's
# noise is white up to 1/(2 ts), so its power over that band, referred to the
# input by the power gain, is set against the source's kT0 Z0/(2 ts).
proc modelbench::noise_figure {times outputs gain_db ts start} {
    variable boltzmann
    variable referenceTemperature
    variable z0
    set count 0
    set sum 0.0
    set squares 0.0
    foreach t $times y $outputs {
        if {$t >= $start} {
            incr count
            set sum [expr {$sum + $y}]
            set squares [expr {$squares + $y * $y}]
        }
    }
    if {$count < 1000} {
        error "modelbench::noise_figure: $count samples after $start s, too few for a noise figure"
    }
    set variance [expr {($squares - $sum * $sum / $count) / ($count - 1)}]
    set added [expr {$variance / pow(10.0, $gain_db / 10.0)}]
    set source [expr {$boltzmann * $referenceTemperature * $z0 / (2.0 * $ts)}]
    return [expr {10.0 * log10(1.0 + $added / $source)}]
}

# A unit first-order step at time 0 with time constant tau, averaged over a
# window of width w centred on c.
proc modelbench::SmoothedStep {c tau w} {
    set b [expr {$c + $w / 2.0}]
    if {$b <= 0.0} {
        return 0.0
    }
    set a [expr {max(0.0, $c - $w / 2.0)}]
    if {$tau <= 0.0} {
        return [expr {($b - $a) / $w}]
    }
    return [expr {(($b - $a) - $tau * (exp(-$a / $tau) - exp(-$b / $tau))) / $w}]
}

# Where that averaged step reaches the share p, by bisection.
proc modelbench::SmoothedCrossing {p tau w} {
    set low [expr {-$w / 2.0}]
    set high [expr {$w / 2.0 + 50.0 * max($tau, 0.0)}]
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[SmoothedStep $middle $tau $w] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Delay and time constant of the tone's amplitude after a mode edge. The
# amplitude is taken over one period centred on points a period/8 apart, and
# its 10% and 90% points between the levels before the edge and before the
# next are matched to a first-order step seen through the same one-period
# average, which alone would stretch a time constant near the period by about
# 10%. What remains moves with the edge's place against the tone, by up to
# 40 ps and 10% for a time constant of 0.3 ns or more.
proc modelbench::edge_timing {time out tone edge next} {
    set period [expr {1.0 / $tone}]
    set before [meas::tone $time $out $tone [expr {$edge - 46 * $period}] [expr {$edge - 2 * $period}]]
    set after [meas::tone $time $out $tone [expr {$next - 46 * $period}] [expr {$next - 2 * $period}]]
    if {$before <= 0 || $after <= 0 || abs(20.0 * log10($after / $before)) < 1.0} {
        error "modelbench::edge_timing: the tone moves by less than 1 dB at the edge at $edge s"
    }
    set change [expr {$after - $before}]

    set found {}
    set hop [expr {$period / 8.0}]
    set last [expr {$next - 46 * $period}]
    set previous {}
    for {set k -8} {[llength $found] < 2} {incr k} {
        set centre [expr {$edge + $k * $hop}]
        if {$centre > $last} {
            error "modelbench::edge_timing: the tone never passes 90% of its change after the edge at $edge s"
        }
        set amplitude [meas::tone $time $out $tone [expr {$centre - $period / 2.0}] [expr {$centre + $period / 2.0}]]
        set share [expr {($amplitude - $before) / $change}]
        if {$previous ne ""} {
            lassign $previous previousCentre previousShare
            foreach target {0.1 0.9} {
                if {[llength $found] < 2 && $target == [lindex {0.1 0.9} [llength $found]] && $share >= $target} {
                    lappend found [expr {$previousCentre + ($target - $previousShare) / ($share - $previousShare) * ($centre - $previousCentre)}]
                }
            }
        }
        set previous [list $centre $share]
    }
    lassign $found t10 t90
    set span [expr {$t90 - $t10}]

    # The averaged step's 10-90% span grows with tau from 0.8 periods at
    # tau = 0. A faster change than that, as a kick at the edge can give,
    # is taken as a step.
    set tau 0.0
    if {$span > [SmoothedCrossing 0.9 0.0 $period] - [SmoothedCrossing 0.1 0.0 $period]} {
        set low 0.0
        set high [expr {$span}]
        for {set k 0} {$k < 60} {incr k} {
            set middle [expr {($low + $high) / 2.0}]
            if {[SmoothedCrossing 0.9 $middle $period] - [SmoothedCrossing 0.1 $middle $period] < $span} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set tau [expr {($low + $high) / 2.0}]
    }

    # A response that starts faster than first order would give a negative
    # delay, so the delay is held at zero.
    set delay [expr {max(0.0, $t10 - $edge - [SmoothedCrossing 0.1 $tau $period])}]
    return [list $delay $tau]
}

# Phase in degrees of a complex vector at f, interpolated as meas::at does.
proc modelbench::phase_deg {plot name f} {
    set frequencies {}
    foreach value [meas::vec $plot frequency] {
        lappend frequencies [lindex $value 0]
    }
    set z [meas::at $frequencies [meas::vec $plot $name] $f]
    if {[llength $z] != 2} {
        error "modelbench::phase_deg: $name is not complex"
    }
    lassign $z re im
    if {$re == 0.0 && $im == 0.0} {
        error "modelbench::phase_deg: $name is zero at $f Hz"
    }
    return [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
}

# The real localparams of package NAME in a file, as a dict.
proc modelbench::package_values {path name} {
    if {![file isfile $path]} {
        error "modelbench::package_values: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^package $name;\$" $text] || ![regexp -line {^endpackage$} $text]} {
        error "modelbench::package_values: $path holds no package $name"
    }
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*localparam real (\w+) = ([^;]+);\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "modelbench::package_values: $key in $path is \"$value\", not a number"
            }
            dict set values $key $value
        } elseif {[regexp {localparam} $line]} {
            error "modelbench::package_values: unparsed line in $path: \"$line\""
        }
    }
    return $values
}
