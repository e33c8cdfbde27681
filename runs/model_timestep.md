# Time step of the model bench

Made by `make model-timestep` (python3 -m runs.model_timestep) on commit 99346b1, with uncommitted changes in README.md, doc/, runs/, from the model bench's runs in build/signoff/wasiq.sim.model/spec/model. Each setting reran the whole bench at the corner, changing only the largest step of the five switching runs of the characterisation and of the two two-tone runs; the transistor conv run keeps the conv bench's 4 ps. Changes are against the first setting. CPU is each ngspice run's own user and system time, summed by kind, with four settings running at a time.

| corner | switching step | two-tone step | gain_error_db | model gain I dB | transistor gain I dB | iip3_dbm | gain error change | IIP3 change | switching CPU s | two-tone CPU s | other CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2p | 2p | 0.093 | 11.817 | 11.805 | 4.13 | +0.000 | +0.00 | 317 | 77 | 57 |
| tt | 3p | 3p | 0.092 | 11.817 | 11.805 | 4.01 | -0.001 | -0.13 | 236 | 66 | 54 |
| tt | 4p | 4p | 0.090 | 11.815 | 11.805 | 4.09 | -0.003 | -0.04 | 185 | 45 | 53 |
| tt | 6p | 6p | 0.070 | 11.797 | 11.805 | 4.06 | -0.024 | -0.07 | 148 | 56 | 53 |
| ss_hot | 2p | 2p | 0.121 | 11.366 | 11.384 | 2.52 | +0.000 | +0.00 | 316 | 71 | 57 |
| ss_hot | 3p | 3p | 0.119 | 11.364 | 11.384 | 2.50 | -0.002 | -0.02 | 225 | 60 | 53 |
| ss_hot | 4p | 4p | 0.111 | 11.360 | 11.384 | 2.43 | -0.010 | -0.10 | 183 | 52 | 52 |
| ss_hot | 6p | 6p | 0.109 | 11.336 | 11.384 | 2.34 | -0.012 | -0.19 | 150 | 54 | 58 |

The bench is chosen to keep its gain error within 0.05 dB of the first setting at both corners.
