# Datasheet text for the model views, compression and ready

This is text for the datasheet's sections on the controller, the figures and the real-number model. Its figures come from the runs named with them, on the drawn core as it stood before the retune (the packages name revisions 55b354a, 9d049c6 and 43a289c), and must be taken again once the packages are regenerated.

## Controller: when ready is valid

`ready` is combinational. It is decoded from the controller's registers and from the `gain_low` pin itself, so a change of `gain_low` drops it at once, and it can glitch while the registers and the pin change in the same clock cycle. Sample `ready` on the rising edge of `clk`, as the AGC samples every other output of the controller. When `rx_en` falls, `ready` falls just after the second rising edge of `clk` that follows, together with the rise of `pd` (checked in Icarus on `rtl/lna_ctrl.sv`).

The controller's slacks are signed off with a clock uncertainty of 0.3 ns for setup and 0.1 ns for hold in `flow/ctrl/lna_ctrl.sdc`, on top of the 5% derate.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (1.08 V, 125 C) | 6.10 ns | 0.38 ns |
| fast (1.32 V, -40 C) | 6.60 ns | 0.10 ns |

These come from `signoff sim signoff/lna.toml ctrl_flow --corner tt --samples 0 -j 1`, with no routing or antenna violation.

## Compression and maximum input

| Figure | High range | Low range | Unit |
|---|---|---|---|
| Input 1 dB compression point, available power | -9.82 | -2.73 | dBm |
| Output at that point | 4.58 | -0.12 | dBm |
| Saturated output (5 dB past input compression) | 6.98 | 2.80 | dBm |

The figures come from the `sat` bench at tt, on the bare reading of the extracted core: a single 2.44 GHz tone from 50 ohm, seven levels a range, each read over 61 periods after 15 ns (`signoff sim signoff/lna.toml sat --corner tt --samples 0 -j 1`). The transistors' output keeps rising slowly past the saturated output (8.05 dBm at 0 dBm in, high range).

The maximum input in operation is 0 dBm available in either range. Up to it the gate's DC point holds during a tone and every figure above applies. Above it the gate rectifies the tone: at +5 dBm the mean gate voltage climbs by tens of mV within 60 ns in both ranges and the output drifts with it. No breakdown or reliability limit was simulated, so none is stated.

## Real-number model: two views

Two SystemVerilog views of the whole IP are supplied. `lna_model` (`model/lna_model.sv`) is the carrier view, which samples the RF wave itself. `lna_model_bb` (`model/lna_model_bb.sv`) is its complex-envelope twin around 2.44 GHz, which samples the envelope and runs about 400 times faster. Both take the same parameters and give the same gain, phase, noise figure, IIP3, compression, mode-edge timing and restart.

In the carrier view every range's phase at 2.44 GHz is a delay of the input (six-point Lagrange interpolation between samples), so a range change steps the phase exactly as in the envelope view. Its cubic is clipped at pi/4 of the saturated output's peak, so that a hard-driven tone gives the saturated output as its fundamental. The envelope view applies the cubic in its envelope form, a1 x - 3/4 a3 |x|^2 x, and above the knee the fundamental of the carrier view's clipped cubic, so both views follow one curve over a single-tone sweep and tend to the same saturated output.

### Envelope view ports

| Port | Type | Meaning |
|---|---|---|
| `rf_in_i`, `rf_in_q` | `real`, in | envelope of the incident wave (V) |
| `mode`, `pd` | `logic`, in | as the IP's pins |
| `rf_out_i`, `rf_out_q` | `real`, out | envelope of the voltage across the 50 ohm load (V) |
| `rf_reflected_i`, `rf_reflected_q` | `real`, out | envelope of the reflected wave (V), S11 times the input |

The carrier wave is the real part of (`rf_in_i` + j `rf_in_q`) exp(j 2 pi 2.44 GHz t), so a tone of peak A at 2.44 GHz is `rf_in_i` = A, and a tone at 2.445 GHz is an envelope turning at 5 MHz. Power is |envelope|^2/(2 x 50), as for the peak of a carrier. The envelope view's default `TS` is 10 ns, which holds 2.39 to 2.49 GHz. A mode edge and the restart act at the first sample after their time, so timing studies of a range change need a shorter `TS` (0.1 ns puts the edges within 0.1 ns of the carrier view's). The noise is one complex Gaussian draw a sample, with variance 50 k 290 (F - 1)/`TS` in each of I and Q.

```systemverilog
lna_model_bb #(.TS(10.0e-9), .SEED(7)) lna (
    .rf_in_i       (antenna_i),
    .rf_in_q       (antenna_q),
    .mode          (lna_mode),
    .pd            (lna_pd),
    .rf_out_i      (mixer_i),
    .rf_out_q      (mixer_q),
    .rf_reflected_i(antenna_back_i),
    .rf_reflected_q(antenna_back_q)
);
```

### Sample periods

Each view stops with a message at time zero on a `TS` that cannot serve its signal.

| View | Least `TS` | Greatest `TS` | Reason for the greatest |
|---|---|---|---|
| `lna_model` | 1 fs | 50.4 ps | 8 samples a period at 2.48 GHz, which the phase delays need (gain error under 0.01 dB) |
| `lna_model_bb` | 1 fs | 12.5 ns | a half band of 40 MHz, to hold 2.40 to 2.48 GHz |

