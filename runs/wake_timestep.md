# Time step of the wake bench

Made by `make wake-timestep` (python3 -m runs.wake_timestep) on commit 99346b1, with uncommitted changes in README.md, doc/, runs/, from the wake runs in build/signoff/wasiq.sim.wake/spec/wake. Each setting reran the generated deck with its largest step, reltol and linear solver changed together, six runs at a time. Changes are against the first setting. CPU is ngspice's own user and system time. The bench is chosen to keep its wake-up time within 2 ns of the first setting; the final gains are not judged by this bench.

| corner | max step | reltol | solver | wake_ns | wake_i_ns | wake_q_ns | gain_i_db | gain_q_db | wake change ns | I gain change | Q gain change | ngspice CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3p | 1e-4 | default | 127 | 124 | 127 | 11.774 | 11.901 | +0 | +0.000 | +0.000 | 292 |
| tt | 10p | 1e-3 | default | 127 | 124 | 127 | 11.524 | 11.674 | +0 | -0.251 | -0.228 | 105 |
| tt | 6p | 1e-4 | klu | 127 | 124 | 127 | 11.772 | 11.888 | +0 | -0.002 | -0.013 | 195 |
| tt | 10p | 1e-3 | klu | 127 | 124 | 127 | 11.524 | 11.674 | +0 | -0.251 | -0.228 | 66 |
| ss_hot | 3p | 1e-4 | default | 152 | 149 | 152 | 11.367 | 11.565 | +0 | +0.000 | +0.000 | 270 |
| ss_hot | 10p | 1e-3 | default | 152 | 149 | 152 | 10.999 | 11.251 | +0 | -0.367 | -0.314 | 93 |
| ss_hot | 6p | 1e-4 | klu | 152 | 149 | 152 | 11.347 | 11.544 | +0 | -0.019 | -0.020 | 190 |
| ss_hot | 10p | 1e-3 | klu | 152 | 149 | 152 | 10.999 | 11.251 | +0 | -0.367 | -0.314 | 72 |
| ff_cold | 3p | 1e-4 | default | 108 | 108 | 105 | 11.761 | 11.847 | +0 | +0.000 | +0.000 | 334 |
| ff_cold | 10p | 1e-3 | default | 108 | 108 | 105 | 11.582 | 11.673 | +0 | -0.179 | -0.173 | 141 |
| ff_cold | 6p | 1e-4 | klu | 108 | 108 | 105 | 11.754 | 11.842 | +0 | -0.007 | -0.005 | 203 |
| ff_cold | 10p | 1e-3 | klu | 108 | 108 | 105 | 11.582 | 11.673 | +0 | -0.179 | -0.173 | 82 |
