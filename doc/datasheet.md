# Komva 2.4 GHz LNA

Komva is a low-noise amplifier for the 2.40 to 2.48 GHz band of a Bluetooth Low Energy and IEEE 802.15.4 receiver on IHP SG13G2. It is an inductively degenerated common-source stage with an nMOS cascode and draws about 8 mA from 1.2 V. It has three gain ranges about 12 dB apart. The low range is made by a second cascode that steers three quarters of the input device's signal current to vdd, and the att range, 24 dB under the high range, by a third unit that steers all but a twentieth of it. The input device's bias, and with it the input match and the noise match, stays the same in every range.

The IP comes with a small controller (`lna_ctrl`) that sequences power-up and tells the AGC when the requested gain is there, and with two real-number SystemVerilog views for top-level simulations of the radio: `lna_model` on the carrier and `lna_model_bb` on the complex envelope.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `rf_in` | in | 50 ohm RF input, AC-coupled on chip |
| `rf_out` | out | 50 ohm RF output, through the on-chip L-match |
| `mode` | in | 1 selects the low range |
| `att` | in | with `mode` = 1, 1 selects the att range, 12 dB under the low range |
| `pd` | in | 1 powers down the bias and the core |
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground |

| Range | `mode` | `att` | Cascodes on at x | Share of the input device's current in the load |
|---|---|---|---|---|
| high | 0 | either | M2q, M2t | all |
| low | 1 | 0 | M2q, M2t, M3 | a quarter |
| att | 1 | 1 | M2q, M4, M3 | M2q's share, near a twentieth |

`mode`, `att` and `pd` are CMOS inputs at vdd levels. They are meant to be driven by `lna_ctrl`, which holds `mode` and `att` at 0 in power-down. `att` is ignored in the high range.

| `lna_ctrl` pin | Direction | Function |
|---|---|---|
| `clk` | in | 32 MHz receiver clock |
| `rst_n` | in | asynchronous reset, active low, released on the second clock edge |
| `rx_en` | in | receive request, synchronous to `clk` |
| `gain_low` | in | low-range request, synchronous to `clk` |
| `gain_att` | in | att-range request, synchronous to `clk`, read only while `gain_low` is 1 |
| `pd` | out | to the LNA's `pd` |
| `mode` | out | to the LNA's `mode` |
| `att` | out | to the LNA's `att` |
| `ready` | out | the requested gain is in place and settled |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Source and load impedance | | 50 | | ohm |
| Band | 2.40 | 2.44 | 2.48 | GHz |
| Controller clock | | 32 | | MHz |

The inductors Lg (4.05 nH), Ls (0.68 nH) and Ld (4.8 nH) are part of the IP's netlist as ideal inductors with the series resistance of a Q of 10 at 2.44 GHz. They are not drawn. The integrator places inductors of at least that Q, and the figures below hold only for inductors of that value and Q.

## Operation

After reset the controller holds `pd` at 1 and `mode` and `att` at 0. When `rx_en` rises, `pd` falls two clock cycles later and a 320-cycle wait (10 us) starts, which covers the bias start-up with margin. `ready` rises when the wait has run out. The two gain requests select the range:

| `gain_low` | `gain_att` | Range | `mode` | `att` |
|---|---|---|---|---|
| 0 | 0 or 1 | high | 0 | 0 |
| 1 | 0 | low | 1 | 0 |
| 1 | 1 | att | 1 | 1 |

A request for another range drops `ready` at once (it compares `mode` and `att` with the pins themselves), `mode` and `att` follow two cycles later, and `ready` returns 7 cycles (219 ns) after the last change of either. Both requests may change on the same edge. Going from the high range straight to the att range, for example, moves `mode` and `att` together and takes one hold. `gain_att` is not read while `gain_low` is 0, so toggling it in the high range leaves `ready` high. An AGC that reads the signal level only while `ready` is high never sees a stale or settling gain. When `rx_en` falls, `pd` rises and `mode` and `att` return to 0 in the same cycle.

`ready` is combinational. It is decoded from the controller's registers and from the request pins themselves, so a request for another range drops it at once, and it can glitch while the registers and the pins change in the same cycle. Sample `ready` on the rising edge of `clk`, as every other output of the controller. When `rx_en` falls, `ready` falls just after the second rising edge of `clk` that follows, together with the rise of `pd`. The controller's slacks are signed off with a clock uncertainty of 0.3 ns for setup and 0.1 ns for hold on top of the 5 % derate.

| Event | Controller time | LNA time needed |
|---|---|---|
| `pd` falls to gain available | 320 cycles, 10 us | restart, see the table below |
| `mode` or `att` edge to gain within 1 dB | 7 cycles, 219 ns | settling, see the table below |

## Performance

