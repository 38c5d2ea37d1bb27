# The first pins at the edges put resistance on g and on the replica's source

The first resistance extraction of the core, Magic's `extresist` lumped as `make rc-check` now does it, was run on the first drawing with every pin at the block's edge (revision 25ca6a4, 2026-12-24). It found 3.6 ohm from the g pin to M1's gates and 12.3 ohm from the vss pin to the replica's sources, against 1.6 and 5.0 ohm in the previous drawing, where the g and vss ports were labels in the middle of the g column and on the left ring.

The g pin sat at the bottom of its 50 um metal 3 column, so M1's gates reached it along half the column's length. The vss pin was fed from the left ring through a stack of three cuts on each of four vias, about 12 ohm at Magic's 9 ohm a cut, and the replica's strips reached the tie through one via 1 cut each.

g's pin now leaves its column at the middle on metal 4, 9 um wide, and vss's pin leaves the left ring where the replica's tie meets it, through 28 cuts on each via. The tie is as wide as its gap allows and each of the replica's vss strips reaches it through three cuts. The same extraction now gives 1.9 ohm on g and 4.4 ohm on the replica's source, 1.6 mV at its current (the note on the core's wiring resistance).
