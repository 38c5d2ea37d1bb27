# Two operating points between the DC and the transient solution

An early version of the bias reference gave 14.8 mA of supply current in the DC operating point but settled at 7.2 mA in a transient from a 1 us supply ramp. The S-parameter and noise benches start from the DC point, so they judged a circuit that the real start-up never reaches (17.7 dB gain at tt in `sp` against 15.4 dB in `top`).

The start-up pull-up overpowered its sense device once the beta multiplier's pair sat in weak inversion, so the kick transistor kept feeding current into the running loop. The DC solver found that state, the ramp did not.

The pull-up was made weaker (0.15/8 um) and the sense device stronger (4/0.5 um). The start-up now holds its node at 3 to 4 mV once the loop runs, the kick device is off at every corner, and a DC sweep of nbias finds one operating point per corner.

An earlier version of this note put the 0.22 dB left between `top` (14.49 dB) and `sp` (14.71 dB) at tt down to the bias. That was wrong. The gap came from the transient's step: at a 20 ps ceiling the 2.44 GHz tone got about 28 points a period and gear integration damped it. With the step controlled by trtol during the tone, `top` agrees with `sp` within 0.02 dB at tt, so the ramp and the DC point reach the same bias. The time-step note has the runs.
