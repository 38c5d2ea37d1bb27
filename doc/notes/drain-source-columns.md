# Wider d and s columns took Rollett K down through d-to-s coupling

The metal 4 columns over the array were widened so that the s and d wiring carries at most 1 mA per um of width (five 1 um columns per net carried about 1.5 mA each). The first cut of the wider wiring had four groups of x, s, d and vdd columns, 0.8, 2.2, 2.2 and 1.7 um wide with 0.3 um between them, and 4 um bars above and below the array. On that layout the least high-range K fell from 2.25 to 1.67 at ff_cold on the bare reading (`signoff sim signoff/lna.toml stab`, four corners, both readings, at the old L-match), while the gain and the step barely moved.

The extraction showed where. Capacitance from d to x stayed at 38 fF, but d to s rose from 23.6 to 36.4 fF, mostly between each d column and the s column 0.3 um beside it. Adding or taking away 12.8 fF between d and s in the simulated netlist moved K at ff_cold from 2.05 to 1.67 and back, so d to s matters for stability about as much as d to x does (the note on the drawn cascode's drain-to-x coupling): a drain voltage coupled into the degenerated source returns through M1's gm as a negative conductance at the drain.

The fix is in the order of the columns. Each group is now x, s, vdd, d, vdd (0.8, 2.1, 0.85, 2.1 and 0.85 um), so a d column has vdd on both sides and never runs beside s or x. d to s fell to 17.8 fF, under the 23.6 fF of the 1 um columns, and the least high-range K rose to 2.25 at the old L-match and 2.32 after centring (ff_cold, bare reading).
