# Merged MOS fingers against Magic's split fingers

This record was not made by `make extraction-merge` (runs/extraction_merge.py): its wake case at ss_hot fails
the operating point on the merged netlist, so the script stops there. It gathers what was run by hand on the
working tree before commit 1a390f7, with layout/merge_fingers.py as committed (each merged device keeps its
finger count in ng), from the run folders named below. None of it was repeated.

## Whole sign-off on merged netlists

`make check` with every drawn cell of every configuration signed off on its merged netlist (`extracted =`),
bias_start in signoff/bias.toml alone, the configurations side by side and a 1 Tohm node shunt in every
simulation, on 8 cores:

| figure | value |
|---|---|
| wall time | 1338 s |
| CPU time | 9014 s user, 81 s system (152 CPU-minutes) |
| bias, iq_core | SIGNOFF PASS (bias_start's five runs in 152 s of wall time) |
| wasiq | SIGNOFF FAIL: 17 of 19 rows met; iq_gain_diff_mismatch_hot and iq_phase_mismatch_hot had 10 of 20 runs each with no value (samples 2, 5, 6, 7 and 8 at ss_hot failed the operating point); if_pole_cap not caught, because its ifbw run at ss_hot failed the operating point |

The CPU time counts 21 runs that stopped at their operating point, so a passing run would cost somewhat more.
The same set-up on split netlists took about 4200 s of wall time in CI on commit 5b36c7b, with bias_start in
two configurations and the configurations one after another.

## Operating point at ss_hot, sample by sample

The generated conv decks of ss_hot, -7 dBm, +3 dB skew, samples 1, 2, 5, 6, 7 and 8 (build/signoff/wasiq/spec/conv
of that run) were rerun with the transient cut away, changing one thing at a time. A sample fails when any
operating point of the reference trim fails.

| change | samples failing, of 1, 2, 5, 6, 7, 8 |
|---|---|
| none (merged netlists, gmin 0.1 nS, 1 Tohm shunt) | 5 (all but 1) |
| Magic's split netlists for both cells | 0 |
| merged iq_core, split bias | 5 |
| split iq_core, merged bias | 1 |
| merged without ng (one finger a device) | 4 |
| gmin 1 nS / 0.3 nS / 0.03 nS / 0.01 nS | 3 / 4 / 2 / 4 |
| 100 gmin steps; source steps alone (200); 400 iterations and 50 gmin steps | 6 / 6 / 6 |
| guesses for the quad tails and mirror nodes; guess of 0.8 V at the iref pin; diode clamp from the iref source to vdd | 5 / 4 / 5 |
| shorted dummies left out | 4 |
| transient start of 1 us in 1 ns steps, or 300 ns in 200 ps steps, supplies not ramped | 5 / 5 |
| transient start of 1 us in 1 ns steps with the supplies ramped over 500 ns | 0, but to a state with no current at the iref pin |

## Single runs

| bench | corner | split | merged | note |
|---|---|---|---|---|
| model, CPU s | tt | 536 (held 6, transistor conv 69, model conv 15, two-tone 97, five switching runs 350) | 330 | merged before ng was kept; split in `signoff sim signoff/wasiq.toml model --corner tt` on commit 1a390f7's tree |
| wake, CPU s | ss_hot | over 921 (stopped) | 274 | merged before ng was kept, wake-up 152 ns in both |
| held IF response at 1 GHz, ss_hot | ss_hot | 3.655 dB | 3.435 dB (1.496 dB with ng = 1) | within 0.01 dB at 200 MHz with ng kept |

The merged netlists are not signed off on; CI simulates Magic's split netlists.
