# Single-tone compression and the model's saturation

The `sat` bench drives a single 2.44 GHz tone from 50 ohm into the whole IP at tt, seven levels a range: -40, -16, -12, -9, -6, -3 and 0 dBm available in the high range, -40, -12, -6, -3, -1, 1 and 3.5 dBm in the low range. Each level is a 40 ns transient from the DC point with the tone starting at 2 ns, read over 61 periods from 15 ns. The post takes the small-signal gain at -40 dBm, interpolates the input 1 dB compression point in dB, and reads the saturated output 5 dB past it. It fails when a range never compresses by 1 dB, when the sweep ends short of 5 dB past compression, when the output moves by more than 0.05 dB between the window's two halves, or below 60 points a period. At tt on the bare reading it takes 1 min 40 s on one core.

| Figure | High range | Low range |
|---|---|---|
| Small-signal gain from the transient | 15.40 dB | 3.61 dB |
| Input 1 dB compression point | -9.82 dBm | -2.73 dBm |
| Output at that point | 4.58 dBm | -0.12 dBm |
| Saturated output, 5 dB past compression | 6.98 dBm | 2.80 dBm |

These are from `signoff sim signoff/lna.toml sat --corner tt --samples 0 -j 1` on the drawn core before its retune. On the estimate reading (`-D reading=estimate`) the same bench gave -8.74 and -1.90 dBm of input compression and 6.94 and 2.89 dBm of saturated output, so the low range's sweep ends only 0.4 dB past the level that it must reach there. `make model-sat` writes the saturated outputs into `model/lna_model_sat.sv` and the sweep into `model/lna_model_sweep.txt`.

## Saturation in the two views

Saturation is defined once, as the output fundamental above. The carrier view clips its cubic at pi/4 of that fundamental's peak, because a hard-clipped tone has 4/pi of the clip level as its fundamental. The envelope view does not clamp its envelope at the saturated output. It applies, above the knee where the carrier's clipped cubic goes flat, the fundamental of that same nonlinearity (its describing function), so the two views give one curve over the sweep and not only the same end point. A clamp of the envelope would have been up to 1.07 dB above the carrier view near the knee, where a clipped tone still has less than 4/pi of its clip as fundamental.

Against the transistors' sweep, both views stay within 0.36 dB up to saturation, taken as the levels whose small-signal output does not pass the saturated output (the high range's largest error is +0.35 dB at -9 dBm, where the transistors already compress more softly than a cubic and clip). Past saturation the transistors keep gaining slowly and the model does not: 0.30, 0.79 and 1.21 dB under at -6, -3 and 0 dBm in the high range, 0.27 and 1.05 dB under at 1 and 3.5 dBm in the low range. The views' test (`tests/model/views.test`) prints every level.

In the low range the cubic's own peak (a1 A/3 at an IIP3 peak of A, 0.358 V) lies only just above the clip (0.343 V). Should a retune bring the saturated output above the cubic's peak, the cubic would flatten first and the views would saturate under it. Both views warn at time zero when that happens.

## Failures on the way

The first sweep ran at TMAX 1 ns with trtol 0.3, as the top bench does. At small levels the step control gave only 28 to 39 points a period, because the tone is small against the node voltages that reltol weighs, and the small-signal gain read 15.17 dB against 15.42 dB from `.sp`. The bench now caps its step at 5 ps, which gives 82 points a period, and trtol adds points where the harmonics of a compressed tone need them.

The first low-range sweep went to 4.5 dBm. There the output moved by 0.062 dB within the window, because the gate rectifies the large tone and its DC point climbs (at +5 dBm by tens of mV within 60 ns in both ranges). A run of 70 ns at 4.0 dBm showed no end to it: the output rose by 0.05 dB every 12 ns from 15 to 63 ns. The low range now stops at 3.5 dBm, 6.2 dB past its compression point on the bare reading, and the drift check makes such a level fail instead of giving a figure that depends on the window. The same behaviour sets the maximum input of 0 dBm that the datasheet text states.

## Convergence in step

One run outside CI at a fixed 2.5 ps ceiling (`signoff sim signoff/lna.toml sat --corner tt --samples 0 -j 1 --at tmax=2.5p`, 164 points a period at the least) moved every output of the sweep by 0.012 dB or less, the compression points by 0.02 dB (-9.84 and -2.75 dBm) and the saturated outputs by 0.01 dB (6.975 and 2.787 dBm).
