# Time step of the conv bench

Made by `python3 runs/conv_timestep.py` on the generated tt decks with the 3 dB loss on the I port at each LO level, changing only the largest time step of `.tran`. Changes are against the 1 ps run of the same LO level. CPU is ngspice's user time on one thread.

| LO dBm | max step | gain_i_db | gain_q_db | phase_err_deg | I change | Q change | phase change | ngspice CPU s |
|---|---|---|---|---|---|---|---|---|
| -7 | 1p | 11.523 | 11.957 | 0.06 | +0.000 | +0.000 | +0.00 | 46 |
| -7 | 2p | 11.521 | 11.956 | 0.05 | -0.002 | -0.002 | -0.01 | 22 |
| -7 | 3p | 11.515 | 11.949 | 0.04 | -0.008 | -0.008 | -0.02 | 16 |
| -7 | 4p | 11.497 | 11.931 | 0.00 | -0.026 | -0.027 | -0.06 | 15 |
| -7 | 6p | 11.497 | 11.919 | 0.07 | -0.026 | -0.038 | +0.01 | 18 |
| -4 | 1p | 11.953 | 12.122 | 0.60 | +0.000 | +0.000 | +0.00 | 40 |
| -4 | 2p | 11.951 | 12.119 | 0.63 | -0.002 | -0.003 | +0.02 | 20 |
| -4 | 3p | 11.944 | 12.108 | 0.71 | -0.008 | -0.014 | +0.11 | 15 |
| -4 | 4p | 11.923 | 12.084 | 0.80 | -0.030 | -0.038 | +0.20 | 14 |
| -4 | 6p | 11.931 | 12.082 | 0.81 | -0.021 | -0.040 | +0.21 | 17 |
| 1 | 1p | 12.150 | 12.071 | 4.10 | +0.000 | +0.000 | +0.00 | 39 |
| 1 | 2p | 12.145 | 12.051 | 4.45 | -0.005 | -0.019 | +0.35 | 23 |
| 1 | 3p | 12.128 | 11.995 | 5.43 | -0.022 | -0.076 | +1.32 | 16 |
| 1 | 4p | 12.121 | 11.949 | 6.39 | -0.029 | -0.122 | +2.29 | 19 |
| 1 | 6p | 12.128 | 11.956 | 6.23 | -0.021 | -0.115 | +2.12 | 21 |

At -7 and -4 dBm every step up to 6 ps stays within 0.05 dB, but at +1 dBm the Q gain moves by 0.076 dB at 3 ps. The bench therefore uses 2 ps, the largest step within 0.05 dB at every LO level. It also keeps the phase error within 0.35 degree of the 1 ps run. A conv run then takes 20 to 23 CPU seconds, well inside its 90 s budget.
