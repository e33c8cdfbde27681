# Model bench under the cb_reference fault

Made by `python3 runs/fault_model.py cb_reference tt ss_hot` on commit fe623ac. The fault's patch (tests/faults/cb_reference.patch) was applied to a copy of the project, which was built and run through `signoff sim signoff/wasiq.toml model`, beside the same bench on the project itself. Gains are at -4 dBm LO with 3 dB of loss on the I port. The model's figures come from the model characterised on each circuit's own extracted core, and the transistor gains from the extracted core.

| Corner | Figure | Circuit as it is | With the fault | Change |
|---|---|---|---|---|
| tt | model_gain_i_db | 11.860 | 9.994 | -1.866 |
| tt | transistor_gain_i_db | 11.828 | 9.999 | -1.829 |
| tt | model_gain_q_db | 12.061 | 10.101 | -1.960 |
| tt | transistor_gain_q_db | 11.975 | 9.943 | -2.032 |
| tt | gain_error_db | 0.086 | 0.158 | +0.072 |
| tt | iip3_dbm | 3.994 | 0.741 | -3.253 |
| tt | iip3_estimate_dbm | 4.136 | 1.001 | -3.134 |
| tt | n_i | 1.485 | 1.061 | -0.424 |
| tt | n_q | 1.489 | 1.070 | -0.419 |
| ss_hot | model_gain_i_db | 11.403 | 8.660 | -2.743 |
| ss_hot | transistor_gain_i_db | 11.403 | 8.548 | -2.855 |
| ss_hot | model_gain_q_db | 11.728 | 8.842 | -2.886 |
| ss_hot | transistor_gain_q_db | 11.623 | 8.557 | -3.066 |
| ss_hot | gain_error_db | 0.104 | 0.284 | +0.180 |
| ss_hot | iip3_dbm | 2.470 | 1.183 | -1.286 |
| ss_hot | iip3_estimate_dbm | 2.587 | 1.437 | -1.150 |
| ss_hot | n_i | 1.441 | 1.064 | -0.377 |
| ss_hot | n_q | 1.445 | 1.075 | -0.371 |
