# The model's compression

Both views used to compress through a cubic whose coefficient came from the two-tone IIP3. The carrier view clipped it at pi/4 of the saturated output's peak, and the envelope view applied the describing function of that clipped cubic. A cubic loses 1 dB of gain 9.6 dB below its IIP3, but the transistors lose it 11.7 dB below (high range) and 10.7 dB below (low range), because fifth-order terms add to the third-order one well before compression (`doc/notes/model-iip3-level.md`). So the model's input compression point lay 1.5 dB (high) and 1.1 dB (low) above the transistors'.

## First attempt: a fifth-order term

We added a term a5 x^5 to the carrier view's polynomial and solved a3 and a5 so that two tones at -27 dBm gave back the IIP3 package and the gain fell by 1 dB at the transistors' compression point. With the a5 that this needs (about 3.8e4 in the high range), the polynomial peaks at 0.07 V in and 0.44 V out, under the saturated output's 0.54 V peak. Held at that peak, the output 5 dB past compression lay 1.3 to 1.5 dB under the saturated output whatever the clip, so no clip level met both figures. A memoryless polynomial with a hold saturates far harder than the transistors, whose output still rises by 0.3 dB for each dB of input 5 dB past compression.

## The fix: a gain set by the envelope

Each view now scales its input by a gain that depends on the input's envelope of peak r:

    g(r) = a1 (1 + alpha r^2 + beta r^4)^-q

up to 5 dB past the compression point, with the output held at the saturated output beyond. For a given q, the 1 dB point and the saturated output are two linear equations in alpha and beta. Below some q0 alpha turns negative (an expanding cubic term). Above q0 the two-tone IIP3 falls monotonically from infinity as q grows, so q is found by bisection on it, with the two-tone evaluated from 64 points of the beat envelope. The views do this at time zero from the packages' figures, so no generated coefficient can go stale against them.

The envelope view applies g to the complex input. The carrier view needs the envelope of its real input, and reads it as x(t - d)^2 - x(t) x(t - 2 d) with d the whole number of samples nearest a quarter period (4 samples at 25 ps). For a single tone this equals its squared peak times sin^2(2 pi f d), constant in time, so the reading has no ripple at twice the carrier and is exact after dividing by sin^2 at 2.44 GHz (a tone at 2.48 GHz reads 0.005 dB off at 25 ps). The envelope is read at the same instant as each range's delayed input, so the least phase delay is now the larger of 2 samples and d.

Since the carrier view only scales its input, a saturated tone has no harmonics in it. The old clip aliased the 7th harmonic of a 2.48 GHz tone to 1.3 MHz beside it at 50.4 ps, at -20.7 dBc. Now the whole residual beside such a tone, 8 dB past compression at 50.4 ps, is -105.7 dBc (`tests/model/compression.test`). A step or spike at `rf_in` has no envelope in this reading, so each range's output is bounded at 1.5 times its saturated peak.

Against the committed sweep at tt on the bare reading, both views now lie within 0.06 dB of the transistors up to saturation (where the small-signal output would reach the saturated output), and within 0.15 dB up to -8 dBm in the high range and 0 dBm in the low range (`tests/model/views.test`). At the sweep's top (-7 and 2 dBm) they lie 0.43 and 0.59 dB under it, because the output is held at the saturated output while the transistors' still rises. Their input compression points lie within 0.002 dB of the transistors' on both readings (`tests/model/compression.test`). Two -30 dBm blockers give a third-order product 1.7 dB under that of a pure cubic with the same IIP3 at -27 dBm, in the direction of the transistors' level-dependent IIP3.

## Failures on the way

The sweep of seven levels had no point between -16 and -12 dBm in the high range, and the compression point interpolated linearly across that gap read -13.80 dBm. With a point every 1 dB it reads -13.47 dBm (bare), so the old figure was 0.33 dB low, more than the model may now stray. The low range's moved from -4.80 to -4.56 dBm.

The two readings' compression points differ by 1.1 dB (high) and 0.9 dB (low), so one set of compression figures cannot serve both. A single package holding both readings' figures failed `verilator --lint-only -Wall` with UNUSEDPARAM on the other reading's, so each reading has its own package, `model/lna_model_sat_READING.sv`, as each has its own IIP3 package. A corner package names both of its reading's packages, and Icarus needs them listed before it.

In the first test of NaN inputs, Icarus 13 refused `$bitstoreal` in the value of a `localparam real` ("Unable to evaluate real parameter"). The testbench now keeps the bit patterns as 64-bit localparams and converts them where it assigns them.

The known parameters of the tests first set the high range's saturated output 2.8 dB under its small-signal output 5 dB past compression. No q above q0 then reaches an IIP3 of -5 dBm, because the curve is too soft for that compression point, and the view warned and gave -5.64 dBm. The case now compresses by 3.3 dB there, as the transistors do (3.26 dB in the high range on the bare reading).
