# Drawn core

The core (`lna_core`) is drawn by one Magic script, `layout/lna_core.tcl`, which places cells from the kit's device generators and wires them. The transistor array sits in the lower left, the cascode gate drivers, the gate feed and the replica's filter cap to its right, the gate-source cap to its left, and the eight decoupling caps of the cascode gates above everything.

![The drawn core](lna_core.png)

*Generated from `build/layout/lna_core.gds` by `$PYTHON_EXE layout/plot.py build/layout/lna_core.gds doc/lna_core.png` (KLayout's LayoutView, with diffusion, poly, metals and MIM shown). The core is 109.5 by 109.6 um.*

## Array

M1 and the cascodes share their diffusion. Each row is one strip of two-finger units of 2 um fingers: an M1 unit (x s x) and a cascode unit (x drain x) overlap on their outer x contacts, so every drain finger of M1 ends in a diffusion that it shares with a cascode finger or with another M1 finger. The x contacts are still joined by metal, because in the high range the current of M1's fingers in the M3 rows has to reach M2.

There are eight rows, each with one cascode half-unit (40 fingers, 80 um) and 24 or 26 of M1's fingers spread evenly and symmetrically among them. From the bottom the half-units run M3 M3 M3 M2 M2 M3 M3 M3, so M2 and M3 share one centroid and the 1:3 ratio holds under a linear gradient in either direction. A two-finger dummy tied to vss ends each row at both sides. The replica (8 fingers) sits at the right end of the fourth row, between two dummies, with the same finger and the same gate side as M1's units.

Rows face each other in pairs. A source gap (2.5 um) holds the s bus and both rows' g bars, and a drain gap (3 um) holds the drain bus, the cascode gate bars and a substrate tie. With a tie in every drain gap and a ring around the array, every part of M1's n+ lies within 3.3 um of a tie (`flow/layout_rules.py`, worst LU.b distance of the whole core).

## Wiring

The RF nets run wide and short, on several layers in parallel. Metal 4 columns over the array join each net's rows and gaps, five per net, each 1 um wide. At M1's 8 mA that is under 2 mA a column, and we sized the wiring at about 1 mA per um of width as our own margin.

| Net | Wiring |
|---|---|
| x | a 0.8 um metal 3 strap over each row, five metal 4 columns |
| s | a 2 um bus on metal 2 and 3 in each source gap, five columns, a 2 um metal 5 bar above the array, into which the gate-source cap's bottom plate merges |
| d | a 2.5 um bus on metal 2 and 3 in the M2 rows' drain gap, five columns, a 2 um metal 5 bar above the array |
| vdd | buses in the other drain gaps, five columns, a metal 5 bar below the array |
| g | 0.6 um metal 1 bars beside each row, joined at the left into a metal 3 column, and a metal 5 line under the array to the gate feed |
| gsteer, gcas | metal 1 bars joined at the right, a metal 3 column for gsteer and a metal 4 riser for gcas, top metal 1 to the caps |

The vias on the x contacts and on the cascode drains are short, and placed apart, to keep the coupling from M2's drain to x small. That coupling sets the high-range stability of the whole IP, as the design note "The drawn cascode's drain-to-x coupling breaks high-range stability" explains.

## Periphery

The gsteer driver is three NOR stages and the gcas driver one, each a stacked pair of 10 um pMOS over two 4 um nMOS, with the mode inverter between them and a shared well tie and substrate tie. The 13.3 kohm rppd feed runs from iref down to g below the drivers, with the power-down pull-down at its foot. The decoupling caps are drawn as the schematic's pairs of 25.8 um caps, since the generator stops at 30 um: their bottom plates form one vss sheet and their top plates are bridged per net on top metal 1.

## Figures

The figures below come from the same run as the gain step.

| Figure | Value |
|---|---|
| Area (`lna_core.area_um2`) | 12,004 um² |
| Devices in Magic's extraction | 589 MOS fingers (34 of them dummies), 10 MIM caps, 1 rppd |
| Devices after merging fingers | 15 MOS, 10 MIM caps, 1 rppd |
| Wiring capacitance (`lna_core.wiring_fF`) | 767 fF |
| Capacitance on x | 350 fF, of which 145 fF to s, 121 fF to vdd and 38 fF to d |

The gain step on the extracted core, from `signoff run signoff/lna_core.toml` (signoff 1.6c, 2026-12-24) in a clean clone of commit 7c94708 run by `.ci/run`:

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Gain step (dB), 10.5 to 13.5 | 11.80 | 11.38 | 11.31 | 12.07 |

The kit's DRC found no errors and LVS matched in the same run. The merged netlist made a tone transient no slower than the schematic did: `top` at tt took 30 s on either (`signoff sim signoff/lna.toml top --corner tt`, with and without `--schematic`, 2026-12-24).

## Building it

`make layout` draws the core, adds EXTBlock over the rppd (`layout/extblock.py`, since Magic writes none and reads the resistor back only where the layer lies in its own cell), extracts it with Magic from a flattened copy (`layout/extract.tcl`), and merges each device's fingers into one instance (`layout/merge.tcl`). Magic writes every finger as its own device, 200 for M1 alone, which slowed a tone transient tenfold. The merged instance has the total w, the finger count as ng and the summed junction areas and perimeters, and because the kit's mismatch scales with a whole instance's area it keeps the right mismatch. signoff simulates `build/layout/lna_core.merged.spice`, checks that it matches the schematic and that it holds Magic's capacitance.

Two planted faults come with the layout. `tests/faults/steer_two_units.patch` draws M3 as two units in both views, which still passes LVS and takes the step to 9.2 to 9.9 dB. `tests/faults/missing_ties.patch` draws the array's ties (the drain-gap lines and the ring) as metal only, which leaves M1's n+ up to 49 um from the nearest tie, the drivers' tie to the right of the array.
