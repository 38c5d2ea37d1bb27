# First DRC run of the drawn bias reference

The first run of the kit's KLayout deck on `lna_bias` found 9 errors, all at the weak start-up pull-up and at the heads of the two resistors. LVS matched on the same run.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| M1.b | Xpullup (0.15 by 8 um), inside the generated cell | at full length the gate contact's metal 1 comes within 0.15 um of the diffusion contacts' metal, because the 0.15 um diffusion is narrower than a contact | the pull-up is generated with its gate contact over half the gate (`polycov 50`) |
| M1.d | Xpullup's two diffusion contacts | their metal 1 is 0.3 by 0.21 um, 0.063 um², under the 0.09 um² minimum | each contact's metal 1 is widened away from the gate to 0.5 um |
| M2.d | the head of Xtrim_res that takes the trim column | the 0.5 um resistor's head carries 0.36 by 0.36 um of metal 2, 0.13 um², under 0.144 um² | a 0.44 by 0.36 um metal 2 pad over the head |
| M3.d | the via stacks at the degen and trim heads | 0.3 um square metal 3 pads, 0.09 um² | 0.3 by 0.5 um metal 3 pads |

After the fixes the deck found no error and LVS still matched (`signoff run signoff/lna_bias.toml --only drc,lvs`, 2026-12-24), and our own rule script gives a worst LU.b distance of 8.8 um (`make rules`).
