# The model's settling after a mode edge

The datasheet said that the model settles as the transistors do, yet its settling came out about half a nanosecond faster than the `settle` bench's figure (5.90 ns into the low range at tt). Two things were behind it.

The larger is the measurement. The `settle` bench takes the envelope over windows of 4 periods (1.64 ns) and stamps each window with its end time, so its figure lies up to 4 periods after the moment at which the output enters the 1 dB band, by an amount that depends on where the windows fall against the edge. Read that way on the model bench's own edge run (edges at 60.05 and 160.05 ns, bare reading at tt), the transistors and the model both give 5.902 ns into the low range and 0.984 ns into the high range, and moving the windows by 0.1 ns moves both by the same 0.1 ns. With one-period amplitudes every period/8, the transistors enter the band 5.383 ns and 0.721 ns after the edges.

The smaller is the fit. The model bench fitted each edge's delay and time constant to the 10 % and 90 % points, while the 1 dB band lies at 96 % of the change into the low range and at 86 % into the high range. The transistors' tail is slower than first order, so the fit to 90 % settled 0.032 ns early into the high range (0.689 against 0.721 ns) and 0.022 ns late into the low range. The fit now takes the 10 % point and the point from which the output stays within 1 dB, which moved TO_HIGH_TAU from 0.175 to 0.209 ns and TO_LOW_TAU from 0.929 to 0.925 ns at tt. The model then settles at 5.382 and 0.739 ns against the transistors' 5.383 and 0.721 ns, and its 90 % points lie 0.039 ns early and 0.051 ns late.

The model bench now prints both settling times and their largest difference (`settle_gap_ns`) at every corner, from a noiseless run of the carrier view with the same edges.

The fit of the edges, the package check and the settling comparison later moved to a bench of their own, `model_fit` (`benches/model_fit.tcl`), and `model` keeps the gain against the transistors.
