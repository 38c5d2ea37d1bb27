# Verilator traps met on the model views

Three things in Verilator 5.046 changed how the model views are written.

**$realtime inside a product.** The views take the time of a pin edge as `$realtime` in picoseconds times 1e-12. Under Verilator the product `$realtime * 1.0e-12` used the time rounded to whole picoseconds, while `$display` of `$realtime` at the same instant printed the fraction. A mode edge at 20010.1 ps was taken at 20010 ps, and the mode-edge test differed from Icarus by 4e-7 V right after each edge. The views now copy `$realtime` into a `real` variable before they scale it, which gives the same times as Icarus. Only the product rounds: a fractional delay such as `#12.5` is kept to the femtosecond.

**Comments that start with "verilator".** A comment whose first word is "Verilator" is read as a pragma, and an unknown one stops the build (`BADVLTPRAGMA`). Comments in the views never begin with the tool's name.

**Two states.** Verilator reads an X or Z as 0 or 1, so the views' warnings on unknown pins never fire there. The test of those warnings runs under Icarus alone, and no testbench gives Verilator a Z.

The standard `$dist_normal` gives a different sequence in Icarus and in Verilator for the same seed. The views draw their noise from their own generator instead, so the tests give equal figures under both simulators.
