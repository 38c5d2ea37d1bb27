# Slips in redrawing the core's replica and columns

Three slips came up while the replica was split into two islands in the M2 rows and the metal 4 columns were widened. Each was found by `make layout` or by `signoff run signoff/lna_core.toml --only drc,lvs` before any bench ran.

The first build merged into 17 transistors instead of 15, because the replica came out as three devices, each with a source of its own. The islands' vss strips reached the drain gap's tie through a via1 drawn 0.20 by 0.19 um, and Magic wrote no cut for it, with no message in its log. The same via at 0.20 by 0.20 um connects, so every via in the script is now drawn at least 0.2 um on each side. The merge's count of instances is the quickest sign of such an open, since one open finger makes a device of its own.

The kit's DRC then flagged four metal 2 pads of 0.135 um² under its minimum area of 0.144 um² (M2.d). They were the landing pads of the via stacks where the gcas bars hop over the islands on metal 3. The stacks are now 0.24 um wide instead of 0.2 um.

After the columns were put in groups of x, s, vdd, d and vdd, one d column lay across the edge of the hole that the d bus leaves over the islands, and its via to the bus came within 0.16 um of a gcas jumper on metal 3 (M3.b). A d column's vias in that gap now stop 0.3 um short of the hole.
