# Model bench under the cb_reference fault

Made by `python3 runs/fault_model.py cb_reference tt ss_hot` on commit 92113b7 with uncommitted changes. The fault's patch (tests/faults/cb_reference.patch) was applied to a copy of the project, which was built and run through `signoff sim signoff/wasiq.toml model`, beside the same bench on the project itself. Gains are at -4 dBm LO with 3 dB of loss on the I port. The model's figures come from the model characterised on each circuit's own extracted core, and the transistor gains from the extracted core.

| Corner | Figure | Circuit as it is | With the fault | Change |
|---|---|---|---|---|
| tt | model_gain_i_db | 11.847 | 10.007 | -1.840 |
| tt | transistor_gain_i_db | 11.828 | 9.999 | -1.829 |
| tt | model_gain_q_db | 12.050 | 10.118 | -1.932 |
| tt | transistor_gain_q_db | 11.973 | 9.940 | -2.033 |
| tt | gain_error_db | 0.077 | 0.178 | +0.101 |
| tt | iip3_dbm | 3.982 | 0.774 | -3.208 |
| tt | iip3_estimate_dbm | 4.136 | 1.001 | -3.134 |
| tt | n_i | 1.477 | 1.068 | -0.410 |
| tt | n_q | 1.483 | 1.078 | -0.405 |

At ss_hot the model bench stopped on the faulted circuit, so its rows there fail for want of a model: channel i: the phase law misses by 1.435 deg.