A zero or negative `TS` stops with "TS must be positive". The least is the time precision of the models' `timescale` (1 ps / 1 fs), below which a sample would take no time.

### Parameters

Both views take these parameters. The defaults come from the generated packages named in the next section.

| Parameter | Meaning | Default (tt, bare reading) | Unit |
|---|---|---|---|
| `TS` | sample period | 25e-12 carrier, 10e-9 envelope | s |
| `SEED` | noise seed | 1 | |
| `GAIN_HIGH_DB`, `GAIN_LOW_DB` | transducer gain at 2.44 GHz | 15.42, 3.62 | dB |
| `PHASE_HIGH_DEG`, `PHASE_LOW_DEG` | phase of S21 at 2.44 GHz | 132.3, 139.6 | degree |
| `NF_HIGH_DB`, `NF_LOW_DB` | noise figure at 2.44 GHz | 1.22, 5.14 | dB |
| `S11_HIGH_DB`, `S11_LOW_DB` | input reflection at 2.44 GHz | -19.9, -13.3 | dB |
| `S11_PHASE_HIGH_DEG`, `S11_PHASE_LOW_DEG` | phase of S11 at 2.44 GHz | -106.7, -72.8 | degree |
| `IIP3_HIGH_DBM`, `IIP3_LOW_DBM` | input third-order intercept, available power | 2.50, 6.99 | dBm |
| `PSAT_HIGH_DBM`, `PSAT_LOW_DBM` | saturated output, the fundamental into 50 ohm | 6.98, 2.80 | dBm |
| `TO_LOW_DELAY`, `TO_LOW_TAU` | delay and time constant of the gain after `mode` rises | 2.32, 0.96 | ns |
| `TO_HIGH_DELAY`, `TO_HIGH_TAU` | the same after `mode` falls | 0.35, 0 | ns |
| `RESTART` | gain returns this long after `pd` falls | 0.86 | us |

### Parameter packages

`make model-params` runs the model bench at the four corners on both readings of the extraction and writes one package a corner and reading, `model/params/lna_model_params_CORNER_READING.sv` (for example `lna_model_params_ss_hot_estimate`). The model bench holds each committed package to the parameters that it has just measured at its corner (the `model_package` row: 0.1 dB, 1 degree, and 5% of a time, at least 5 ps), so a stale package fails CI. The IIP3 and the saturated outputs are the typical corner's at every corner, from `make model-iip3` (`model/lna_model_iip3.sv`) and `make model-sat` (`model/lna_model_sat.sv`, with the transistors' sweep in `model/lna_model_sweep.txt`). Every package names the run that made it.

A view takes the package named by the macro `LNA_MODEL_CORNER`, by default `lna_model_params_tt_bare`. To build for another corner, compile that package and define the macro.

### Building under Icarus and Verilator

Every file of the model has a `timescale`, and both views pass `verilator --lint-only -Wall` with no waiver. Under Icarus (13):

    iverilog -g2012 -DLNA_MODEL_CORNER=lna_model_params_ss_hot_bare \
        model/params/lna_model_params_ss_hot_bare.sv model/lna_model_iip3.sv model/lna_model_sat.sv \
        model/lna_model.sv model/lna_model_bb.sv radio_tb.sv

Under Verilator (5.046), with the same files:

    verilator --binary --top-module radio_tb +define+LNA_MODEL_CORNER=lna_model_params_ss_hot_bare \
        model/params/lna_model_params_ss_hot_bare.sv model/lna_model_iip3.sv model/lna_model_sat.sv \
        model/lna_model.sv model/lna_model_bb.sv radio_tb.sv

Both views draw their noise from their own generator (splitmix64 and Box-Muller), so a given `SEED` gives the same samples in both simulators. Over the same 5 us with a tone and noise the carrier view at 25 ps took 5.2 s in Icarus and 0.10 s in Verilator, and the envelope view at 10 ns 300 to 430 times less (`tests/model/views.test`, three runs on a shared machine).

### X and Z on the pins

Under a four-state simulator such as Icarus, an X or Z at `mode` or `pd` gives a `$warning` from each view, at the first sample and at every change to X or Z. An unknown `mode` keeps the range that the last known level set, and an unknown `pd` holds the output at zero. Verilator is two-state: it reads an X or Z on a pin as 0 or 1, gives no warning, and the views then act on that level. A testbench that drives `1'bz` onto a pin can hang under Verilator, so a radio simulation that relies on the X checks must run under a four-state simulator.

### Limits of the model

The model does not cover S22 or reverse isolation, frequency dependence beyond the phase at 2.44 GHz, supply or temperature beyond the corner whose package it holds, or the input reflection in power-down, which stays that of the range. Up to saturation (where the small-signal output would reach the saturated output) both views follow the transistors' single-tone sweep within 0.36 dB. Past it the transistors' output keeps rising and the model's stays at the saturated output: 0.79 dB under at -3 dBm in the high range and 1.05 dB under at 3.5 dBm in the low range. 