Every transistor figure comes from the whole IP at each of the four corners (tt: 1.2 V, 27 C; ss_hot: 1.08 V, 85 C, slow transistors and worst-case passives; ss_cold: 1.08 V, -40 C; ff_cold: 1.32 V, -40 C, fast transistors and best-case passives). "Extracted core and bias" means that `lna_core` and `lna_bias` are the capacitance extractions of their drawn layouts, while the inductors and the capacitors outside the core are schematic, with the kit's pin buffers on `mode`, `att` and `pd`. Every figure is taken on both readings of the extraction: bare (`pre_layout=0`, only what Magic extracts) and estimate (`pre_layout=1`, with the kit's estimate of gate overlap, which Magic does not extract). The truth lies between the two. Least and greatest are taken over the four corners and both readings (over the samples for the mismatch row), typical is tt on each reading, and "Worst at" names the corner and reading nearest the limit. The model's rows compare the real-number model with the same netlist.

<!-- generated by doc/datasheet.tcl (make datasheet) from the clean-clone CI run (.ci/run with an empty HOME, signoff 1.6c, SIGNOFF PASS on all six runs) of revision cf02439 on 2026-12-24; do not edit by hand -->

The figures below come from the clean-clone CI run (.ci/run with an empty HOME, signoff 1.6c, SIGNOFF PASS on all six runs) of revision cf02439 on 2026-12-24.

