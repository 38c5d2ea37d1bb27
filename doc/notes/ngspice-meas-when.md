# ngspice crashes on `meas sp ... when`

A scratch S-parameter deck that located the S11 minimum with `meas sp fmin when s11=s11min` ended in a segmentation fault, with no message, in ngspice 45. `meas sp ... find ... at=` and `meas sp ... min` work. A vector named like a node (`g`) in a `meas` line also crashed it.

The benches now write the S-parameters to raw files and the band-worst and frequency look-ups are done by the Tcl measurement package, which fails loudly when it cannot compute a figure.
