# CI time

## Failure

With the specified 1:3 ratio restored, the envelope view's band parameters and the new model tests, the clean-clone CI run (`.ci/run`, empty HOME, 8 cores) of revision 4f63d49 took 22.6 minutes, against 15 allowed. The processes of the run used about 155 minutes of CPU between them, so no ordering of the jobs could have brought it under 19 minutes.

## Cause

Timed one bench at a time at tt on the bare reading (`signoff sim signoff/lna.toml BENCH --corner tt`, `/usr/bin/time`, 2026-12-24):

| Where | CPU a run | Runs in one CI |
| --- | --- | --- |
| model bench (transistor runs 140 s, Icarus 65 s) | 215 s a corner | 24: four corners in the spec and in each of two planted faults, on both readings |
| `settle` | 149 s a corner | 8 |
| `ctrl_sim` (the controller bench around the carrier view at 50 ps) | 127 s | 4: the spec and the short-hold fault, on both readings |
| `top` | 60 s a corner | 8 |
| model tests, 43 Verilator builds of about 31 s each | 1570 s in all | 1 |

The model bench was more than half of the run. Both of its planted faults (`steer_two_units_model`, failing `model_step`, and `fault_model_emf`, failing `model_high`) need only the model's gain, yet each re-ran the whole bench at four corners on one core: the edge and power-down fits, the model's own noise runs of 200000 samples, its edges and its two-tone.

## Fix

- The model bench is split in two. `model` keeps the rows that the faults aim at (`model_high`, `model_low` and `model_step`): `sp`, `noise` and the two ramp references, and the model's gain over 120 ns. `model_fit` fits the edges and the restart, writes the corner's package and holds the committed one to it (`model_package`), and runs the model's noise (`model_nf`), settling and two-tone. The figures of both are those of the bench before the split at tt (err_high_db 0.0223 dB, step_db 12.3254 dB), and a fault run of `model` costs 49 s of CPU a corner instead of 185 s.
- The tone in the ramp references and in `top` lasts 70 ns instead of 140 ns, read over 50 ns (122 periods) from 20 ns after it starts. The tone costs most of each run's steps (27 of 30 s in a reference run); at tt the gain moved by 0.0003 dB.
- The `settle` bench's edges lie 250 ns apart instead of 500 ns, and the run stops at 800 ns instead of 1300 ns. The gate's kick of about 2.3 mV decays to 0.46 mV in 250 ns at tt; the settling times at tt are unchanged (5.902 and 0.984 ns) and the kick into the high range reads 2.392 instead of 2.381 mV.
- The controller bench drives the envelope view at its default band, 1.6 s instead of 127 s, with the same 54 failed checks under the planted short hold.
- The model tests' Verilator builds share the compile of Verilator's runtime through ccache: 890 s of CPU for the model tests instead of 1570 s.
- The model bench's Icarus runs go three at a time, as its ngspice runs do.

The clean-clone CI run of revision 302fef9 took 13.4 minutes (805 s for `.ci/run`), with all six signoff runs ending in SIGNOFF PASS and every planted fault caught on both readings.
