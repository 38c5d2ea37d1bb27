# Full-height d and s bars took Rollett K down

When the columns and bars were sized for the ff_cold currents, the d and s bars above the array were first drawn at their full height along the whole array, a 9 um d bar out to the right edge and a 9.5 um s bar above it out to the left edge, so that each carried at most 1 mA per um where all of its current flows. Every s column then ran under the whole d bar on metal 4 to reach the s bar. The least high-range K at ff_cold fell from 2.30 to 2.03 on the bare reading and from 2.55 to 2.28 with the estimate (`signoff sim signoff/lna.toml stab --corner ff_cold --samples 0 -D reading=READING`, on a working copy between revisions 9550bc9 and 523ea41, 2026-12-24).

The extraction showed the cause. Capacitance from d to s rose from 18.3 to 24.5 fF, while d to x moved by 0.2 fF, and most of the rise lay where the s columns crossed under the d bar, 86 um² of overlap against 37 um² with the earlier 4.4 um bars. As the note on the d and s columns found, capacitance from d to s returns through M1's gm as a negative conductance at the drain.

The fix follows the current. A bar needs its full height only where all of its current flows, so each bar grows by one 2.4 um step at every column that feeds it, d from left to right and s from right to left, and the two interlock in 10.2 um. An s column now passes under only the d bar's share of the columns to its left, 2.4, 4.8 and 7.2 um for the second to fourth group and none for the first. d to s came back to 18.5 fF, and the least high-range K at ff_cold is 2.31 bare and 2.54 with the estimate (the same runs at revision a031878). The core is 3.6 um taller than with the 4.4 um bars.
