# Time step of the conv bench

Made by `python3 runs/conv_timestep.py` on the generated tt deck at -7 dBm LO with the 3 dB loss on the I port (the weakest LO of the rows), changing only the largest time step of `.tran`. CPU is ngspice's user time on one thread.

| max step | gain_i_db | gain_q_db | phase_err_deg | I change from 1 ps | Q change from 1 ps | ngspice CPU s |
|---|---|---|---|---|---|---|
| 1p | 11.523 | 11.957 | 0.059 | +0.000 | +0.000 | 39 |
| 2p | 11.521 | 11.956 | 0.048 | -0.002 | -0.002 | 20 |
| 3p | 11.515 | 11.949 | 0.036 | -0.008 | -0.008 | 15 |
| 4p | 11.497 | 11.931 | 0.004 | -0.026 | -0.027 | 16 |
| 5p | 11.499 | 11.921 | 0.064 | -0.024 | -0.036 | 16 |
| 6p | 11.497 | 11.919 | 0.068 | -0.026 | -0.038 | 16 |

Every step up to 6 ps stays within 0.05 dB of the 1 ps run, so the bench uses 6 ps. Above 3 ps the CPU time no longer falls, because ngspice's truncation-error control then sets the step. A conv run takes about 16 to 20 CPU seconds, well inside its 90 s budget.