| Row | Limit | Least | Typical (bare / estimate) | Greatest | Unit | Worst at | From | Status |
|---|---|---|---|---|---|---|---|---|
| High-range transducer gain at 2.44 GHz, 50 ohm ports | at least 11 | 13.1 | 15.8 / 14.6 | 16.8 | dB | ss_hot, estimate | extracted core and bias | met |
| High-range noise figure at 2.44 GHz from .noise, source at 290 K | at most 4.0 | 0.95 | 1.29 / 1.49 | 2.00 | dB | ss_hot, estimate | extracted core and bias | met |
| High-range S11, worst over 2.40 to 2.48 GHz | at most -7 | -17.7 | -17.5 / -15.1 | -13.0 | dB | ss_hot, estimate | extracted core and bias | met |
| Low-range S11, worst over 2.40 to 2.48 GHz | at most -7 | -17.2 | -13.5 / -16.9 | -12.4 | dB | ff_cold, bare | extracted core and bias | met |
| Gain step between the ranges at 2.44 GHz, untrimmed | at least 10.5, at most 13.5 | 11.1 | 12.2 / 11.8 | 12.5 | dB | ss_cold, estimate | extracted core and bias | met |
| Gain step, every sample of a fixed-seed mismatch run, untrimmed (30 samples at tt) | at least 10.5, at most 13.5 | 11.6 | - | 12.4 | dB | tt sample 14, bare | extracted core and bias | met |
| Gain within 1 dB of its final value after a mode-pin edge into the low range | at most 200 | 4.26 | 5.90 / 5.90 | 9.18 | ns | ss_hot, bare | extracted core and bias | met |
| Gain within 1 dB of its final value after a mode-pin edge into the high range | at most 200 | 0 | 0.98 / 0.98 | 2.62 | ns | ss_hot, bare | extracted core and bias | met |
| Supply power in the high range, typical corner, 27 C | at most 16 | 9.88 | 9.88 / 9.88 | 9.88 | mW | tt, bare | extracted core and bias | met |
| Least Rollett K from 0.1 to 20 GHz, high range, from ngspice S-parameters reduced with scikit-rf | at least 1 | 2.44 | 2.76 / 3.10 | 3.54 |  | ff_cold, bare | extracted core and bias | met |
| Least Rollett K from 0.1 to 20 GHz, low range, from ngspice S-parameters reduced with scikit-rf | at least 1 | 7.98 | 8.57 / 10.5 | 10.9 |  | ff_cold, bare | extracted core and bias | met |
| Supply current within 2% of its final value, from the end of a 10 us supply ramp | at most 10 | 0 | 0 / 0 | 0 | us | tt, bare | extracted core and bias | met |
| Supply current within 2% of its final value, from the falling edge of the power-down pin | at most 10 | 0.7 | 0.88 / 0.9 | 1.16 | us | ss_cold, estimate | extracted core and bias | met |
| Whole circuit from a supply ramp, high-range transducer gain at 2.44 GHz from a transient, tt | at least 11 | 14.6 | 15.8 / 14.6 | 15.8 | dB | tt, estimate | extracted core and bias | met |
| Whole circuit from a supply ramp, high-range transducer gain at 2.44 GHz from a transient | at least 11 | 13.1 | 15.8 / 14.6 | 16.8 | dB | ss_hot, estimate | extracted core and bias | met |
| Real-number model gain against the transistors, high range | at most 0.5 | 0.01 | 0.024 / 0.033 | 0.038 | dB | ss_hot, estimate | model against extracted core and bias | met |
| Real-number model gain against the transistors, low range | at most 0.5 | 0.0039 | 0.015 / 0.021 | 0.033 | dB | ss_cold, estimate | model against extracted core and bias | met |
| Failed checks of the self-checking controller bench around the model, Icarus | at most 0 | 0 | 0 / 0 | 0 |  | tt, bare | RTL in Icarus | met |
| Unknown controller outputs after reset, Icarus | at most 0 | 0 | 0 / 0 | 0 |  | tt, bare | RTL in Icarus | met |
| Routing violations of the controller in the kit's stock OpenROAD flow | at most 0 | 0 | 0 / 0 | 0 |  | tt, bare | controller layout | met |
| Worst setup slack at the slow corner, 5% derate | at least 0 | 6.05 | 6.05 / 6.05 | 6.05 | ns | tt, bare | controller layout | met |
| Worst hold slack at the slow corner, 5% derate | at least 0 | 0.38 | 0.38 / 0.38 | 0.38 | ns | tt, bare | controller layout | met |
| Worst setup slack at the fast corner, 5% derate | at least 0 | 6.59 | 6.59 / 6.59 | 6.59 | ns | tt, bare | controller layout | met |
| Worst hold slack at the fast corner, 5% derate | at least 0 | 0.099 | 0.099 / 0.099 | 0.099 | ns | tt, bare | controller layout | met |
| High-range IIP3, transistor two-tone on the schematic | at least -10 | -1.09 | -1.09 / -0.004 | -0.004 | dBm | tt, bare | extracted core and bias | met (stretch) |
| Low-range IIP3, transistor two-tone on the schematic | at least -6 | 6.49 | 6.49 / 6.86 | 6.86 | dBm | tt, bare | extracted core and bias | met (stretch) |
| Low-range noise figure at 2.44 GHz, reported and not bound | reported | 4.82 | 5.72 / 6.21 | 7.18 | dB |  | extracted core and bias | reported |
| Whole circuit under the controller, low-range transducer gain at 2.44 GHz from a transient, reported and not bound | reported | 1.87 | 3.64 / 2.84 | 4.37 | dB |  | extracted core and bias | reported |
| Whole circuit under the controller, att-range transducer gain at 2.44 GHz from a transient, reported and not bound | reported | -10.2 | -8.28 / -8.89 | -7.39 | dB |  | extracted core and bias | reported |
| Whole circuit under the controller, gain step from the high to the low range from a transient, reported and not bound | reported | 11.1 | 12.2 / 11.7 | 12.5 | dB |  | extracted core and bias | reported |
| Whole circuit under the controller, gain step from the low to the att range from a transient, reported and not bound | reported | 11.5 | 11.9 / 11.7 | 12.5 | dB |  | extracted core and bias | reported |
| Noise figure that the model's output gives back at Ts of 25 and 50 ps, three ranges, largest difference from its parameter | at most 0.2 | 0.032 | 0.038 / 0.033 | 0.041 | dB | ff_cold, bare | model | met |
| High-range IIP3 of the real-number model, two tones of -27 dBm available each | reported | -1.09 | -1.09 / -0.0046 | -0.0046 | dBm |  | model | reported |
| Low-range IIP3 of the real-number model, two tones of -27 dBm available each | reported | 6.48 | 6.48 / 6.85 | 6.85 | dBm |  | model | reported |
| att-range IIP3 of the real-number model, two tones of -27 dBm available each | reported | 9.75 | 9.75 / 9.82 | 9.82 | dBm |  | model | reported |
| Committed model parameters of the three ranges against the live ones at this corner and reading, largest difference over its tolerance (0.1 dB, 1 degree, 5% of a time) | at most 1.0 | 0 | 0 / 0 | 0 |  | tt, bare | model | met |
| Gain step of the real-number model, from its own gains at this corner | at least 10.5, at most 13.5 | 11.1 | 12.2 / 11.8 | 12.5 | dB | ss_cold, estimate | model | met |
| Real-number model gain against the transistors, att range | at most 0.5 | 0.0037 | 0.023 / 0.029 | 0.045 | dB | ss_hot, estimate | model against extracted core and bias | met |
| Low-to-att gain step of the real-number model, from its own gains at this corner | at least 10.5, at most 13.5 | 11.5 | 11.9 / 11.7 | 12.5 | dB | ff_cold, estimate | model | met |
| High-range input 1 dB compression point, single tone at 2.44 GHz | reported | -12.9 | -12.9 / -12.0 | -12.0 | dBm |  | extracted core and bias | reported |
| Low-range input 1 dB compression point, single tone at 2.44 GHz | reported | -4.22 | -4.22 / -3.46 | -3.46 | dBm |  | extracted core and bias | reported |
| High-range saturated output, the output fundamental 5 dB past the input compression point | reported | 4.52 | 4.72 / 4.52 | 4.72 | dBm |  | extracted core and bias | reported |
| Low-range saturated output, the output fundamental 5 dB past the input compression point | reported | 1.10 | 1.10 / 1.10 | 1.10 | dBm |  | extracted core and bias | reported |
| Committed compression figures of the model (small-signal gain, input compression point, saturated output) against the live sweep on this reading, largest difference | at most 0.25 | 0 | 0 / 0 | 0 | dB | tt, bare | extracted core and bias | met |
| Gain step from the low range to the att range at 2.44 GHz, untrimmed | at least 10.5, at most 13.5 | 11.5 | 11.9 / 11.7 | 12.5 | dB | ss_cold, bare | extracted core and bias | met |
| Gain step from the low range to the att range, every sample of a fixed-seed mismatch run, untrimmed (30 samples at tt) | at least 10.5, at most 13.5 | 11.4 | - | 12.3 | dB | tt sample 22, estimate | extracted core and bias | met |
| att-range S11, worst over 2.40 to 2.48 GHz | at most -7 | -16.9 | -13.3 / -16.8 | -12.1 | dB | ff_cold, bare | extracted core and bias | met |
| Least Rollett K from 0.1 to 20 GHz, att range, from ngspice S-parameters reduced with scikit-rf | at least 1 | 14.3 | 15.3 / 19.5 | 20.0 |  | ff_cold, bare | extracted core and bias | met |
| High-range gain at 2.44 GHz with att = 1 against att = 0, the difference | at most 0.1 | 0 | 0 / 0 | 0 | dB | tt, bare | extracted core and bias | met |
| Gain within 1 dB of its final value after an att-pin edge from the low range into the att range | at most 200 | 2.62 | 4.26 / 4.26 | 5.90 | ns | ss_hot, bare | extracted core and bias | met |
| Gain within 1 dB of its final value after an att-pin edge from the att range into the low range | at most 200 | 4.26 | 5.90 / 5.90 | 9.18 | ns | ss_hot, estimate | extracted core and bias | met |
| Gain within 1 dB of its final value after mode and att rise together, from the high range into the att range | at most 200 | 4.26 | 5.90 / 5.90 | 9.18 | ns | ss_hot, bare | extracted core and bias | met |
| Gain within 1 dB of its final value after mode and att fall together, from the att range into the high range | at most 200 | 2.62 | 2.62 / 2.62 | 5.90 | ns | ss_hot, bare | extracted core and bias | met |
| att-range transducer gain at 2.44 GHz, reported and not bound | reported | -10.2 | -8.27 / -8.88 | -7.40 | dB |  | extracted core and bias | reported |
| att-range noise figure at 2.44 GHz, reported and not bound | reported | 11.1 | 12.6 / 13.2 | 14.6 | dB |  | extracted core and bias | reported |
| Largest difference in the phase of S21 at 2.44 GHz between any two ranges, reported and not bound (aim 10 degrees) | reported | 15.1 | 15.3 / 17.3 | 18.3 | deg |  | extracted core and bias | reported |
| att-range IIP3, two tones of -27 dBm available each, reported and not bound | reported | 9.75 | 9.75 / 9.82 | 9.82 | dBm |  | extracted core and bias | reported |
| att-range input 1 dB compression point, single tone at 2.44 GHz, reported and not bound | reported | 0.83 | 0.83 / 2.01 | 2.01 | dBm |  | extracted core and bias | reported |
| Gain step between the ranges at 2.44 GHz, untrimmed, with the drawn and extracted core | at least 10.5, at most 13.5 | 11.1 | 12.2 / 11.8 | 12.5 | dB | ss_cold, estimate | extracted core | met |
| Reference output current within 2% of its final value, from the falling edge of the power-down pin, drawn and extracted reference alone | at most 10 | 0.067 | 0.096 / 0.11 | 0.16 | us | ss_cold, estimate | extracted bias | met |

