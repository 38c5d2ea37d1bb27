# The bias deck gave no figure for a reference that stays off

With the planted dead start-up drawn into the reference (`tests/faults/startup_dead.patch`), the bias block deck at ss_cold stopped without a figure: "the measure settle_ramp found nothing". The reference started from the supply ramp but never came back after power-down, so the supply current at the end of the run was near zero and the 2% band around it was never crossed. A `when` measure that finds nothing voids the whole run, so a dead restart read as a failed simulation rather than as a missed row.

Each start-up measure in `benches/bias.sp` now looks first at where the run ends. A band that is never left counts as zero, one not reached by the end of its window counts as the window's length, and a reference whose output current ends under half the design current (180 uA) has not restarted, so `restart_us` reads the run's length (40 us). With the fault, `bias_restart` then misses at ss_cold and ff_cold with 40 us, while at tt and ss_hot the same reference came back on its own, without the start-up branch, after 3.9 and 1.5 us (4.6 and 1.7 us with the overlap estimate), from the planted fault's entry in both runs of `signoff run signoff/lna_bias.toml`. A restart that rests on leakage is no design, so only the cold corners catch this fault.

On the extracted reference without the fault, the restart takes 0.07 to 0.17 us over the four corners and both readings. signoff reads a figure that far under its limit as one printed without its unit prefix, so the bench lists `restart_us` in `as_printed`.
