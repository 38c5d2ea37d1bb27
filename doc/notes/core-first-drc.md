# First DRC runs of the drawn core

The first two runs of the kit's KLayout deck on the core, one on the array alone and one on the complete cell, found 14 errors, all in wiring that the script adds around the generated devices.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| M2.c1 | vss stubs of the replica and its inner dummy | the metal 2 stub stopped flush with the via 1 on the tie, with no end cap | stubs are drawn with the via helper, which puts 0.05 um of both metals around the via |
| M2.d, M3.d, M4.d | via stacks on the inverter's gates and the pull-down's gate | 0.2 um vias gave 0.3 um square pads of 0.09 um², under the 0.144 um² minimum area | those stacks use 0.3 um vias, so each pad is 0.16 um² |
| M2.b | g strap between the rppd foot and the pull-down's drain | a 0.15 um notch between the via stack's pad and the drain's pad | the strap is drawn as tall as the pad, so the three pieces make one rectangle |

After the fixes the deck found no error (`signoff run signoff/lna_core.toml --only drc`, 2026-12-24), and our own rule script (`layout/layout_rules.py`) gives a worst LU.b distance of 3.3 um.
