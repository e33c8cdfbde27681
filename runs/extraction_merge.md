# Merged MOS fingers against Magic's split fingers

Made by `make extraction-merge` (runs/extraction_merge.py) on commit 99f19a5, with uncommitted changes in runs/. Each deck was written by `signoff sim` and run by ngspice twice, once with the drawn cells as Magic extracts them and once with their parallel MOS fingers merged by layout/merge_fingers.py. Every run of the record ran at the same time, one ngspice a core on an otherwise idle machine; CPU is ngspice's own user and system time. The merged netlists also hold the starting guess of zero temperature rise at each HBT's thermal node that layout/merge_fingers.py writes; Magic's split netlists do not. The benches' own settings apply to both; every bench on ngspice's default sparse solver.

| bench | corner | figure | split | merged | change | within |
|---|---|---|---|---|---|---|
| conv | tt | gain_i_db | 11.81 | 11.81 | -0.0007 | yes (0.05) |
| conv | tt | gain_q_db | 11.94 | 11.94 | -0.0011 | yes (0.05) |
| conv | tt | phase_err_deg | 0.2226 | 0.2189 | -0.003766 | yes (0.1) |
| conv | tt | vce_max_v | 0.9676 | 0.97 | +0.002356 | yes (0.005) |
| conv | tt | CPU s | 93 | 59 | 0.64 times | |
| conv | ss_hot | gain_i_db | 11.38 | 11.38 | -0.0006 | yes (0.05) |
| conv | ss_hot | gain_q_db | 11.59 | 11.59 | -0.0014 | yes (0.05) |
| conv | ss_hot | phase_err_deg | 0.1951 | 0.1949 | -0.000261 | yes (0.1) |
| conv | ss_hot | vce_max_v | 0.9202 | 0.9227 | +0.002471 | yes (0.005) |
| conv | ss_hot | CPU s | 134 | 60 | 0.44 times | |
| wake | ss_hot | wake_ns | 152 | 152 | +0 | yes (2) |
| wake | ss_hot | wake_i_ns | 149 | 149 | +0 | yes (2) |
| wake | ss_hot | wake_q_ns | 152 | 152 | +0 | yes (2) |
| wake | ss_hot | CPU s | 204 | 98 | 0.48 times | |
| bias_start | ff_hot | vce_max_v | 1.436 | 1.434 | -0.00166 | yes (0.005) |
| bias_start | ff_hot | pd_current_ua | 1.024 | 1.024 | -2e-05 |  |
| bias_start | ff_hot | core_start_ns | 44.77 | 44.77 | +0.0013 |  |
| bias_start | ff_hot | CPU s | 42 | 20 | 0.46 times | |

Every compared figure is within its tolerance.
