# The kit's M1.e misses a notch

The kit's KLayout deck checks M1.e as a separation between Metal1 and the parts of Metal1 wider than 0.3 um, over a projection of more than 1 um. KLayout does not pair two edges of one merged polygon in such a check, so a notch beside a wide line goes unseen. A U of Metal1 with two 0.5 um arms 0.2 um apart over 5 um passed the deck (its `run_drc.py`, tables metal1 and latchup, KLayout 0.30.12, 2026-12-24), while a separate 0.16 um line 0.215 um from a 0.5 um line was flagged. The deck writes Mn.e, Mn.f and TM2.bR the same way, but only M1.e was run on the notch.

Our layout rule script runs a single-layer space check instead, which sees notches, and keeps a pair when one of its edges lies on the wide part over more than the run limit. The `m1e_notch` case in the rule tests holds it at 0.2 um.

In the same runs the deck also passed N+ areas whose far side is 20.1 um from their tie, because part of each area lies within 20 um of it. The script measures the far side and fails them.
