# The drawn cascode's drain-to-x coupling breaks high-range stability

With the drawn core in place of the schematic, the whole IP's least Rollett K in the high range over the four corners fell from 2.04 on the schematic to 0.24, at ss_cold (0.24 to 0.40 over the corners), and |S22| rose above 1 beyond 10 GHz. The low range kept K above 1. The runs used a scratch configuration equal to `signoff/lna.toml` with the core's layout and merged netlist named (`signoff run`, 2026-12-24).

Removing single capacitors from the extracted netlist at ss_cold found the cause. Without the 70 fF between d and x, K came back to 1.30. Without any other pair it stayed under 1, and removing x's coupling to s or vdd made it worse. In the high range M2 is a common-gate stage whose source x is loaded mostly by capacitance above a few GHz, so a capacitance from d to x lets the drain voltage move x and M2's gm then returns a current in phase against it, a negative conductance of about gm Cdx / Cx at the drain. K fell about linearly with Cdx: 1.30 at 0 fF, 1.09 at 10 fF, 0.90 at 21 fF, 0.66 at 35 fF.

Most of Cdx is in the fingers themselves. Magic gives one two-finger cascode unit 0.63 fF from its drain contact to each x contact with the generator's full-height vias and metal 2, and 0.27 fF with metal 1 alone. M2 has 80 such contact pairs, and any finger layout of a 160 um device has them.

We shortened the vias: the x contacts now have 40 % via coverage in the middle of the finger and the cascode drains 30 % at the end toward the drain gap, and the x strap on metal 3 was narrowed from 1.4 to 0.8 um so that it no longer lies over the drain vias. Cdx fell from 70 fF to 38 fF and K at ss_cold rose to 0.53 (0.53 to 0.68 over the corners). The gain step on the extracted core moved from 11.26 to 11.33 dB at its worst corner.

Reaching K above 1 by layout alone needs Cdx under about 20 fF at ss_cold, below what the contacts of M2's fingers alone hold, so the remedy lies in the circuit.

The fix is a damping branch at the drain, outside the core: 150 ohm of `rppd` in series with 0.1 pF of `cap_cmim` from d to vdd. At 2.44 GHz the capacitor's 650 ohm keeps the branch off the tank, and above about 10 GHz the resistor loads d more than the cascode's negative conductance can cancel. With ideal parts, 100 ohm and 0.2 pF also gave K above 3 but took 0.4 dB of gain, while 150 ohm and 0.1 pF took 0.03 dB. With the kit's devices (`signoff sim`, four locked corners, 2026-12-24) the least high-range K is 2.07 (ff_cold), mu is above 1 over the whole sweep, the high-range gain at tt is 15.42 dB and the worst step is 11.31 dB (ss_cold).