Figures with no limit, from the same run:

| Figure | Least | Typical (bare / estimate) | Greatest | Unit | From |
|---|---|---|---|---|---|
| Supply current in power-down | 0.0004 | 0.06 / 0.06 | 0.16 | uA | extracted core and bias |
| Start-up after a 100 ns supply step | 0.64 | 0.79 / 0.8 | 1.09 | us | extracted core and bias |
| Least Edwards-Sinsky mu, high range | 1.0001 | 1.0001 / 1.0001 | 1.0002 |  | extracted core and bias |
| Least Edwards-Sinsky mu, low range | 1.0001 | 1.0001 / 1.0001 | 1.0002 |  | extracted core and bias |
| Least Edwards-Sinsky mu, att range | 1.0001 | 1.0001 / 1.0001 | 1.0002 |  | extracted core and bias |
| Model's high-range gain | 13.1 | 15.8 / 14.6 | 16.8 | dB | model |
| Model's low-range gain | 1.89 | 3.64 / 2.85 | 4.36 | dB | model |
| Model's att-range gain | -10.1 | -8.25 / -8.86 | -7.38 | dB | model |

S22 and S12 (reverse isolation), worst over 2.40 to 2.48 GHz, in dB, from the `sp` bench of the same run on the extracted core and bias:

| Figure | Reading | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| High-range S22 | bare | -11.3 | -9.5 | -8.9 | -10.8 |
| High-range S22 | estimate | -12.7 | -10.2 | -9.4 | -14.4 |
| Low-range S22 | bare | -14.8 | -13.3 | -11.1 | -11.8 |
| Low-range S22 | estimate | -17.3 | -13.6 | -11.4 | -13.7 |
| att-range S22 | bare | -8.5 | -7.7 | -7.3 | -7.6 |
| att-range S22 | estimate | -8.8 | -7.7 | -7.3 | -8.3 |
| High-range S12 | bare | -34.0 | -34.7 | -36.3 | -33.6 |
| High-range S12 | estimate | -32.6 | -33.5 | -35.0 | -32.0 |
| Low-range S12 | bare | -41.8 | -42.3 | -43.0 | -41.8 |
| Low-range S12 | estimate | -40.8 | -41.4 | -42.2 | -40.7 |
| att-range S12 | bare | -44.5 | -45.0 | -45.0 | -44.1 |
| att-range S12 | estimate | -43.9 | -44.5 | -44.4 | -43.6 |

