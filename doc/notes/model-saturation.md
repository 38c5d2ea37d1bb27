# Single-tone compression and the model's saturation

The `sat` bench drives a single 2.44 GHz tone from 50 ohm into the whole IP at tt. It runs -40 dBm available for the small-signal gain, then every 1 dB from -19 to -7 dBm in the high range and from -10 to 2 dBm in the low range, 5 dB either side of the input compression point on both readings. Each level is a 20 ns transient from the DC point with the tone starting at 2 ns, read over 36 periods from 5 ns. The post takes the small-signal gain at -40 dBm, interpolates the input 1 dB compression point in dB, and reads the saturated output 5 dB past it. It fails when a range never compresses by 1 dB, when the sweep starts less than 5 dB under or ends less than 5 dB past the compression point, when the output moves by more than 0.03 dB between the window's two halves of 18 periods (the 0.05 dB over 30 periods of the longer window before), or below 60 points a period. It reads its reading's committed figures from `model/lna_model_sat_READING.sv` for the `sat_package` row.

| Figure | High, bare | Low, bare | High, estimate | Low, estimate |
|---|---|---|---|---|
| Small-signal gain from the transient | 16.48 dB | 4.12 dB | 15.02 dB | 3.17 dB |
| Input 1 dB compression point | -13.47 dBm | -4.56 dBm | -12.39 dBm | -3.61 dBm |
| Saturated output, 5 dB past compression | 4.75 dBm | 1.23 dBm | 4.53 dBm | 1.27 dBm |

These are from `make model-sat` (`signoff sim signoff/lna.toml sat --corner tt --samples 0 -j 1 -D reading=READING`, both readings side by side). Each reading's run took about 2 minutes, of which ngspice took 1 min 55 s, on a machine shared with other runs.

## Why the window is shorter

Twice as many levels in the old window of 40 ns would have taken over 4 minutes a reading. A run of 80 ns at -40, -14 and -8 dBm (high range) and -40, -5 and 2 dBm (low range), read over 12 periods every 2.5 ns, showed that the output settles within 0.01 dB of its level at 50 ns by 5 ns, 3 ns after the tone starts. The largest drift was at 2 dBm in the low range, 0.009 dB over 60 ns. So each run now stops at 20 ns.

## Saturation in the two views

The views now follow the whole compression curve and hold the output at the saturated output 5 dB past the compression point (`doc/notes/model-compression.md`). The earlier views clipped a cubic in the carrier view and applied its describing function in the envelope view, and lay up to 0.36 dB from the transistors' curve up to saturation.

## Failures on the way

The first sweep ran at TMAX 1 ns with trtol 0.3, as the top bench does. At small levels the step control gave only 28 to 39 points a period, because the tone is small against the node voltages that reltol weighs, and the small-signal gain read 15.17 dB against 15.42 dB from `.sp`. The bench now caps its step at 5 ps, which gives 82 points a period, and trtol adds points where the harmonics of a compressed tone need them.

The first low-range sweep of the old bench went to 4.5 dBm. There the output moved by 0.062 dB within the window, because the gate rectifies the large tone and its DC point climbs (at +5 dBm by tens of mV within 60 ns in both ranges). A run of 70 ns at 4.0 dBm showed no end to it: the output rose by 0.05 dB every 12 ns from 15 to 63 ns. The low range stopped at 3.5 dBm then, and stops at 2 dBm now, and the drift check makes such a level fail instead of giving a figure that depends on the window. The same behaviour sets the maximum input of 0 dBm that the datasheet text states.

## Convergence in step

With the sweep of 1 dB steps, one run a reading at a fixed 2.5 ps ceiling (`signoff sim signoff/lna.toml sat --corner tt --samples 0 -j 1 -D reading=READING --at tmax=2.5p`, 164 points a period) moved every output of the sweep by 0.011 dB (bare) and 0.017 dB (estimate) or less. The compression points moved by 0.024 dB or less (-13.478 and -4.577 dBm bare, -12.408 and -3.638 dBm estimate) and the saturated outputs by 0.009 dB or less.

Before that, on the seven-level sweep, the same 2.5 ps run moved every output by 0.012 dB or less, the compression points by 0.02 dB and the saturated outputs by 0.01 dB.
