# Model bench: the model's parameters from block runs at one corner, then its gain against the transistors
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas
source [file join $root benches model_figures.tcl]
source [file join $root flow simjobs.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc figure {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
}

# the extraction's reading, bare or estimate, names the committed package
set reading [lindex $argv 0]
if {$reading ni {bare estimate}} {
    fail "give the extraction's reading, bare or estimate, not \"$reading\""
}

# corner and inputs
foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set corner $::env(SIGNOFF_CORNER)
set vdd $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
set dir [file normalize $::env(SIGNOFF_DIR)]
set header [file normalize $::env(SIGNOFF_HEADER)]
set netlist [file normalize $::env(SIGNOFF_NETLIST)]

set topCell [file join $root cells lna.spice]
set inductor [file join $root cells ind.spice]
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set iip3Package [file join $root model params lna_model_iip3_$reading.sv]
set satPackage [file join $root model lna_model_sat_$reading.sv]
set packageName lna_model_params_${corner}_$reading
set committedPackage [file join $root model params $packageName.sv]
set modelSource [file join $root model lna_model.sv]
set driveSource [file join $root benches model_drive.sv]
foreach path [list $header $netlist $topCell $inductor $stdcells $iip3Package $satPackage $modelSource $driveSource] {
    if {![file isfile $path]} {
        fail "missing input $path"
    }
}

set tone 2.44e9
set z0 50.0

# -40 dBm available: 6.3246 mV of EMF, half of it as the incident wave
set emf 6.3246e-3
set incident [expr {$emf / 2.0}]

# The netlist brings lna_core and lna_bias, so the lna subcircuit goes in
# without its includes, and any other include there stops the bench.
set channel [open $topCell]
set kept {}
set dropped {}
foreach line [split [read $channel] \n] {
    if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included]} {
        lappend dropped [file tail [string trim $included {"'}]]
    } else {
        lappend kept $line
    }
}
close $channel
if {[lsort $dropped] ne {ind.spice lna_bias.spice lna_core.spice}} {
    fail "cells/lna.spice includes [lsort $dropped], where lna_core, lna_bias and ind were expected"
}
set channel [open [file join $dir lna_top.spice] w]
puts $channel [join $kept \n]
close $channel

# decks

proc write_deck {name title body} {
    set channel [open [file join $::dir $name.sp] w]
    puts $channel "* $title"
    foreach path [list $::header $::netlist $::inductor $::stdcells [file join $::dir lna_top.spice]] {
        puts $channel ".include \"$path\""
    }
    puts $channel [string trim $body]
    puts $channel ".end"
    close $channel
}

set pins {
vsupply vdd 0 {vdd}
vmodein modein 0 {modelevel*vdd}
vpdin pdin 0 0
xbufmode mode modein vdd 0 sg13g2_buf_1
xbufpd pd pdin vdd 0 sg13g2_buf_1
}

write_deck model_sp "Komva LNA model bench: S-parameters at 2.44 GHz from the DC point, both ranges" "
.param modelevel=0
$pins
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
xdut rf_in rf_out mode pd vdd 0 lna

.control
sp lin 3 2.43g 2.45g
write model_sp_high.raw s_1_1 s_2_1
alterparam modelevel=1
reset
sp lin 3 2.43g 2.45g
write model_sp_low.raw s_1_1 s_2_1
.endc
"

# The post refers the source's own noise to 290 K.
write_deck model_noise "Komva LNA model bench: noise at 2.44 GHz from the DC point, both ranges" "
.param modelevel=0
$pins
vsource source 0 dc 0 ac 1
rsource source rf_in 50
rload rf_out 0 50 noisy=0
xdut rf_in rf_out mode pd vdd 0 lna

.control
noise v(rf_out) vsource lin 3 2.43g 2.45g
setplot noise1
write model_noise_high.raw inoise_spectrum
alterparam modelevel=1
reset
noise v(rf_out) vsource lin 3 2.43g 2.45g
setplot noise3
write model_noise_low.raw inoise_spectrum
.endc
"

# mode edges at the buffer input: to the low range at 60 ns, back at 160 ns
set edges {to_low 60.05e-9 160.05e-9 to_high 160.05e-9 260e-9}
write_deck model_edge "Komva LNA model bench: mode edges from the DC point, -40 dBm tone" "
vsupply vdd 0 {vdd}
vmodein modein 0 pwl(0 0 60n 0 60.1n {vdd} 160n {vdd} 160.1n 0)
vpdin pdin 0 0
xbufmode mode modein vdd 0 sg13g2_buf_1
xbufpd pd pdin vdd 0 sg13g2_buf_1
vsource source 0 dc 0 sin(0 $emf 2.44g 10n)
rsource source rf_in 50
rload rf_out 0 50
xdut rf_in rf_out mode pd vdd 0 lna

.control
tran 1p 260n 0 5p
write model_edge.raw v(rf_out)
.endc
"

# pd high from 0.5 to 2.5 us at the buffer input. The pin buffers have a
# logic supply of their own, so the supply current is the IP's alone.
set pdRise 0.5005e-6
set pdFall 2.5005e-6
write_deck model_pd "Komva LNA model bench: power-down cycle from the DC point" "
vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vmodein modein 0 0
vpdin pdin 0 pwl(0 0 0.5u 0 0.501u {vdd} 2.5u {vdd} 2.501u 0)
xbufmode mode modein vlogic 0 sg13g2_buf_1
xbufpd pd pdin vlogic 0 sg13g2_buf_1
rsource rf_in 0 50
rload rf_out 0 50
xdut rf_in rf_out mode pd vdd 0 lna

.control
tran 1n 10u 0 10n
write model_pd.raw i(vsupply) v(xdut.xbias.nbias) v(xdut.xbias.pbias) v(xdut.g)
.endc
"

# The reference runs as the top bench does: a 1 us supply ramp, long steps
# until the tone starts at 3.01 us, and trtol 0.3 under TMAX 1 ns during it.
# The tone costs most of the run's steps, so it lasts 70 ns: 20 ns to settle
# and a window of 50 ns, 122 whole periods.
foreach {range level} {high 0 low {{vdd}}} {
    write_deck model_ref_$range "Komva LNA model bench: $range range from a 1 us supply ramp, -40 dBm tone" "
.param trtol=0.3 tmax=1n
.csparam trtol={trtol}
.csparam tmax={tmax}

vsupply vdd 0 pwl(0 0 1u {vdd})
vmodein modein 0 pwl(0 0 1u $level)
vpdin pdin 0 0
xbufmode mode modein vdd 0 sg13g2_buf_1
xbufpd pd pdin vdd 0 sg13g2_buf_1
vsource source 0 dc 0 sin(0 $emf 2.44g 3.01u)
rsource source rf_in 50
rload rf_out 0 50
xdut rf_in rf_out mode pd vdd 0 lna

.control
option trtol=\$&trtol
tran 1p 3.08u 0 \$&tmax
write model_ref_$range.raw v(rf_out) v(source)
.endc
"
}

# ngspice runs, three at a time

# A run counts only with a zero exit, no error line and every raw file written.
set spiceError {(?n)^\s*(error|fatal)\M|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file|message: .*(failed to|cannot open|mismatched)|^\s*too (few|many) parameters for subcircuit}
set runs {
    model_ref_high {model_ref_high.raw}
    model_ref_low {model_ref_low.raw}
    model_sp {model_sp_high.raw model_sp_low.raw}
    model_noise {model_noise_high.raw model_noise_low.raw}
    model_edge {model_edge.raw}
    model_pd {model_pd.raw}
}
foreach {name raws} $runs {
    foreach raw $raws {
        file delete [file join $dir $raw]
    }
}
cd $dir
set jobs {}
foreach name [dict keys $runs] {
    lappend jobs [list $name [list ngspice -b [file join $dir $name.sp]]]
}
set results [simjobs::run $jobs 3 $dir]
set failed 0
foreach {name raws} $runs {
    lassign [dict get $results $name] status output
    if {$status != 0} {
        puts stderr "model: ngspice stopped on $name.sp, see [file join $dir $name.log]"
        set failed 1
    } elseif {[regexp -nocase -- $spiceError $output line]} {
        puts stderr "model: ngspice reported \"[string trim $line]\" on $name.sp, see [file join $dir $name.log]"
        set failed 1
    }
    foreach raw $raws {
        if {![file isfile [file join $dir $raw]]} {
            puts stderr "model: $name.sp wrote no $raw"
            set failed 1
        }
    }
}
if {$failed} {
    exit 1
}

# gain, S11 and their phases from the S-parameters, NF from the noise run
foreach range {high low} {
    set plot [meas::plot [meas::readraw [file join $dir model_sp_$range.raw]] "SP*"]
    set param(gain_$range) [meas::sp_db $plot s_2_1 $tone]
    set param(s11_$range) [meas::sp_db $plot s_1_1 $tone]
    set param(phase_$range) [modelbench::phase_deg $plot s_2_1 $tone]
    set param(s11_phase_$range) [modelbench::phase_deg $plot s_1_1 $tone]

    set plot [meas::plot [meas::readraw [file join $dir model_noise_$range.raw]] "Noise Spectral*"]
    set frequencies {}
    foreach value [meas::vec $plot frequency] {
        lappend frequencies [lindex $value 0]
    }
    set inoise [meas::at $frequencies [meas::vec $plot inoise_spectrum] $tone]
    set param(nf_$range) [meas::nf_db $inoise $z0 $temp]
}

# mode edges

set plot [meas::plot [meas::readraw [file join $dir model_edge.raw]] "Transient*"]
set time [meas::vec $plot time]
set out [meas::vec $plot v(rf_out)]
foreach {name edge next} $edges {
    if {[catch {modelbench::edge_timing $time $out $tone $edge $next} timing]} {
        fail "mode edge $name: $timing"
    }
    lassign $timing param(${name}_delay) param(${name}_tau)
    set settle($name) [modelbench::settle_time $time $out $tone $edge $next]
}

# restart after power-down

set plot [meas::plot [meas::readraw [file join $dir model_pd.raw]] "Transient*"]
set time [meas::vec $plot time]
set current {}
foreach value [meas::vec $plot i(vsupply)] {
    lappend current [expr {-$value}]
}
set on [meas::at $time $current [expr {$pdRise - 0.1e-6}]]
set off [meas::at $time $current [expr {$pdFall - 0.1e-6}]]
set final [lindex $current end]
set nbias [meas::at $time [meas::vec $plot v(xdut.xbias.nbias)] [expr {$pdFall - 0.1e-6}]]
set pbias [meas::at $time [meas::vec $plot v(xdut.xbias.pbias)] [expr {$pdFall - 0.1e-6}]]
set gate [meas::at $time [meas::vec $plot v(xdut.g)] [expr {$pdFall - 0.1e-6}]]

# The restart counts only from a true power-down and back to the current before it.
if {$on < 1e-3} {
    fail "the supply current before power-down is [format %.4g $on] A, so the IP never started"
}
if {$off > 0.01 * $on || $nbias > 0.1 || $pbias < $vdd - 0.1 || $gate > 0.1} {
    fail [format "power-down leaves %.4g A, nbias %.3f V, pbias %.3f V, gate %.3f V" $off $nbias $pbias $gate]
}
if {abs($final - $on) > 0.02 * $on} {
    fail [format "the current after the restart, %.4g A, is not the %.4g A before power-down" $final $on]
}
set param(restart) [meas::settle_current $time $current $pdFall 0.02]

figure gain_high_db $param(gain_high)
figure gain_low_db $param(gain_low)
figure nf_high_db $param(nf_high)
figure nf_low_db $param(nf_low)
figure s11_high_db $param(s11_high)
figure s11_low_db $param(s11_low)
figure phase_high_deg $param(phase_high) %.3f
figure phase_low_deg $param(phase_low) %.3f
figure s11_phase_high_deg $param(s11_phase_high) %.3f
figure s11_phase_low_deg $param(s11_phase_low) %.3f
figure to_low_delay_ns [expr {$param(to_low_delay) * 1e9}]
figure to_low_tau_ns [expr {$param(to_low_tau) * 1e9}]
figure to_high_delay_ns [expr {$param(to_high_delay) * 1e9}]
figure to_high_tau_ns [expr {$param(to_high_tau) * 1e9}]
figure restart_us [expr {$param(restart) * 1e6}]

# transistor reference

set start 3.03e-6
set stop 3.08e-6
foreach range {high low} {
    set plot [meas::plot [meas::readraw [file join $dir model_ref_$range.raw]] "Transient*"]
    set time [meas::vec $plot time]

    # Gear integration damps a tone with fewer than about 60 points a period.
    set density [meas::points_per_period $time $tone $start $stop]
    figure points_per_period_$range $density %.1f
    if {$density < 60} {
        fail "[format %.1f $density] points a period in the $range range's window, under 60"
    }
    set out [meas::tone $time [meas::vec $plot v(rf_out)] $tone $start $stop]
    set source [meas::tone $time [meas::vec $plot v(source)] $tone $start $stop]
    set reference($range) [expr {20.0 * log10(2.0 * $out / $source)}]
    figure reference_gain_${range}_db $reference($range)
}

# the corner's parameter package

set packageFields {
    GAIN_HIGH_DB gain_high %.4f
    GAIN_LOW_DB gain_low %.4f
    PHASE_HIGH_DEG phase_high %.3f
    PHASE_LOW_DEG phase_low %.3f
    NF_HIGH_DB nf_high %.4f
    NF_LOW_DB nf_low %.4f
    S11_HIGH_DB s11_high %.4f
    S11_LOW_DB s11_low %.4f
    S11_PHASE_HIGH_DEG s11_phase_high %.3f
    S11_PHASE_LOW_DEG s11_phase_low %.3f
    TO_LOW_DELAY to_low_delay %.4e
    TO_LOW_TAU to_low_tau %.4e
    TO_HIGH_DELAY to_high_delay %.4e
    TO_HIGH_TAU to_high_tau %.4e
    RESTART restart %.4e
}
# IIP3 and compression are the typical corner's on this reading, named in
# their own packages, so a corner package always brings its reading's.
set iip3Name lna_model_iip3_$reading
set satName lna_model_sat_$reading
set referenceFields [list \
    IIP3_TONE_DBM ${iip3Name}::TONE_DBM \
    IIP3_HIGH_DBM ${iip3Name}::IIP3_HIGH_DBM \
    IIP3_LOW_DBM ${iip3Name}::IIP3_LOW_DBM \
    SWEEP_GAIN_HIGH_DB ${satName}::GAIN_HIGH_DB \
    SWEEP_GAIN_LOW_DB ${satName}::GAIN_LOW_DB \
    P1DB_HIGH_DBM ${satName}::P1DB_HIGH_DBM \
    P1DB_LOW_DBM ${satName}::P1DB_LOW_DBM \
    PSAT_HIGH_DBM ${satName}::PSAT_HIGH_DBM \
    PSAT_LOW_DBM ${satName}::PSAT_LOW_DBM]

set paramsFile [file join $dir $packageName.sv]
set channel [open $paramsFile w]
puts $channel "// Generated by benches/model.tcl at corner $corner ($vdd V, $temp C) on the $reading reading; do not edit."
puts $channel "`timescale 1ps / 1fs"
puts $channel "package $packageName;"
foreach {name key format} $packageFields {
    puts $channel [format "    localparam real %s = $format;" $name $param($key)]
}
foreach {name source} $referenceFields {
    puts $channel "    localparam real $name = $source;"
}
puts $channel "endpackage"
close $channel

# The committed package of this corner and reading against the live
# parameters: 0.1 dB, 1 degree, and 5% of a time (at least 5 ps). The figure
# is the largest difference over its tolerance, so above 1 is stale.
if {[file isfile $committedPackage]} {
    if {[catch {modelbench::package_values $committedPackage $packageName} committed]} {
        fail $committed
    }
    set drift 0.0
    set worst {}
    foreach {name key format} $packageFields {
        if {![dict exists $committed $name]} {
            fail "$committedPackage has no $name"
        }
        set live [expr [format $format $param($key)]]
        if {[string match *_DB $name]} {
            set tolerance 0.1
        } elseif {[string match *_DEG $name]} {
            set tolerance 1.0
        } else {
            set tolerance [expr {max(0.05 * abs($live), 5e-12)}]
        }
        set difference [expr {abs([dict get $committed $name] - $live)}]
        if {[string match *_DEG $name]} {
            set difference [expr {abs(fmod($difference + 180.0, 360.0) - 180.0)}]
        }
        if {$difference / $tolerance > $drift} {
            set drift [expr {$difference / $tolerance}]
            set worst $name
        }
    }
    foreach {name source} $referenceFields {
        if {![dict exists $committed $name] || [dict get $committed $name] ne $source} {
            puts stderr "model: $committedPackage does not take $name from $source; run make model-params"
            set drift 1000.0
            set worst $name
        }
    }
    if {$drift > 1.0} {
        puts stderr "model: $committedPackage is stale, $worst is off by [format %.2f $drift] times its tolerance; run make model-params"
    }
    figure package_drift $drift
} else {
    # A missing package fails the row through its figure and leaves the rest of the bench to run.
    puts stderr "model: no committed package $committedPackage; run make model-params"
    figure package_drift 1000.0
}

# the model in Icarus

proc compile {name args} {
    set image [file join $::dir $name]
    file delete $image
    if {[catch {exec iverilog -g2012 -s model_drive -DLNA_MODEL_CORNER=$::packageName {*}$args -o $image \
            $::iip3Package $::satPackage $::paramsFile $::modelSource $::driveSource 2>@1} message]} {
        fail "iverilog stopped on $name: $message"
    }
    return $image
}

# One line per sample: time, rf_in, rf_out, written by one vvp run a job.
# The runs go three at a time, as the ngspice runs above.
proc drive_job {key image path args} {
    file delete $path
    return [list $key [list vvp -n $image {*}$args +out=$path]]
}

# the samples of a finished run, as {times inputs outputs}
proc samples {key path} {
    lassign [dict get $::driven $key] status output
    if {$status != 0} {
        fail "vvp stopped on $key: $output"
    }
    if {[catch {modelbench::read_samples $path} samples]} {
        fail $samples
    }
    return $samples
}

# A tone for 120 ns gives the gain over 10 to 110 ns, and the model's own
# noise after it gives the noise figure back.
set samples 200000
set driveJobs {}
foreach ts {25e-12 50e-12} {
    set label [format %.0fps [expr {$ts * 1e12}]]
    set image [compile model_drive_$label -Pmodel_drive.TS=$ts]
    set stopTime [expr {$samples * $ts}]
    foreach range {high low} {
        lappend driveJobs [drive_job model_drive_${label}_$range $image [file join $dir model_drive_${label}_$range.txt] \
            +mode=[expr {$range eq "low"}] \
            +amplitude1=$incident +frequency1=$tone +amplitude2=0 +frequency2=$tone \
            +tone_stop=120e-9 +stop=$stopTime]
    }
}

# The model's settling within 1 dB after the same mode edges as the
# transistors', with the noise left out so that it cannot move the band's crossing.
set image [compile model_edges -Pmodel_drive.TS=25e-12 -Pmodel_drive.NOISELESS=1]
lappend driveJobs [drive_job model_edges $image [file join $dir model_edges.txt] +mode=0 \
    +low_at=[lindex $edges 1] +high_at=[lindex $edges 2] \
    +amplitude1=$incident +frequency1=$tone +amplitude2=0 +frequency2=$tone +tone_stop=1 +stop=260e-9]

# Two tones at -27 dBm available each, typical corner only. The noise is
# left out here, so that the products are the cubic's alone.
set f1 2.440e9
set f2 2.445e9
if {$corner eq "tt"} {
    set image [compile model_twotone -Pmodel_drive.TS=25e-12 -Pmodel_drive.NOISELESS=1]
    foreach range {high low} {
        lappend driveJobs [drive_job model_twotone_$range $image [file join $dir model_twotone_$range.txt] \
            +mode=[expr {$range eq "low"}] \
            +amplitude1=14.125e-3 +frequency1=$f1 +amplitude2=14.125e-3 +frequency2=$f2 \
            +tone_stop=1 +stop=420e-9]
    }
}

set driven [simjobs::run $driveJobs 3 $dir]

set nfBack {}
foreach ts {25e-12 50e-12} {
    set label [format %.0fps [expr {$ts * 1e12}]]
    foreach range {high low} {
        lassign [samples model_drive_${label}_$range [file join $dir model_drive_${label}_$range.txt]] \
            times inputs outputs

        set in [meas::tone $times $inputs $tone 10e-9 110e-9]
        set out [meas::tone $times $outputs $tone 10e-9 110e-9]
        set gain [expr {20.0 * log10($out / $in)}]

        if {[catch {modelbench::noise_figure $times $outputs $gain $ts 130e-9} nf]} {
            fail $nf
        }
        lappend nfBack [list $nf $param(nf_$range)]

        if {$ts == 25e-12} {
            set modelGain($range) $gain
            figure model_gain_${range}_db $gain
        }
        figure model_nf_${range}_${label}_db $nf
    }
}
figure nf_back_err_db [modelbench::largest_difference $nfBack]

foreach range {high low} {
    figure err_${range}_db [expr {abs($modelGain($range) - $reference($range))}]
}

# the model's own step, from its gains at this corner
figure step_db [expr {$modelGain(high) - $modelGain(low)}]

lassign [samples model_edges [file join $dir model_edges.txt]] times inputs outputs
set settleGap 0.0
foreach {name edge next} $edges {
    if {[catch {modelbench::settle_time $times $outputs $tone $edge $next} modelSettle]} {
        fail "the model's mode edge $name: $modelSettle"
    }
    figure settle_${name}_ns [expr {$settle($name) * 1e9}] %.3f
    figure model_settle_${name}_ns [expr {$modelSettle * 1e9}] %.3f
    set settleGap [expr {max($settleGap, abs($modelSettle - $settle($name)))}]
}
figure settle_gap_ns [expr {$settleGap * 1e9}] %.3f

# the two-tone runs, typical corner only
if {$corner eq "tt"} {
    foreach range {high low} {
        lassign [samples model_twotone_$range [file join $dir model_twotone_$range.txt]] times inputs outputs

        # 400 ns, a whole number of periods of every tone and product
        set pin [meas::dbm [meas::tone $times $inputs $f1 20e-9 420e-9] $z0]
        set fund [meas::dbm [meas::tone $times $outputs $f1 20e-9 420e-9] $z0]
        set im3 [meas::im3_dbm $times $outputs $f1 $f2 20e-9 420e-9 $z0]
        figure model_iip3_${range}_dbm [meas::iip3_dbm $pin $fund $im3]
    }
}