Phase of S21 at 2.44 GHz in degrees, from the same `sp` runs. An AGC that changes the range during a packet sees the difference as a phase step.

| Range | Reading | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| High range | bare | 135.1 | 125.7 | 125.9 | 145.4 |
| High range | estimate | 121.9 | 113.2 | 113.2 | 131.2 |
| Low range | bare | 143.5 | 135.3 | 134.3 | 152.4 |
| Low range | estimate | 131.8 | 123.9 | 122.5 | 140.2 |
| att range | bare | 150.4 | 141.6 | 141.0 | 160.9 |
| att range | estimate | 139.2 | 130.6 | 129.7 | 149.4 |
| Largest difference | bare | 15.3 | 15.9 | 15.1 | 15.5 |
| Largest difference | estimate | 17.3 | 17.4 | 16.5 | 18.3 |
<!-- end of generated tables -->

## Compression and maximum input

| Figure | High range | Low range | att range | Unit |
|---|---|---|---|---|
| Input 1 dB compression point, available power | -12.9 / -12.0 | -4.2 / -3.5 | 0.8 / 2.0 | dBm |
| Output at that point | 1.9 / 1.6 | -1.6 / -1.6 | -8.4 / -7.9 | dBm |
| Saturated output | 4.7 / 4.5 | 1.1 / 1.1 | -9.1 / -9.5 | dBm |

The figures are bare / estimate reading at tt, from the `sat` bench of the CI run named above: a single 2.44 GHz tone from 50 ohm at -40 dBm and then every 1 dB through the compression point, each level read over 36 periods after 5 ns. The saturated output of the high and the low range is the output fundamental 5 dB past the input compression point. The att range compresses by 1 dB only above the maximum input, so its saturated output is its output at the maximum input of 0 dBm, and its sweep runs from -5 to 3 dBm. `make model-sat` commits these figures with their runs named (`model/lna_model_sat_bare.sv` and `model/lna_model_sat_estimate.sv`). The transistors' output keeps rising slowly past the saturated output (5.3 dBm at -6 dBm in, high range on the bare reading).

Up to 0 dBm available in every range, the maximum input of this section, the gate's DC point holds during a tone and the figures above apply. Above it the gate rectifies the tone and its mean voltage drifts, so the output drifts with it. This is no safe-operating rating. In the high range at 0 dBm the cascode's peak drain-source voltage exceeds the 1.6 V limit of the kit's sg13_lv model card, and no input rating is stated.

The high range's IIP3 depends on the level: the two-tone of the `make model-iip3` run at e7a9568 (2026-12-24, named in `model/params/lna_model_iip3_bare.sv`) gives -0.33 and -1.09 dBm at -33 and -27 dBm a tone (bare reading at tt), because fifth-order terms add to the third-order product once the output swing into the 182 ohm drain load grows. The table's IIP3 rows are taken at -27 dBm a tone.

## Curves

The S21, S11 and noise curves of the three ranges are at tt on both readings (solid bare, dashed estimate), S21 and S11 over the four corners on both readings, both gain steps over the 30-sample mismatch run at tt on both readings, and the envelope across the six edges between the ranges at tt on the bare reading. They are drawn by `make plots` (`doc/plots.tcl` and `doc/plots.py`) from the `sp`, `noise` and `settle` runs of the clean-clone CI run named above, and each PNG names its run in its metadata. The layout plots are drawn by `layout/plot.py` from the GDS of `make layout`.

![S21 of the three ranges](datasheet/s21.png)

![S21 of the three ranges over the corners and readings](datasheet/s21_corners.png)

![S11 of the three ranges](datasheet/s11.png)

![S11 of the three ranges over the corners and readings](datasheet/s11_corners.png)

![NF of the three ranges](datasheet/nf.png)

![Both gain steps over the mismatch run](datasheet/step_mismatch.png)

![Gain envelope across the six edges between the ranges](datasheet/envelope.png)

![The drawn core](lna_core.png)

![The drawn bias reference](lna_bias.png)

## Real-number model

Two SystemVerilog views of the whole IP are supplied. `lna_model` (`model/lna_model.sv`) is the carrier view, which samples the RF wave itself every `TS`. `lna_model_bb` (`model/lna_model_bb.sv`) is its complex-envelope twin for a band of the radio's choice, which samples the envelope and runs 175 times faster for the whole band and 728 times faster for one channel with its neighbours under Icarus (173 and 582 under Verilator), as the views test timed them in the clean-clone CI run of 302fef9, beside the other jobs of CI. These are wall-time ratios and move with the machine's load: the same test gave 213 and 839 under Icarus at revision 9d88827 with the model tests' eleven files alone on the machine (`tclsh tests/all.tcl model`, one job a file, 2026-12-24). The aim of 1000 at one channel is not reached: at 16.7 ns a sample the envelope view costs about as much a sample as the carrier view does at 25 ps. Both have the IP's three ranges, take the same parameters and give the same gain, phase, noise figure, IIP3, compression, range-change timing and restart.

