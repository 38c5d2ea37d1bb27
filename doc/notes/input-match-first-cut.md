# Input match of the first cut was off frequency

With the plan's first values (Lg 5.35 nH, Ls 0.35 nH, 0.8 pF at the gate), S11 at tt reached only -11.8 dB, at 2.2 GHz, and read -9.6 dB at 2.48 GHz. The input impedance at 2.44 GHz was 26.7 + j13.4 ohm.

The real part is the effective fT of M1 times Ls. M1 at 400 um and about 8 mA, with the 0.34 pF gate-source top-up, gives an effective fT near 12 GHz rather than the 23 GHz that Ls = 0.35 nH assumes, so the real part came out at half of 50 ohm. The positive reactance meant the series inductance was too large for 2.44 GHz.

We raised Ls to 0.65 nH, which brings the real part to about 40 ohm in the high range and 48 ohm in the low range, and lowered Lg to 4.6 nH to bring the resonance back to 2.44 GHz. S11 is now -17.0 dB or better across 2.40 to 2.48 GHz in both ranges at tt (scratch sweep of Ls and Lg at tt, 2026-12-23). Note that the lower Lg also takes 0.1 dB of noise off the Lg loss term.
