# Both views' sources: timescales, Verilator's lint, the sample-period checks and X or Z pins
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Every file of a build needs a timescale once one has it, or Verilator stops.
test sources-timescale "every model file has a timescale before its module or package" -body {
    set missing {}
    foreach path [concat [glob [file join $root model *.sv]] [glob [file join $root model params *.sv]]] {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set first [regexp -indices -line {^\s*(module|package)\M} $text where]
        if {![regexp -indices -line {^`timescale } $text stamp] || !$first || [lindex $stamp 0] > [lindex $where 0]} {
            lappend missing [file tail $path]
        }
    }
    set missing
} -result {}

test sources-params "a package for every corner and reading" -body {
    set missing {}
    foreach corner {tt ss_hot ss_cold ff_cold} {
        foreach reading {bare estimate} {
            set path [file join $root model params lna_model_params_${corner}_$reading.sv]
            if {[catch {modelbench::package_values $path lna_model_params_${corner}_$reading} values] || [dict size $values] != 15} {
                lappend missing [file tail $path]
            }
        }
    }
    set missing
} -result {}

foreach view [list $model $envelope] {
    test sources-lint-[file rootname [file tail $view]] "[file tail $view] passes verilator --lint-only -Wall with no waiver" -body {
        list [catch {exec verilator --lint-only -Wall {*}$defaults $view 2>@1} message] \
            [regexp -all -line {^%(Warning|Error)} $message]
    } -result {0 0}
}

test sources-no-waiver "neither view holds a lint waiver" -body {
    set found {}
    foreach view [list $model $envelope] {
        set channel [open $view]
        if {[regexp -nocase {verilator\s+lint_off|/\*\s*verilator} [read $channel]]} {
            lappend found [file tail $view]
        }
        close $channel
    }
    set found
} -result {}

# sample periods that neither view can serve, and one that only the carrier view can
set dir [scratchDir sources]
set pins [list $known $model $envelope [file join $cases pins_tb.sv]]
set defines [list LNA_MODEL_CORNER $knownName LNA_MODEL_IIP3 lna_model_iip3_known]
foreach simulator $simulators {
    foreach {label parameters expected} {
        carrier_zero {CARRIER_TS 0.0} "*lna_model: TS must be positive*"
        carrier_negative {CARRIER_TS -25e-12} "*lna_model: TS must be positive*"
        carrier_tiny {CARRIER_TS 1e-16} "*lna_model: TS of 1e-16 s is shorter than the 1 fs time precision*"
        carrier_long {CARRIER_TS 60e-12} "*lna_model: TS of 6e-11 s gives fewer than 8 samples a period at 2.48 GHz*"
        envelope_zero {ENVELOPE_TS 0.0} "*lna_model_bb: TS must be positive*"
        envelope_negative {ENVELOPE_TS -10e-9} "*lna_model_bb: TS must be positive*"
        envelope_tiny {ENVELOPE_TS 1e-16} "*lna_model_bb: TS of 1e-16 s is shorter than the 1 fs time precision*"
        envelope_long {ENVELOPE_TS 20e-9} "*lna_model_bb: TS of 2e-08 s cannot hold 2.40 to 2.48 GHz*"
    } {
        test sources-ts-$label-$simulator "a sample period of [lindex $parameters 1] s stops the [lindex [split $label _] 0] view ($simulator)" -body {
            set image [compile $simulator $dir ts_${label}_$simulator pins_tb $pins $parameters $defines]
            execute $simulator $image
        } -returnCodes error -match glob -result $expected
    }

    # The known low range flattens below its clip, which only warns.
    test sources-ts-good-$simulator "the default sample periods run ($simulator)" -body {
        set image [compile $simulator $dir ts_good_$simulator pins_tb $pins {} $defines]
        set printed [execute $simulator $image]
        list [expr {[regexp -nocase {fatal|error} $printed] || [regexp {TS (of|must)} $printed]}] [regexp {lna_model: the low range's cubic flattens below its clip} $printed] \
            [regexp {lna_model_bb: the low range's cubic flattens below its clip} $printed] [regexp {high range's cubic} $printed]
    } -result {0 1 1 0}
}

# Icarus is four-state, so it sees the X and Z. Verilator reads them as 0
# or 1 and is not given them (a Z on a pin can hang it).
test sources-unknown-pins "X or Z at mode or pd gives a warning from each view (icarus)" -body {
    set image [compile icarus $dir unknown pins_tb $pins {} $defines]
    set printed [execute icarus $image +unknown]
    list [regexp {lna_model: mode is x} $printed] [regexp {lna_model_bb: mode is x} $printed] \
        [regexp {lna_model: pd is z} $printed] [regexp {lna_model_bb: pd is z} $printed]
} -result {1 1 1 1}

file delete -force $dir
cleanupTests