Each view reads its input once a sample, adds the range's input-referred noise, and scales the sum by the range's gain, which falls with the input's envelope as the transistors' gain does. The envelope view reads the envelope directly. The carrier view reads it from three input samples a quarter period apart, x(t - d)^2 - x(t) x(t - 2 d), which gives the squared peak of any single tone with no ripple at twice the carrier, and it turns each range's phase at 2.44 GHz into a delay of the input (six-point Lagrange interpolation between samples), so that a range change steps the phase as in the envelope view. Because the carrier view only scales its input, it makes no harmonics of its own, so nothing aliases back beside a saturated tone at any sample period.

`mode` and `att` choose the range as on the IP's pins: the high range while `mode` is 0, whatever `att` is, the low range with `mode` = 1 and `att` = 0, and the att range with both at 1. Each of the six changes between the three ranges has its own delay and time constant, measured on the transistors. After the delay the output moves from the old range to the new one as a first-order step, both ranges' outputs weighted by their shares, so the phase steps alike in both views. `mode` and `att` that change at the same instant make one change, for example from the high straight to the att range, even when a testbench sets them one after the other within that instant. `att` may be left unconnected, and then reads as 0, so a testbench written for two ranges runs as before. `pd` holds the output at zero until the restart time after it falls.

### Carrier view ports

| Port | Type | Meaning |
|---|---|---|
| `rf_in` | `real`, in | incident wave at the input port (V), half the EMF of a matched 50 ohm source |
| `mode`, `att`, `pd` | `logic`, in | as the IP's pins, `att` 0 when left unconnected |
| `rf_out` | `real`, out | voltage across the 50 ohm load (V) |
| `rf_reflected` | `real`, out | reflected wave, S11 times `rf_in` |

A source of EMF e behind 50 ohm gives `rf_in` = e/2, and its available power is `rf_in`^2/(2 x 50) for a peak value. So -40 dBm available is 3.16 mV of `rf_in`, not the 6.32 mV of EMF that a SPICE deck puts in its source. The transducer gain is `rf_out`/`rf_in`. The noise is one Gaussian draw per `TS` with variance 50 k 290 (F - 1)/(2 `TS`), white up to 1/(2 `TS`), so the model adds only the LNA's own noise and the source's noise must already be in `rf_in`. Drive `rf_in` between the sampling instants, not on them.

### Envelope view ports

| Port | Type | Meaning |
|---|---|---|
| `rf_in_i`, `rf_in_q` | `real`, in | envelope of the incident wave (V) |
| `mode`, `att`, `pd` | `logic`, in | as the IP's pins, `att` 0 when left unconnected |
| `rf_out_i`, `rf_out_q` | `real`, out | envelope of the voltage across the 50 ohm load (V) |
| `rf_reflected_i`, `rf_reflected_q` | `real`, out | envelope of the reflected wave (V), S11 times the input |

