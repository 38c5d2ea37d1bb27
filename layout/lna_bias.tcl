# Komva LNA bias reference, drawn from the kit's device generators (make layout)

random seed 2441
crashbackups stop
drc off
load lna_bias
box values 0 0 0 0

# Drawing helpers, in um on the 5 nm grid

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc draw_rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box values $left $bottom $right $top
    paint $layer
}

# A via between metal n and n+1 over the given area, with both metals
# drawn 0.05 um past it on every side
proc draw_via {n x1 y1 x2 y2} {
    set lower "m$n"
    set upper "m[expr {$n + 1}]"
    draw_rect $lower [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    draw_rect $upper [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    draw_rect "via$n" $x1 $y1 $x2 $y2
}

proc draw_stack {from to x1 y1 x2 y2} {
    for {set n $from} {$n < $to} {incr n} {
        draw_via $n $x1 $y1 $x2 $y2
    }
}

# A port of the cell: its pin shape on metal, labelled with the net
proc draw_pin {net layer x1 y1 x2 y2} {
    draw_rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# A name of an inner net on metal
proc draw_label {net layer x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    label $net c $layer
}

# One generated device with the lower-left corner of its bounding box at x y,
# turned by angle. Devices of equal parameters are copies of one cell.
array set generated {}
proc draw_device {kind x y args} {
    global generated
    set angle 0
    if {[lindex $args 0] eq "turn"} {
        set angle [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set key [list $kind {*}$args]
    if {![info exists generated($key)]} {
        # generated once aside, then placed as copies
        set name "d[array size generated]"
        box values -200 -200 -200 -200
        magic::gencell sg13g2::$kind $name {*}$args
        set generated($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    if {$angle} {
        getcell $generated($key) $angle
    } else {
        getcell $generated($key)
    }
}

# Substrate tie (p+) or well tie (n+): diffusion with a contact row and metal 1
proc draw_tie {x1 y1 x2 y2 {diffusion psd} {contact psc}} {
    draw_rect $diffusion $x1 $y1 $x2 $y2
    draw_rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    draw_rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# A metal 2 stub at x from y1 to y2, with a via 1 down to metal 1 at the y2 end
proc stub_to_m1 {x y1 y2} {
    draw_rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    draw_via 1 [expr {$x - 0.1}] [expr {$y2 - 0.1}] [expr {$x + 0.1}] [expr {$y2 + 0.1}]
}

# A metal 2 stub at x from y1 to the track of a net, with a via 2 onto it.
# Tracks are metal 3 lines across a channel, one a net, and every stub is
# kept in a list so that the tracks can be drawn over all of them later.
array set track_y {}
array set track_x {}
proc to_track {x y1 track} {
    global track_y track_x
    set y $track_y($track)
    draw_rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y
    draw_via 2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    lappend track_x($track) $x
}

# A gate moved to metal 2: a metal 1 leg from the gate pad at pad_x to x,
# a via and a metal 2 stub to the net's track
proc gate_to_track {pad_x pad_y1 pad_y2 x track} {
    draw_rect m1 $pad_x $pad_y1 $x $pad_y2
    set middle [expr {($pad_y1 + $pad_y2) / 2.0}]
    draw_via 1 [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]
    to_track $x $middle $track
}

# Dummy: its contacts are tied to its gate pad by metal 1 over the
# diffusion's gate-side edge
proc dummy_jumpers {contacts edge} {
    foreach x $contacts {
        draw_rect m1 [expr {$x - 0.15}] [expr {$edge - 0.2}] [expr {$x + 0.15}] [expr {$edge + 0.2}]
    }
}

# Generator settings of a multi-finger device, its gates joined and
# contacted on top. Every diffusion contact carries its own via 1 and metal
# 2 strip, which the wiring extends.
proc gate_top {fingers w l} {
    return [list w $w l $l nf $fingers conn_gates 1 topc 1 botc 0 viagate 0 doports 0]
}

# Floorplan, from the bottom: the resistors, a substrate tie, the nMOS
# row of the trim, start-up and power-down devices, channel B, a tie, the
# beta-multiplier row, channel A, and the pMOS row inside its n-well ring.
# Net columns on metal 4 at the right join the channels' tracks.
set ring_right 66.0
set ring_top 58.5
set resistor_x 2.0
set resistor_y 1.5
set resistor_gap 1.0
set lower_tie 14.6
set lower_row 15.8
set middle_tie 30.2
set middle_row 31.6
set well_ring 46.0
set pmos_row 47.6
set well_top 56.8

# tracks, from the bottom: channel B, then channel A
set pitch 0.55
set channel_b {shift nbias pbias trim start pd pdb iout}
set channel_a_low {nbias pbias}
set channel_a_up {iout nbias shift pbias pdb pd start}
set y 25.0
foreach net $channel_b {
    set track_y(b_$net) $y
    set y [expr {$y + $pitch}]
}
set track_y(b_degen) 29.6
set y 40.8
foreach net $channel_a_low {
    set track_y(al_$net) $y
    set y [expr {$y + $pitch}]
}
set y 42.1
foreach net $channel_a_up {
    set track_y(au_$net) $y
    set y [expr {$y + $pitch}]
}

# Resistors: eight segments of 0.5 by 27.95 um, turned to run along x.
# Xdegen is four of them in parallel and Xtrim_res two in series, about one
# centre, with a dummy at each end. Dummy heads go to vss on both sides, and
# the vss heads of Xdegen are on the left, next to the ring. The trim chain
# has its vss head on the right and its middle at the left heads.
set segment_width 0.5
set segment_length 27.95
set segments {dummy degen trim degen degen trim degen dummy}
set left_head [expr {$resistor_x + 0.19}]
set right_head [expr {$resistor_x + $segment_length + 0.86 - 0.185}]
set degen_x [expr {$right_head + 1.0}]
set degen_heads {}
set trim_heads {}
set y $resistor_y
foreach segment $segments {
    draw_device rppd $resistor_x $y turn 90 w $segment_width l $segment_length bar 0 guard 0
    set low [expr {$y + 0.07}]
    set high [expr {$y + $segment_width - 0.07}]
    set middle [expr {$y + $segment_width / 2.0}]

    # left head: vss to the ring, or the trim chain's middle
    if {$segment eq "trim"} {
        draw_rect m2 [expr {$left_head - 0.185}] $low [expr {$left_head + 0.3}] $high
        draw_via 2 [expr {$left_head - 0.1}] [expr {$middle - 0.1}] [expr {$left_head + 0.1}] [expr {$middle + 0.1}]
        lappend trim_heads $middle
    } else {
        draw_rect m2 0.1 $low [expr {$resistor_x + 0.375}] $high
        draw_via 1 0.2 [expr {$middle - 0.1}] 0.4 [expr {$middle + 0.1}]
    }

    # right head: vss to the ring, degen, or trim
    if {$segment eq "dummy" || ($segment eq "trim" && [llength $trim_heads] == 1)} {
        draw_rect m2 [expr {$right_head - 0.185}] [expr {$middle - 0.25}] [expr {$ring_right + 0.5}] [expr {$middle + 0.25}]
        draw_via 1 [expr {$ring_right + 0.2}] [expr {$middle - 0.1}] [expr {$ring_right + 0.4}] [expr {$middle + 0.1}]
    } elseif {$segment eq "degen"} {
        draw_rect m2 [expr {$right_head - 0.185}] $low [expr {$degen_x + 0.15}] $high
        draw_via 2 [expr {$degen_x - 0.1}] [expr {$middle - 0.1}] [expr {$degen_x + 0.1}] [expr {$middle + 0.1}]
        lappend degen_heads $middle
    } else {
        set signal_head(trim) [list $right_head $middle]
    }
    set y [expr {$y + $segment_width + $resistor_gap}]
}
draw_rect m3 [expr {$left_head - 0.15}] [lindex $trim_heads 0] [expr {$left_head + 0.15}] [lindex $trim_heads end]
draw_rect m3 [expr {$degen_x - 0.15}] [lindex $degen_heads 0] [expr {$degen_x + 0.15}] [lindex $degen_heads end]
set signal_head(degen) [list $degen_x [lindex $degen_heads end]]

# Substrate ties: the ring, and a line under each nMOS row
draw_tie 0.0 0.0 [expr {$ring_right + 0.6}] 0.6
draw_tie 0.0 $ring_top [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
draw_tie 0.0 0.0 0.6 [expr {$ring_top + 0.6}]
draw_tie $ring_right 0.0 [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
draw_tie 0.0 $lower_tie [expr {$ring_right + 0.6}] [expr {$lower_tie + 0.6}]
draw_tie 0.0 $middle_tie [expr {$ring_right + 0.6}] [expr {$middle_tie + 0.6}]
set lower_tie_via [expr {$lower_tie + 0.3}]
set middle_tie_via [expr {$middle_tie + 0.3}]

# Lower nMOS row. The shift diode (two units) and Xtrim share the shift gate
# bar; the small devices follow, the five with their gate on pd along one
# metal 1 line.
set y [expr {$lower_row - 0.18}]
set edge [expr {$lower_row + 8.0}]
draw_device sg13_lv_nmos 3.0 $y {*}[gate_top 2 8 0.5]
draw_device sg13_lv_nmos 4.76 $y {*}[gate_top 2 8 0.5]
draw_device sg13_lv_nmos 7.03 $y {*}[gate_top 2 8 0.5]
draw_rect m1 3.0 [expr {$edge + 0.14}] 9.09 [expr {$edge + 0.74}]
set strip_top [expr {$y + 8.15}]
foreach x {3.15 4.91 6.67} {
    draw_via 1 [expr {$x - 0.1}] [expr {$edge + 0.34}] [expr {$x + 0.1}] [expr {$edge + 0.54}]
    to_track $x $strip_top b_shift
}
foreach x {4.03 5.79} {
    to_track $x $strip_top b_nbias
}
foreach x {7.18 8.94} {
    to_track $x $strip_top b_pbias
}
to_track 8.06 $strip_top b_trim

# Xsense: start on the right, vss on the left, gate nbias from its pad
set x 9.7
draw_device sg13_lv_nmos $x $y w 4 l 0.5 nf 1 topc 1 botc 0 viagate 0 doports 0
stub_to_m1 [expr {$x + 0.15}] [expr {$y + 0.21}] $lower_tie_via
to_track [expr {$x + 1.03}] [expr {$y + 4.15}] b_start
set pad [expr {$y + 4.32}]
draw_rect m1 [expr {$x + 0.36}] $pad [expr {$x + 0.82}] [expr {$pad + 0.46}]
draw_via 1 [expr {$x + 0.36}] [expr {$pad + 0.2}] [expr {$x + 0.56}] [expr {$pad + 0.4}]
to_track [expr {$x + 0.46}] [expr {$pad + 0.3}] b_nbias

# Xkick: pbias on the left, nbias on the right, gate start out to the right
set x 11.5
draw_device sg13_lv_nmos $x $y w 1 l 0.13 nf 1 topc 1 botc 0 viagate 0 doports 0
to_track [expr {$x + 0.15}] [expr {$y + 1.15}] b_pbias
to_track [expr {$x + 0.66}] [expr {$y + 1.15}] b_nbias
set pd_line [list [expr {$y + 1.32}] [expr {$y + 1.48}]]
gate_to_track [expr {$x + 0.275}] {*}$pd_line [expr {$x + 1.25}] b_start

# pd devices: vss on the left, the drain on the right
set x 13.6
foreach {name drain width} {Xstart_off start 0.5 Xnbias_off nbias 0.5 Xshift_off shift 0.5 Xiout_off iout 1 Xinv_n pdb 0.5} {
    set base [expr {[lindex $pd_line 0] - ($width == 1 ? 1.32 : 0.82)}]
    draw_device sg13_lv_nmos $x $base w $width l 0.13 nf 1 topc 1 botc 0 viagate 0 doports 0
    stub_to_m1 [expr {$x + 0.15}] [expr {$base + 0.21}] $lower_tie_via
    to_track [expr {$x + 0.66}] [expr {$base + $width + 0.15}] b_$drain
    set x [expr {$x + 1.4}]
}
gate_to_track 13.875 {*}$pd_line [expr {$x - 0.2}] b_pd

# Beta-multiplier row: Xwide's four units around Xdiode's one, a dummy at
# each end. In each unit the outer contacts are the drain.
set y [expr {$middle_row - 0.18}]
set edge [expr {$middle_row + 8.0}]
set strip_bottom [expr {$y + 0.21}]
set strip_top [expr {$y + 8.15}]
set wide_drains {}
set row {dummy 3.0 wide 6.27 wide 9.03 diode 12.30 wide 15.57 wide 18.33 dummy 21.60}
foreach {kind x} $row {
    draw_device sg13_lv_nmos $x $y {*}[gate_top 2 8 1]
    set contacts [list [expr {$x + 0.15}] [expr {$x + 1.53}] [expr {$x + 2.91}]]
    switch $kind {
        dummy {
            dummy_jumpers $contacts $edge
            foreach contact $contacts {
                stub_to_m1 $contact $strip_bottom $middle_tie_via
            }
        }
        diode {
            foreach contact [list [lindex $contacts 0] [lindex $contacts 2]] {
                draw_via 1 [expr {$contact - 0.1}] [expr {$edge + 0.34}] [expr {$contact + 0.1}] [expr {$edge + 0.54}]
                to_track $contact $strip_top al_nbias
            }
            stub_to_m1 [lindex $contacts 1] $strip_bottom $middle_tie_via
        }
        wide {
            foreach contact [list [lindex $contacts 0] [lindex $contacts 2]] {
                if {[format %.2f $contact] ni $wide_drains} {
                    lappend wide_drains [format %.2f $contact]
                    to_track $contact $strip_top al_pbias
                }
            }
            to_track [lindex $contacts 1] $strip_bottom b_degen
        }
    }
}
draw_rect m1 6.27 [expr {$edge + 0.14}] 21.39 [expr {$edge + 0.74}]

# pMOS row: one interdigitated row on the pbias gate bar, every unit's
# outer contacts on vdd. Xshift_mirror's single finger starts it; Xout's
# units surround Xmirror's and Xload's, all about the row's middle.
set y [expr {$pmos_row - 0.31}]
set edge [expr {$pmos_row + 8.0}]
set strip_bottom [expr {$y + 0.34}]
set strip_top [expr {$y + 8.28}]
set vdd_via [expr {$well_top + 0.3}]
set units {out out out out mirror out out out out load load out out out out mirror out out out out}
array set unit_track {out au_iout mirror au_nbias load au_pbias}

draw_device sg13_lv_pmos 3.0 $y {*}[gate_top 2 8 0.5]
dummy_jumpers {3.46 4.34 5.22} $edge
foreach contact {3.46 4.34 5.22} {
    stub_to_m1 $contact $strip_top $vdd_via
}

draw_device sg13_lv_pmos 5.27 $y w 8 l 0.5 nf 1 topc 1 botc 0 viagate 0 doports 0
to_track 5.73 $strip_bottom au_shift
set x 6.15
set vdd_contacts {6.61}
foreach unit $units {
    draw_device sg13_lv_pmos $x $y {*}[gate_top 2 8 0.5]
    set drain [expr {$x + 1.34}]
    to_track $drain $strip_bottom $unit_track($unit)
    if {$unit eq "load"} {
        draw_via 1 [expr {$drain - 0.1}] [expr {$edge + 0.34}] [expr {$drain + 0.1}] [expr {$edge + 0.54}]
        draw_rect m2 [expr {$drain - 0.1}] $strip_top [expr {$drain + 0.1}] [expr {$edge + 0.54}]
    }
    lappend vdd_contacts [expr {$x + 2.22}]
    set x [expr {$x + 1.76}]
}
foreach contact $vdd_contacts {
    stub_to_m1 $contact $strip_top $vdd_via
}
draw_rect m1 5.94 [expr {$edge + 0.14}] [expr {$x + 0.46}] [expr {$edge + 0.74}]

set x [expr {$x + 0.51}]
draw_device sg13_lv_pmos $x $y {*}[gate_top 2 8 0.5]
set contacts [list [expr {$x + 0.46}] [expr {$x + 1.34}] [expr {$x + 2.22}]]
dummy_jumpers $contacts $edge
foreach contact $contacts {
    stub_to_m1 $contact $strip_top $vdd_via
}

# Small pMOS beside the row, gates at the bottom: the gate drops through
# its pad to its track, the drain leaves its contact sideways on metal 1.
proc small_pmos {x y drain gate width} {
    global vdd_via
    draw_device sg13_lv_pmos $x $y w $width l 0.13 nf 1 topc 0 botc 1 viagate 0 doports 0
    stub_to_m1 [expr {$x + 0.46}] [expr {$y + $width + 0.34}] $vdd_via
    draw_rect m1 [expr {$x + 0.585}] [expr {$y - 0.35}] [expr {$x + 0.845}] [expr {$y + 0.23}]
    draw_via 1 [expr {$x + 0.615}] [expr {$y - 0.3}] [expr {$x + 0.815}] [expr {$y - 0.1}]
    to_track [expr {$x + 0.715}] [expr {$y - 0.2}] au_$gate
    draw_rect m1 [expr {$x + 0.82}] [expr {$y + 0.9}] [expr {$x + 1.75}] [expr {$y + 1.2}]
    draw_via 1 [expr {$x + 1.5}] [expr {$y + 0.95}] [expr {$x + 1.7}] [expr {$y + 1.15}]
    to_track [expr {$x + 1.6}] [expr {$y + 1.05}] au_$drain
}
small_pmos 45.2 $y pbias pdb 1
small_pmos 47.4 $y pdb pd 1

# Xpullup, the long weak device, gate pd. Its gate contact covers half the
# gate, because at full length its metal comes within 0.15 um of the
# contacts' metal. The contacts' metal is widened to the minimum area.
set x 49.6
draw_device sg13_lv_pmos $x $y w 0.15 l 8 nf 1 topc 0 botc 1 viagate 0 polycov 50 doports 0
draw_rect m1 [expr {$x + 0.11}] [expr {$y + 0.355}] [expr {$x + 0.61}] [expr {$y + 0.565}]
draw_rect m1 [expr {$x + 8.75}] [expr {$y + 0.355}] [expr {$x + 9.25}] [expr {$y + 0.565}]
stub_to_m1 [expr {$x + 0.46}] [expr {$y + 0.605}] $vdd_via
to_track [expr {$x + 8.9}] [expr {$y + 0.315}] au_start
draw_rect m1 [expr {$x + 4.5}] [expr {$y - 0.35}] [expr {$x + 4.8}] [expr {$y + 0.235}]
draw_via 1 [expr {$x + 4.55}] [expr {$y - 0.3}] [expr {$x + 4.75}] [expr {$y - 0.1}]
to_track [expr {$x + 4.65}] [expr {$y - 0.2}] au_pd

# n-well and its ring of vdd ties
draw_rect nwell 1.4 [expr {$well_ring - 0.5}] 60.7 [expr {$well_top + 1.1}]
draw_tie 1.9 $well_ring 60.2 [expr {$well_ring + 0.6}] nsd nsc
draw_tie 1.9 $well_top 60.2 [expr {$well_top + 0.6}] nsd nsc
draw_tie 1.9 $well_ring 2.5 [expr {$well_top + 0.6}] nsd nsc
draw_tie 59.6 $well_ring 60.2 [expr {$well_top + 0.6}] nsd nsc

# Net columns on metal 4, each joining its net's tracks
array set column_x {nbias 61.5 pbias 62.1 shift 62.7 start 63.3 pd 63.9 pdb 64.5 iout 65.1}
set column_x(degen) [lindex $signal_head(degen) 0]
set column_x(trim) [lindex $signal_head(trim) 0]
array set column_span {}
foreach track [array names track_y] {
    regexp {^[a-z]+_(.*)$} $track -> net
    set y $track_y($track)
    set x2 $column_x($net)
    set x1 [tcl::mathfunc::min {*}$track_x($track)]
    if {$track eq "au_iout"} {
        # the output current, so 0.4 um wide and on to its pin
        draw_rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.25}] [expr {$x2 + 1.4}] [expr {$y + 0.15}]
    } else {
        draw_rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    }
    draw_via 3 [expr {$x2 - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y + 0.1}]
    lappend column_span($net) $y
}

# degen's column starts on its metal 3 strap, trim's on its head
foreach net {degen trim} {
    lassign $signal_head($net) x y
    lappend column_span($net) $y
    if {$net eq "trim"} {
        draw_stack 2 4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        draw_rect m2 [expr {$x - 0.22}] [expr {$y - 0.18}] [expr {$x + 0.22}] [expr {$y + 0.18}]
        draw_rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    } else {
        draw_via 3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
foreach net [array names column_span] {
    set x $column_x($net)
    set low [tcl::mathfunc::min {*}$column_span($net)]
    set high [tcl::mathfunc::max {*}$column_span($net)]
    draw_rect m4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
}

# The outline: everything drawn so far, with 0.1 um to spare for the
# implants that the GDS grows around diffusion
select top cell
lassign [box values] block_left block_bottom block_right block_top
set block_left [expr {$block_left - 0.1}]
set block_bottom [expr {$block_bottom - 0.1}]
set block_right [expr {$block_right + 0.1}]
set block_top [expr {$block_top + 0.1}]

# Ports on pin shapes at the block's edges: vdd on metal 5 from the well
# ring up across the substrate ring, vss on metal 5 down from the ring, and
# pd on metal 5 from its column and iout from its track out to the right
# edge
draw_stack 1 5 28.2 [expr {$well_top + 0.1}] 31.8 [expr {$well_top + 0.5}]
draw_pin vdd m5 28.0 [expr {$well_top + 0.05}] 32.0 $block_top
draw_stack 1 5 28.2 0.1 31.8 0.5
draw_pin vss m5 28.0 $block_bottom 32.0 0.55
draw_via 4 [expr {$column_x(pd) - 0.1}] 34.9 [expr {$column_x(pd) + 0.1}] 35.1
draw_pin pd m5 [expr {$column_x(pd) - 0.15}] 34.8 $block_right 35.2
set y $track_y(au_iout)
draw_stack 3 5 [expr {$column_x(iout) + 0.45}] [expr {$y - 0.2}] [expr {$column_x(iout) + 1.2}] [expr {$y + 0.1}]
draw_pin iout m5 [expr {$column_x(iout) + 0.4}] [expr {$y - 0.25}] $block_right [expr {$y + 0.15}]
foreach net {nbias pbias shift start pdb} {
    draw_label $net m3 60.0 $track_y(b_$net)
}
draw_label trim m3 20.0 $track_y(b_trim)
draw_label degen m3 25.0 $track_y(b_degen)
draw_label trim_middle m3 $left_head [expr {([lindex $trim_heads 0] + [lindex $trim_heads end]) / 2.0}]

# The outline, which the GDS gets as prBoundary and the LEF as its size
property FIXED_BBOX [list $block_left $block_bottom $block_right $block_top]

select top cell
gds write [file join $env(LAYOUT_DIR) lna_bias.gds]
quit -noprompt
