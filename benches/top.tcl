# Post of the top bench: transducer gain from the tone's output and source amplitudes
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require meas

set plot [meas::plot [meas::readraw [file join $::env(SIGNOFF_DIR) top.raw]] "Transient*"]
set time [meas::vec $plot time]

# 50 ns of tone (122 periods), 20 ns after it starts; against 100 ns from 40 ns
# after the start, the gain moved by 0.0003 dB at tt
set frequency 2.44e9
set start 11.18e-6
set stop 11.23e-6

# The controller must have reported the gain as ready over the whole window,
# or the gain below is read from an LNA that is still starting up.
set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]
set rise {}
foreach t $time v [meas::vec $plot v(ready)] {
    if {$v >= $threshold} {
        if {$rise eq ""} {
            set rise $t
        }
    } elseif {$t <= $stop} {
        set rise {}
    }
}
if {$rise eq "" || $rise > $start} {
    puts stderr "top: ready is not high from [format %.2f [expr {$start * 1e6}]] to [format %.2f [expr {$stop * 1e6}]] us"
    exit 1
}
puts [format "ready_us = %.4f" [expr {$rise * 1e6}]]

set out [meas::tone $time [meas::vec $plot v(rf_out)] $frequency $start $stop]
set source [meas::tone $time [meas::vec $plot v(source)] $frequency $start $stop]

# Gear integration damps a tone with fewer than about 60 points a period, so
# such a run gives no gain at all.
set density [meas::points_per_period $time $frequency $start $stop]
puts [format "points_per_period = %.1f" $density]
if {$density < 60} {
    puts stderr "top: [format %.1f $density] points a period inside the window, under 60"
    exit 1
}

# available power is source^2/(8R), delivered power out^2/(2R), both into 50 ohm
puts [format "gain_high_db = %.4f" [expr {20.0 * log10(2.0 * $out / $source)}]]
