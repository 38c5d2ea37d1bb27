# Drawn core

The core (`lna_core`) is drawn by one Magic script, `layout/lna_core.tcl`, which places cells from the kit's device generators and wires them. The transistor array sits in the lower left, the cascode gate drivers, the gate feed and the replica's filter cap to its right, the gate-source cap to its left, and the eight decoupling caps of the cascode gates above everything.

![The drawn core](lna_core.png)

*Generated from `build/layout/lna_core.gds` by `$PYTHON_EXE layout/plot.py build/layout/lna_core.gds doc/lna_core.png` (KLayout's LayoutView, with diffusion, poly, metals and MIM shown). The core is 109.5 by 116.9 um.*

## Array

M1 and the cascodes share their diffusion. Each row is one strip of two-finger units of 2 um fingers: an M1 unit (x s x) and a cascode unit (x drain x) overlap on their outer x contacts, so every drain finger of M1 ends in a diffusion that it shares with a cascode finger or with another M1 finger. The x contacts are still joined by metal, because in the high range the current of M1's fingers in the M3 rows has to reach M2.

There are eight rows, each with one cascode half-unit and 24 or 26 of M1's fingers spread evenly and symmetrically among them. From the bottom the half-units run M3 M3 M3 M2 M2 M3 M3 M3, so M2 and M3 share one centroid and their ratio holds under a linear gradient in either direction. An M2 half-unit is 40 fingers and an M3 half-unit 42, because each M3 unit is 5 % wider than M2 (the note on the gain step's terms). A two-finger dummy tied to vss ends each row at both sides, and a full row of dummies lies below the first row and above the last, across a drain gap with its tie, so that the outer half-units have a row beside them just as the inner ones do.

The replica (8 fingers) is split into two 4-finger islands in the middle of the two M2 rows. They are mirror images about M1's centroid, each 2.5 um from it, and each sits between two of M1's units, with the same 2 um fingers in the same direction, its gate contacted on the drain-gap side, and 0.21 um of diffusion gap on each side. The M1 units beside it are the two middle units of the row, moved in by one place. The islands' gates face the M2 rows' drain gap, where their vss contacts drop onto the tie, their iref contacts and gates are joined on metal 2 and metal 3 across the gap, and iref leaves on metal 5 over the array. The d bus is open over the islands, and the gcas bars hop over them on metal 3.

Rows face each other in pairs. A source gap (2.5 um) holds the s bus and both rows' g bars, and a drain gap (3 um) holds the drain bus, the cascode gate bars and a substrate tie. With a tie in every drain gap and a ring around the array, every part of M1's n+ lies within 3.4 um of a tie (`flow/layout_rules.py`, worst LU.b distance of the whole core).

## Wiring

The RF nets run wide and short, on several layers in parallel. Metal 4 columns over the array join each net's rows and gaps, in four groups with a 1.4 um slot in the middle, where iref rises to metal 5. Each group holds, from the left, x (0.8 um), s (2.1 um), vdd (0.85 um), d (2.1 um) and vdd (0.85 um), 0.3 um apart, so that a d column has vdd on both sides. Capacitance from d to s or to x gives the drain a negative conductance, and 12.8 fF more from d to s took the least high-range K from 2.05 to 1.67 (the note on the d and s columns). The d and s columns carry at most 1 mA per um of width, which is our own margin for the wiring:

