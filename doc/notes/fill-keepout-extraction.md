# The fill keep-out broke LVS and the extraction

The kit's fill keep-out is datatype 23 of each layer that the fill fills. Magic reads these layers as obstruction types (`obsactive`, `obspoly`, `obsm1` and so on), and the first cut drew them into the core's GDS before its extraction, as rectangles over the array and the d and s bars (a working copy before revision 523ea41, with the keep-out in `layout/extblock.py`, 2026-12-24).

Two things went wrong. signoff's LVS, which reads a flattened copy of the GDS, found 718 transistors in 726 nets against 10 devices in 14 nets, because on the plane that holds diffusion, poly and their contacts Magic paints `obsactive` and `obspoly` over whatever lies there, and the devices and poly contacts under the rectangles were lost. Taking the drawn Activ and GatPoly out of their own keep-out brought LVS back, since fill cannot land on them in any case. The capacitance still collapsed: with the keep-out drawn, our extraction of the core gave 7 fF from x to s instead of 154 fF, and 19 fF from g to vss instead of 42 fF, because the metal obstruction types sit on the metals' planes and Magic then finds no field between the wires.

The keep-out is now drawn by `layout/keepout.py` once the core is extracted, so the netlists that the benches simulate hold the full wiring capacitance. signoff's own extraction of the released GDS still reads the keep-out, and finds 258 fF of wiring instead of 603 fF without it, which lowers the floor of its `pex` check. That is written in the pending list, and the `lef` test suite checks that the released GDS less its keep-out extracts to exactly the netlist's wiring.
