# rppd makes thermal noise in .noise

Before trusting an NF that includes the 13.3 kohm rppd gate feed, we checked that the kit's rppd model is noisy in ngspice's `.noise`. One rppd (w 0.5 um, l 26 um, typical resistor corner, 27 C) was driven from a source and read open-circuit through a noiseless 1 Gohm load.

| Quantity | Value |
|---|---|
| DC resistance | 13343 ohm |
| sqrt(4kTR) at 300.15 K | 14.872 nV/sqrt(Hz) |
| `.noise` output, 1 to 3 MHz | 14.872 nV/sqrt(Hz) |
| `.noise` output, 1 GHz | 14.787 nV/sqrt(Hz) |

The model's thermal noise matches 4kT/R at low frequency. At 1 GHz it is 0.6 % lower because the model's own parasitic capacitance starts to shunt it. The check was a one-off scratch run on 2026-12-23 and is not part of CI.