| Net | Columns | Current, tt | Current, ff_cold | Per um, ff_cold |
|---|---|---|---|---|
| s | 4 of 2.1 um | 7.5 mA | 8.3 mA | 0.99 mA |
| d (high range) | 4 of 2.1 um | 7.5 mA | 8.3 mA | 0.99 mA |
| vdd (low range, M3) | 8 of 0.85 um | 5.7 mA | 6.3 mA | 0.93 mA |
| x (high range, three rows' share of M1) | 4 of 0.8 um | 2.9 mA | 3.2 mA | 0.98 mA |

The currents are M1's, taken as the supply current of the `start` bench (7.99 mA at tt, 8.79 mA at ff_cold) less about 0.5 mA for the reference and the replica. The bars that join the columns above and below the array are 4.4 um wide. With the connection to Ls, Ld or the supply at the pin (x = 20 um), a bar segment carries at most half of the s or d current, or five eighths of the vdd current, which is at most 0.94 mA per um at ff_cold.

| Net | Wiring |
|---|---|
| x | a 0.8 um metal 3 strap over each row, four metal 4 columns |
| s | a 2 um bus on metal 2 and 3 in each source gap, four columns, a 4.4 um metal 5 bar above the array, into which the gate-source cap's bottom plate merges |
| d | a 2.5 um bus on metal 2 and 3 in the M2 rows' drain gap, four columns, a 4.4 um metal 5 bar above the array |
| vdd | buses in the other drain gaps, eight columns, a 4.4 um metal 5 bar below the array |
| g | 0.6 um metal 1 bars beside each row, joined at the left into a metal 3 column, and a metal 5 line under the array to the gate feed |
| iref | metal 2 and 3 at the islands, metal 5 over the array to its right side, and metal 2 to the gate feed |
| gsteer, gcas | metal 1 bars joined at the right, a metal 3 column for gsteer and a metal 4 riser for gcas, top metal 1 to the caps |

The vias on the x contacts and on the cascode drains are short, and placed apart, to keep the coupling from M2's drain to x small. That coupling sets the high-range stability of the whole IP, as the design note "The drawn cascode's drain-to-x coupling breaks high-range stability" explains.

## Periphery

The gsteer driver is three NOR stages and the gcas driver one, each a stacked pair of 10 um pMOS over two 4 um nMOS, with the mode inverter between them and a shared well tie and substrate tie. The 13.3 kohm rppd feed runs from iref down to g below the drivers, with the power-down pull-down at its foot. The decoupling caps are drawn as the schematic's pairs of 25.8 um caps, since the generator stops at 30 um: their bottom plates form one vss sheet and their top plates are bridged per net on top metal 1.

## Figures

The figures below come from the same run as the gain step.

| Figure | Value |
|---|---|
| Area (`lna_core.area_um2`) | 12,804 um² |
| Devices in Magic's extraction | 751 MOS fingers (184 of them dummies), 10 MIM caps, 1 rppd |
| Devices after merging fingers | 15 MOS, 10 MIM caps, 1 rppd |
| Wiring capacitance (`lna_core.wiring_fF`) | 860 fF |
| Capacitance on x | 369 fF, of which 153 fF to s, 127 fF to vdd and 38 fF to d |

The gain step on the extracted core, from `signoff run signoff/lna_core.toml -j 2 -D reading=READING` (signoff 1.6c, 2026-12-24) at revision f83ec17, one run on each reading:

| Reading | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bare | 12.37 | 11.84 | 11.71 | 12.73 |
| estimate | 11.86 | 11.36 | 11.29 | 12.20 |

Both runs ended in SIGNOFF PASS, with the kit's DRC clean, LVS matched and both planted faults caught. The merged netlist made a tone transient no slower than the schematic did: `top` at tt took 30 s on either (`signoff sim signoff/lna.toml top --corner tt`, with and without `--schematic`, on the first cut of the layout).

## Building it

`make layout` draws the core, adds EXTBlock over the rppd (`layout/extblock.py`, since Magic writes none and reads the resistor back only where the layer lies in its own cell), extracts it with Magic from a flattened copy (`layout/extract.tcl`), and merges each device's fingers into one instance (`layout/merge.tcl`). Magic writes every finger as its own device, 200 for M1 alone, which slowed a tone transient tenfold. The merged instance has the total w, the finger count as ng and the summed junction areas and perimeters, and because the kit's mismatch scales with a whole instance's area it keeps the right mismatch. The fingers stay merged for a second reason: the kit divides a device's outer fringe capacitance by ng, so one instance per device, as signoff's own extraction writes it, is the form the model is calibrated for, and 200 instances of one finger would carry 200 times M1's fringe.

## Two readings of the extraction

Magic extracts the wiring and its coupling to the devices' terminals, but not the gate overlap and contact-to-gate capacitance inside a transistor: its rules couple poly only to active, well and metal. The kit's MOS model adds its own estimate of that capacitance when `pre_layout=1`, its default, and leaves it out when `pre_layout=0`, which is what signoff's own extraction writes. On M1 the difference is large (Cgg 468 against 320 fF, Cgd 213 against 146 fF at its operating point), and the true value lies between the two. So the merge writes both readings of one extraction:

| Netlist | pre_layout | Holds |
|---|---|---|
| `build/layout/lna_core.bare.spice` | 0 | only what Magic extracted |
| `build/layout/lna_core.estimate.spice` | 1 | Magic's wiring plus the kit's overlap estimate |

The bias reference gets the same two netlists (`build/layout/lna_bias.bare.spice` and `lna_bias.estimate.spice`).

Neither reading is pessimistic for every figure, so both run. With the estimate, the larger Cgs lowers the gain, raises the NF, lowers the step's low end and moves the high-range input match. Without it, node x has less capacitance, so the negative conductance that the cascode's drain-to-x coupling gives the drain (about gm Cdx / Cx) is larger, and Rollett K, the step's high end and the low-range S11 come out worse. For example, at ff_cold the least high-range K is 2.30 bare and 2.55 with the estimate, while at ss_cold the high-range gain is 15.24 dB bare and 13.75 dB with the estimate. Every configuration that simulates the core names its netlist as `build/layout/lna_core.$reading.spice`, with `reading = "bare"` in its `[vars]` and the reading in its run name, and `make signoff` runs each of them with `-D reading=bare` and `-D reading=estimate`. Every row must hold on both.

## Planted faults

Two planted faults come with the layout. `tests/faults/steer_two_units.patch` draws M3 as two units in both views, which still passes LVS and takes the step to 9.59 to 10.63 dB (bare) and 9.27 to 10.22 dB (estimate), under 10.5 dB at three and four of the corners. `tests/faults/missing_ties.patch` draws the array's ties (the drain-gap lines and the ring) as metal only, which leaves M1's n+ up to 49 um from the nearest tie, the drivers' tie to the right of the array.

# Drawn bias reference

The bias reference (`lna_bias`) is drawn by its own Magic script, `layout/lna_bias.tcl`, in the same way as the core: cells from the kit's device generators, placed by coordinates and wired by hand. From the bottom it holds the two rppd resistors, the nMOS row of the trim, start-up and power-down devices, the beta-multiplier row and the pMOS row inside its n-well ring.

![The drawn bias reference](lna_bias.png)

*Generated from `build/layout/lna_bias.gds` by `$PYTHON_EXE layout/plot.py build/layout/lna_bias.gds doc/lna_bias.png`, with the same layers shown as for the core.*

## Floorplan

The resistors are turned to run along x at the foot of the block, Xdegen (2 by 27.7 um) with a dummy of its own size on each side and above them Xtrim_res (0.5 by 55 um) with its own pair of dummies. Both dummy heads of every dummy go to vss, and each resistor's vss head is on the left, next to the substrate ring.

The lower nMOS row holds the shift diode (two units of two 8 um fingers) and Xtrim on one shift gate bar, then Xsense, Xkick and the five devices whose gate is pd (the clamps on start, nbias and shift, the iout discharge and the pd inverter's nMOS) on one metal 1 pd line. The pd inverter's pMOS, Xpbias_off and the 8 um long Xpullup sit at the right end of the pMOS row, inside the same well.

Between the rows run two routing channels. Each net has its own metal 3 track across a channel, and every contact reaches its net's track by a metal 2 stub, so a stub crosses other tracks without touching them. A row's stubs into a channel end on tracks of their own (the pMOS row on the upper tracks of channel A, the beta-multiplier row on the lower ones), so stubs from the two sides never meet. Metal 4 columns at the right edge join each net's tracks in both channels, and two more columns take degen and trim down to their resistors.

| Pin | Layer | Where |
|---|---|---|
| `vdd` | Metal1 | n-well ring |
| `vss` | Metal1 | substrate ring |
| `pd` | Metal4 | column at the right edge |
| `iout` | Metal4 | column at the right edge |

The inner nets that benches probe (nbias, pbias, shift) and the others of the reference (start, pdb, degen, trim) are labelled on their tracks.

## Matching

The beta multiplier's 1:4 pair is one row of two-finger units of 8 by 1 um, in the order Xwide, Xwide, Xdiode, Xwide, Xwide, on one nbias gate bar and with a dummy unit tied to vss at each end. Both devices have their centroid in the middle of the row, so the ratio holds under a linear gradient along it, and every active finger has a neighbour on both sides.

The pMOS load, mirror, shift mirror and output share one diffusion of 41 fingers of 8 by 0.5 um under one pbias gate bar. Each unit has vdd on its outer contacts and its drain in the middle, so any unit can belong to any device. From the left the units run Xout four times, Xmirror, Xout four times, Xload twice, Xout four times, Xmirror and Xout four times, so Xload, Xmirror and Xout share the row's middle as centroid and the output units surround the load's. Xshift_mirror is a single finger, which cannot take the middle of a unit, so it starts the row beside the left dummy. Its ratio sets only the trim current, a quarter of the load's. A dummy unit tied to vdd ends the row at both sides.

An n-well ring of n+ ties on vdd surrounds the pMOS, and a substrate ring on vss surrounds the block, with a tie line under each nMOS row. The worst LU.b distance of the block is 8.8 um (`make rules`).

## Figures

The figures come from `signoff run signoff/lna_bias.toml -j 2 -D reading=bare` and `-D reading=estimate` (signoff 1.6c, 2026-12-24) at commit 51813cc, with the merge's device counts from `make layout` at the same commit.

| Figure | Value |
|---|---|
| Area (`lna_bias.area_um2`) | 3,944 um² (LEF size 66.86 by 59.36 um) |
| Devices in Magic's extraction | 75 MOS fingers (8 of them dummies), 6 rppd (4 of them dummies) |
| Devices after merging fingers | 18 MOS, 6 rppd (the 4 dummies with both heads on vss) |
| Wiring capacitance (`lna_bias.wiring_fF`) | 350 fF |

The kit's DRC found no errors, LVS matched and the LEF check passed in both runs. The restart after power-down (`bias.restart_us`, output current within 2% of its final value from the falling edge of pd, the reference alone with the core's replica as its load):

| Reading | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bare, restart (us), at most 10 | 0.099 | 0.149 | 0.151 | 0.069 |
| estimate, restart (us), at most 10 | 0.110 | 0.163 | 0.165 | 0.076 |

`make layout` builds both blocks side by side in `build/layout.new` and moves the folder in whole. For each block it draws the GDS, adds EXTBlock, extracts and merges as for the core, and writes a LEF abstract (`layout/lef.tcl`). A GDS read back into Magic has labels but no ports, so the LEF script makes ports of the schematic's pins only and leaves the inner labels as labels. The three planted faults of the reference (a strong start-up pull-up, a start-up that never fires, a power-down that leaves the reference running) each patch the schematic and the Magic script alike, so the faulty block still passes LVS. The dead start-up fails `bias_restart` here, since at ss_cold and ff_cold the reference does not come back from the zero-current state after power-down.
