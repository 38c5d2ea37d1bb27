# The first extraction of the drawn core lost the gate feed

Our own extraction of the core (`layout/extract.tcl`, Magic reading the GDS that `layout/lna_core.tcl` writes) came out without the 13.3 kohm rppd gate feed, so iref and g were no longer joined, while `signoff extract` found the resistor in the same layout.

Magic writes an rppd to GDS without its EXTBlock layer (111/0), and on reading a GDS it makes a resistor only where POLYRES, EXTBlock, SBLK and pSD overlap within one cell. We first added EXTBlock to the top cell, over the resistor. signoff flattens the GDS before Magic reads it, so it saw the resistor, but our script reads the GDS with its hierarchy, and the resistor's own cell still had no EXTBlock. A mask hint (the `MASKHINTS_EXTBLOCK` property) did not survive into the GDS either.

`layout/extblock.py` now adds EXTBlock inside each cell that holds a resistor body: the body and its poly heads, grown by 0.18 um, as the kit's Magic rule would draw it. Both extractions now find the rppd (`make layout`, then `signoff run signoff/lna_core.toml --only lvs`, 2026-12-24).

The same run lost a net name: the label gcasm sat over metal 2 that only the generated pMOS cell held, and Magic dropped it on reading the GDS hierarchically. Each inner-net label now has a piece of metal of its own in the top cell under it.