The carrier wave is the real part of (`rf_in_i` + j `rf_in_q`) exp(j 2 pi `CENTRE` t), so a tone of peak A at `CENTRE` is `rf_in_i` = A, and a tone 5 MHz above it is an envelope turning at 5 MHz. Power is |envelope|^2/(2 x 50), as for the peak of a carrier. The band is `WIDTH` around `CENTRE`, by default 2.40 to 2.48 GHz. The compression spreads a signal to three times its width, so `TS` may be at most 1/(3 `WIDTH`), and that is its default (4.17 ns for the whole band). At that rate the third-order products of any two signals in the band are held without aliasing, and fifth-order products fold back only outside the band. For a radio that follows one channel, `WIDTH` of 20 MHz around the channel keeps its neighbours at +-10 MHz and allows 16.7 ns. The gains stay those of 2.44 GHz at any `CENTRE`, and a band that leaves 2.40 to 2.48 GHz gives a warning. A range change and the restart act at the first sample after their time, so timing studies of a range change need a shorter `TS` (0.1 ns puts the edges within 0.1 ns of the carrier view's). The noise is one complex Gaussian draw a sample, with variance 50 k 290 (F - 1)/`TS` in each of I and Q.

For example, a channel at 2.426 GHz with its neighbours:

```systemverilog
lna_model_bb #(.CENTRE(2.426e9), .WIDTH(20.0e6), .SEED(7)) lna (
    .rf_in_i       (antenna_i),
    .rf_in_q       (antenna_q),
    .mode          (lna_mode),
    .att           (lna_att),
    .pd            (lna_pd),
    .rf_out_i      (mixer_i),
    .rf_out_q      (mixer_q),
    .rf_reflected_i(antenna_back_i),
    .rf_reflected_q(antenna_back_q)
);
```

### Sample periods

Each view stops with a message at time zero on a `TS` that cannot serve its signal. A zero or negative `TS` stops with "TS must be positive", and the least is the time precision of the views' `timescale` (1 ps / 1 fs).

| View | Least `TS` | Greatest `TS` | Reason for the greatest |
|---|---|---|---|
| `lna_model` | 1 fs | 50.4 ps | 8 samples a period at 2.48 GHz, which the phase delays need (gain error under 0.01 dB) |
| `lna_model_bb` | 1 fs | 1/(3 `WIDTH`) | the compression's third-order products, three times as wide as the band |

### Parameters

Both views take these parameters, and the envelope view takes `CENTRE` (default 2.44e9 Hz) and `WIDTH` (default 80e6 Hz) besides. The defaults are the typical corner's on the bare reading, from the generated packages below.

| Parameter | Meaning | Default | Unit |
|---|---|---|---|
| `TS` | sample period | 25e-12 carrier, 1/(3 `WIDTH`) envelope | s |
| `SEED` | noise seed | 1 | |
| `GAIN_HIGH_DB`, `GAIN_LOW_DB` | transducer gain at 2.44 GHz | 15.78, 3.45 | dB |
| `PHASE_HIGH_DEG`, `PHASE_LOW_DEG` | phase of S21 at 2.44 GHz | 138.1, 145.7 | degree |
| `NF_HIGH_DB`, `NF_LOW_DB` | noise figure at 2.44 GHz | 1.28, 5.79 | dB |
| `S11_HIGH_DB`, `S11_LOW_DB` | input reflection at 2.44 GHz | -18.08, -14.40 | dB |
| `S11_PHASE_HIGH_DEG`, `S11_PHASE_LOW_DEG` | phase of S11 at 2.44 GHz | -152.8, -94.3 | degree |
| `IIP3_HIGH_DBM`, `IIP3_LOW_DBM` | input third-order intercept, available power | -0.79, 6.48 | dBm |
| `IIP3_TONE_DBM` | available power a tone at which the IIP3 was taken | -27 | dBm |
| `P1DB_HIGH_DBM`, `P1DB_LOW_DBM` | input 1 dB compression point, available power | -12.68, -4.04 | dBm |
| `PSAT_HIGH_DBM`, `PSAT_LOW_DBM` | saturated output, the fundamental into 50 ohm 5 dB past the compression point | 4.74, 1.11 | dBm |
| `SWEEP_GAIN_HIGH_DB`, `SWEEP_GAIN_LOW_DB` | small-signal gain of the single-tone sweep that gave the three figures above | 15.76, 3.44 | dB |
| `TO_LOW_DELAY`, `TO_LOW_TAU` | delay and time constant of the gain after `mode` rises | 2.35, 0.92 | ns |
| `TO_HIGH_DELAY`, `TO_HIGH_TAU` | the same after `mode` falls | 0.25, 0.23 | ns |
| `RESTART` | gain returns this long after `pd` falls | 0.88 | us |

### Compression

Each range's gain at an input envelope of peak r is a1 (1 + alpha r^2 + beta r^4)^-q, where a1 is the small-signal gain. It applies up to 5 dB past the input compression point, and beyond it the output is held at the saturated output. At time zero each view finds alpha, beta and q from three figures of the transistors, so that the gain falls by exactly 1 dB at `P1DB_*_DBM`, the output 5 dB past that point is `PSAT_*_DBM`, and two tones of `IIP3_TONE_DBM` each give back `IIP3_*_DBM`. For a given q the first two fix alpha and beta, and q is then found by bisection on the two-tone IIP3. The curve is input-referred, so at a corner whose gain differs from the sweep's (`SWEEP_GAIN_*_DB`) the saturated output moves with the gain. A view warns at time zero if no q meets the IIP3, and stops if the compression 5 dB past the compression point lies outside 1 to 10 dB.

The fit follows the transistors well past the compression point, as the views' test prints it against the committed sweep (tt, bare reading, `tests/model/views.test` in the clean-clone CI run of 302fef9; the carrier and envelope views agree to the printed digit):

| Range | Largest difference up to saturation | Difference at the sweep's top |
|---|---|---|
| High | 0.029 dB | -0.480 dB at -6 dBm |
| Low | 0.042 dB | -0.764 dB at 3 dBm |

The input compression points of both views lie within 0.01 dB of the transistors' in both ranges on both readings (`tests/model/compression.test`, which allows 0.3 dB). Beyond the sweep the transistors' output keeps rising slowly (6.3 dBm at 0 dBm in, high range, in the seven-level sweep that came before this one) while the model's stays at the saturated output. Below the IIP3's tone level the fitted curve gives less intermodulation than a pure cubic, as the transistors do: two -30 dBm blockers give their product 1.7 dB under a cubic's (`tests/model/band.test`).

### Parameter packages

`make model-params` runs the model fit bench at the four corners on both readings and writes one package a corner and reading, `model/params/lna_model_params_CORNER_READING.sv` (for example `lna_model_params_ss_hot_estimate`). The model fit bench holds each committed package to the parameters that it has just measured (the `model_package` row: 0.1 dB, 1 degree, and 5 % of a time, at least 5 ps), so a stale package fails CI. The IIP3 and the compression are the typical corner's at every corner, one package of each a reading: `make model-iip3` writes `model/params/lna_model_iip3_READING.sv` from the two-tone, and `make model-sat` writes `model/lna_model_sat_READING.sv` from the single-tone sweep, with the transistors' sweep of both readings in `model/lna_model_sweep.txt`. A corner package takes these figures from the packages of its own reading by name, so a view built for `lna_model_params_tt_estimate` has the estimate reading's IIP3 and compression or does not build, and the one macro `LNA_MODEL_CORNER` (default `lna_model_params_tt_bare`) chooses everything. The model fit bench checks that the committed corner package names its reading's packages. The model bench, which holds the model's gain to the transistors' (`model_high`, `model_low`), builds the model on the gain, phase, S11 and noise that it measures at its own corner. Every package names the run that made it.

### Building under Icarus and Verilator

Every file of the model has a `timescale`, and both views pass `verilator --lint-only -Wall` with no waiver. A corner package takes its IIP3 and compression from the packages of its reading, so those two files must come before it. The top module must be named (`-s` for Icarus, `--top-module` for Verilator). Otherwise a view that the testbench does not instantiate becomes a second top level and runs alongside, and an idle carrier view beside an envelope run costs more than the run itself. Under Icarus (13), for the ss_hot corner on the estimate reading:

    iverilog -g2012 -s radio_tb -DLNA_MODEL_CORNER=lna_model_params_ss_hot_estimate \
        model/params/lna_model_iip3_estimate.sv model/lna_model_sat_estimate.sv \
        model/params/lna_model_params_ss_hot_estimate.sv \
        model/lna_model.sv model/lna_model_bb.sv radio_tb.sv

Under Verilator (5.046), with the same files:

    verilator --binary --top-module radio_tb +define+LNA_MODEL_CORNER=lna_model_params_ss_hot_estimate \
        model/params/lna_model_iip3_estimate.sv model/lna_model_sat_estimate.sv \
        model/params/lna_model_params_ss_hot_estimate.sv \
        model/lna_model.sv model/lna_model_bb.sv radio_tb.sv

`tests/model/datasheet.test` builds and runs both commands as written here, with a `radio_tb` that instantiates the envelope view alone.

### X and Z on the pins

Under a four-state simulator such as Icarus, an X or Z at `mode` or `pd` gives a `$warning` from each view, at the first sample and at every change to X or Z. An unknown `mode` keeps the range that the last known level set. An unknown `pd` counts as power-down: it holds the output at zero, and when it resolves to 0 the restart time runs as after a 1. Only a level that `pd` has at the first sample takes effect at once. Verilator is two-state: it reads an X or Z on a pin as 0 or 1, gives no warning, and the views then act on that level. A testbench that drives `1'bz` onto a pin can hang under Verilator, so a radio simulation that relies on the X checks must run under a four-state simulator.

### NaN and infinite inputs

A NaN or infinite sample at `rf_in`, or at `rf_in_i` or `rf_in_q`, reads as zero, and each view gives one `$warning` for the first such sample of the run. Inputs beyond 1e100 V are bounded there. The envelope view's output never exceeds the saturated output. The carrier view reads a step or a spike as having no envelope, so it bounds each range's output at 1.5 times its saturated peak, which no tone reaches. `tests/model/bad_input.test` drives both views with NaN and infinite samples and with 1e30 V.

### Limits of the model

The model does not cover S22 or reverse isolation, frequency dependence beyond the phase at 2.44 GHz, supply or temperature beyond the corner whose package it holds, or the input reflection in power-down, which stays that of the range. Its IIP3 and compression are the typical corner's at every corner.

The mode-edge delay and time constant are fitted to the transistors' 10 % point and to the moment from which the output stays within 1 dB of its final level, the settling that the specification bounds. Measured the same way on the same run, the model settles within 0.031 ns of the transistors at tt on the bare reading and 0.014 ns on the estimate reading (model fit bench, the clean-clone CI run of 302fef9). Between those two points the transistors' tail is slower than first order, so the model's 90 % point can differ from theirs by a few tens of picoseconds. The `settle` bench reads each 4-period window at its end, so its figures (5.90 ns into the low range at tt) lie up to 4 periods later than the moment at which the output enters the band (5.38 ns on the model fit bench's finer reading). Compare the model with that bench only through the same measurement.

The carrier view reads the envelope of a single tone exactly at any frequency in the band, and that of several signals to within their beat over a quarter period. A step, a spike or a DC level at `rf_in` has no envelope in this reading and passes at the small-signal gain, up to the bound above.

## Deliverables

| Item | Where |
|---|---|
| Netlists | `cells/` (the top level `lna` and its blocks) |
| Layout of the core and the bias reference | `make layout` draws them into `build/layout/lna_core.gds` and `lna_bias.gds`, with LEF abstracts `lna_core.lef` and `lna_bias.lef` |
| Controller | `rtl/lna_ctrl.sv` |
| Models | `model/lna_model.sv` (carrier) and `model/lna_model_bb.sv` (envelope), with their generated packages |
| Touchstone files of the three ranges at tt | `make touchstone` writes `build/touchstone/komva_lna_tt_high.s2p`, `_low.s2p` and `_att.s2p` |
