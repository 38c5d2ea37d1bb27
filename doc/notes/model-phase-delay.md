# Phase delays in the carrier view

The envelope view turns each range's output by the phase of S21 at 2.44 GHz. To step the phase alike in the carrier view, that phase becomes a delay of the input, between two samples and a carrier period plus two samples long, read from a history of `rf_in` by Lagrange interpolation. The noise is added after the delay, because an interpolating filter would lower it.

A four-point interpolation lost up to 0.067 dB of gain at a 50 ps sample period (8.2 samples a period), which is more than the noise test's 0.01 dB. Six points take the worst loss to 0.008 dB at 50 ps and 0.0001 dB at 25 ps. The noise test now allows 0.02 dB at 50 ps, and the longest sample period is 50.4 ps (8 samples a period at 2.48 GHz).

The first cut of the delays, a circular history read with a modulo at every tap, took the carrier view from 0.74 to 1.3 s per simulated microsecond in Icarus, and the controller bench, which drives it through its whole sequence, ran 3.3 minutes. It now runs 2.3 minutes. Each sample is now stored twice, one history length apart, so that a reading never wraps, and the six taps are one unrolled sum. That brought a 1 us run back to 0.94 s on an idle core.

The controller bench later moved to the envelope view (`lna_model_bb`, its default band), which has the same gains and edge timings at one sample every 4.17 ns. It read 127 s of CPU on the carrier view at 50 ps and reads 1.6 s on the envelope view, with the same 54 failed checks under the planted short hold (`tests/faults/short_hold.patch`) and a worst gain error of 0.102 dB against 0.200 dB at the edges with `ready` high (runs of `tclsh benches/ctrl_sim.tcl` on 2026-12-24).
