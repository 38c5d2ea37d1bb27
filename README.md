# Komva

Komva is a 2.4 GHz low-noise amplifier IP on IHP SG13G2 for a Bluetooth Low Energy and IEEE 802.15.4 receiver. It is an inductively degenerated common-source stage with an nMOS cascode, and it has two gain ranges 12 dB apart. The low range is made by a second, steering cascode that takes three quarters of the input device's signal current to vdd. The input device's bias never moves, so the input match is the same in both ranges.

```
              vdd              vdd                         vdd
               |                |                           |
              Ld               M3 steering cascode        lna_bias
               |                |  (3 units, gate gsteer)  constant gm,
 rf_out --Co---d--- M2 main ----x                          start-up, pd
                   (1 unit,     |                           | iref
                    gate gcas)  |                           v
 rf_in --Cdc--Lg------------g--M1 input              replica of M1 (1/25)
                            |   |                           |
                            +---|------- Rfeed (rppd) ------+
                                s -- Ls -- vss
```

M2 and M3 are built from the same cascode unit and driven by NOR stages of the same size per unit, with the same `cap_cmim` decoupling per unit. In the high range gsteer is held low and M2 carries all of M1's current into the tank. In the low range gsteer goes to vdd, and M3 (three units) takes three quarters of it. The drain tank Ld and the series `cap_cmim` Co form the L-match into the 50 ohm output. Lg, Ls and Ld are lumped inductors with a Q of 10 at 2.44 GHz.

## Results

Worst case over the four locked corners (tt, ss_hot, ss_cold, ff_cold) on the schematic, with estimated wire loads. The core is not drawn yet, so nothing here comes from an extracted layout. The figures come from `signoff run signoff/lna.toml` (signoff 1.6c, 2026-12-23) in a clean clone of commit ed46934, copied from its `spec/table.md`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| High-range transducer gain at 2.44 GHz | at least 11 dB | 13.34 dB | ss_cold | met on the schematic |
| High-range NF at 2.44 GHz | at most 4.0 dB | 1.62 dB | ss_hot | met on the schematic |
| High-range S11, 2.40 to 2.48 GHz | at most -7 dB | -16.4 dB | ss_cold | met on the schematic |
| Low-range S11, 2.40 to 2.48 GHz | at most -7 dB | -15.3 dB | ff_cold | met on the schematic |
| Gain step | 10.5 to 13.5 dB | 11.39 dB (up to 12.17) | ss_cold | met on the schematic |
| Gain step, 30 mismatch samples at tt | 10.5 to 13.5 dB | 11.70 dB (up to 12.07) | tt | met on the schematic |
| Settling into the low range | at most 200 ns | 9.2 ns | ss_hot | met on the schematic |
| Settling into the high range | at most 200 ns | 2.6 ns | ss_hot | met on the schematic |
| Supply power, high range, tt | at most 16 mW | 9.59 mW | tt | met on the schematic |
| Rollett K, 0.1 to 20 GHz, high range | above 1 | 2.04 | ff_cold | met on the schematic |
| Rollett K, 0.1 to 20 GHz, low range | above 1 | 30.3 | ff_cold | met on the schematic |
| Start-up after a 10 us supply ramp | at most 10 us | 0 us | every corner | met on the schematic |
| Restart after power-down | at most 10 us | 1.10 us | ss_cold | met on the schematic |
| Whole circuit from a 1 us ramp, high-range gain, tt | at least 11 dB | 14.49 dB | tt | met on the schematic |
| Whole circuit from a 1 us ramp, high-range gain | at least 11 dB | 13.11 dB | ss_cold | met on the schematic |
| High-range IIP3 (stretch) | at least -10 dBm | 2.9 dBm | tt | met on the schematic |
| Low-range IIP3 (stretch) | at least -6 dBm | 7.8 dBm | tt | met on the schematic |
| Low-range NF (reported) | none | 6.19 dB | ss_hot | measured |
| Model agreement, controller bench and flow | | | | not built yet |

Everything that is not built or not met is listed in `signoff/pending`, which CI prints.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, and ngspice, Tcl 8.6 and Python 3 with scikit-rf. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run every bench at the typical corner and print its figures (signoff leaves the results table in `build/signoff/lna.sim.BENCH/spec/table.md`):

    make typical

Run the tests, then `signoff run` on every configuration in `signoff/`, and print the pending list:

    make check

`.ci/run` installs what the benches use and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file: `lna_core`, `lna_bias`, `ind` and the top level `lna` |
| `benches/` | ngspice decks and their posts (Tcl, and Python for Rollett K) |
| `meas/` | the Tcl measurement package that reads raw files and computes figures |
| `tests/` | measurement tests and their cases, and the planted faults |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `doc/` | the design review table and design notes |
