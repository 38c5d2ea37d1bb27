# Bias current at the slow cold corner

A plain constant-gm cell set to 360 uA at tt gave only 0.59 to 0.62 of that at ss_cold (1.08 V, -40 C, worst-case resistors). The three losses multiply: about 0.77 from the cold, 0.87 from the resistor corner and 0.94 from the low supply. Changing the inversion level, the 1:4 ratio or the channel length barely moved it.

A resistor placed across the diode device of the beta multiplier trims the wrong way, since it starves that device. Below about 26 kohm it also created a second, stable state at 113 uA.

We added a trim branch instead. A follower puts about nbias across a 28 kohm rppd and takes that current (about 12 uA at tt) through the pMOS load. It is a threshold-over-resistor current, so it grows as the die gets colder, and it makes up about a quarter of the load current at tt. iout is now 264 uA at ss_cold against 360 uA at tt (bias block deck, four corners and two crossings, 2026-12-23).

A supply sensitivity of about 5 % is left in. An nMOS cascode on the wide device cut it to 2 % but left the cascode 20 to 50 mV from triode at 1.08 V with slow thresholds, so it was dropped.
