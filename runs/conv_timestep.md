# Time step of the conv bench

Made by `python3 runs/conv_timestep.py` on the generated decks of `signoff sim signoff/wasiq.toml conv --corner tt,ss_hot --samples 0`, with iq_core and bias drawn and extracted, on commit 402a47a with the KLU solver and a 1 Tohm shunt on every node (committed next and later dropped from the conv bench for its operating point; a KLU run and a default-solver run of the same deck agree within 1e-6 dB at tt), the 3 dB loss on the I port, at each LO level, changing only the largest time step of `.tran`. Changes are against the 1 ps run of the same corner and LO level. CPU is ngspice's user time on one thread, six runs at a time, with other runs sharing the machine.

| corner | LO dBm | max step | gain_i_db | gain_q_db | gain_diff_db | phase_err_deg | I change | Q change | difference change | phase change | ngspice CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -7 | 1p | 11.483 | 11.816 | 0.333 | 0.13 | +0.000 | +0.000 | +0.000 | +0.00 | 201 |
| tt | -7 | 2p | 11.482 | 11.816 | 0.334 | 0.12 | -0.001 | -0.000 | +0.000 | -0.00 | 106 |
| tt | -7 | 3p | 11.479 | 11.814 | 0.335 | 0.11 | -0.004 | -0.003 | +0.002 | -0.01 | 75 |
| tt | -7 | 4p | 11.470 | 11.805 | 0.335 | 0.10 | -0.014 | -0.012 | +0.002 | -0.03 | 60 |
| tt | -4 | 1p | 11.815 | 11.944 | 0.130 | 0.14 | +0.000 | +0.000 | +0.000 | +0.00 | 201 |
| tt | -4 | 2p | 11.815 | 11.945 | 0.130 | 0.16 | -0.000 | +0.001 | +0.001 | +0.02 | 110 |
| tt | -4 | 3p | 11.812 | 11.943 | 0.131 | 0.19 | -0.002 | -0.001 | +0.001 | +0.05 | 78 |
| tt | -4 | 4p | 11.806 | 11.936 | 0.130 | 0.22 | -0.009 | -0.008 | +0.000 | +0.09 | 63 |
| tt | 1 | 1p | 11.971 | 11.942 | 0.030 | 1.48 | +0.000 | +0.000 | +0.000 | +0.00 | 196 |
| tt | 1 | 2p | 11.972 | 11.943 | 0.029 | 1.53 | +0.001 | +0.001 | -0.000 | +0.05 | 112 |
| tt | 1 | 3p | 11.971 | 11.941 | 0.030 | 1.61 | -0.000 | -0.001 | +0.001 | +0.12 | 82 |
| tt | 1 | 4p | 11.965 | 11.932 | 0.033 | 1.70 | -0.006 | -0.010 | +0.003 | +0.22 | 67 |
| ss_hot | -7 | 1p | 10.882 | 11.431 | 0.550 | 0.52 | +0.000 | +0.000 | +0.000 | +0.00 | 179 |
| ss_hot | -7 | 2p | 10.877 | 11.429 | 0.551 | 0.53 | -0.004 | -0.002 | +0.002 | +0.02 | 96 |
| ss_hot | -7 | 3p | 10.867 | 11.422 | 0.555 | 0.57 | -0.014 | -0.009 | +0.006 | +0.05 | 73 |
| ss_hot | -7 | 4p | 10.847 | 11.405 | 0.558 | 0.64 | -0.035 | -0.026 | +0.009 | +0.12 | 59 |
| ss_hot | -4 | 1p | 11.410 | 11.613 | 0.203 | 0.21 | +0.000 | +0.000 | +0.000 | +0.00 | 173 |
| ss_hot | -4 | 2p | 11.407 | 11.611 | 0.204 | 0.23 | -0.002 | -0.002 | +0.001 | +0.02 | 93 |
| ss_hot | -4 | 3p | 11.401 | 11.606 | 0.205 | 0.25 | -0.009 | -0.006 | +0.003 | +0.04 | 66 |
| ss_hot | -4 | 4p | 11.384 | 11.590 | 0.206 | 0.19 | -0.025 | -0.022 | +0.003 | -0.02 | 56 |
| ss_hot | 1 | 1p | 11.630 | 11.537 | 0.093 | 4.25 | +0.000 | +0.000 | +0.000 | +0.00 | 169 |
| ss_hot | 1 | 2p | 11.628 | 11.534 | 0.094 | 4.35 | -0.002 | -0.003 | +0.001 | +0.10 | 90 |
| ss_hot | 1 | 3p | 11.622 | 11.529 | 0.093 | 4.45 | -0.007 | -0.007 | -0.000 | +0.19 | 65 |
| ss_hot | 1 | 4p | 11.608 | 11.512 | 0.096 | 4.37 | -0.021 | -0.024 | +0.003 | +0.12 | 59 |

Every step up to 4 ps stays within 0.05 dB of the 1 ps run in each channel's gain and in the I/Q gain difference, at both corners and all three LO levels, against the 0.05 dB that the step is chosen by. The largest change is -0.035 dB in the I gain at ss_hot and -7 dBm; the I/Q gain difference moves by at most 0.009 dB. The bench therefore uses 4 ps, which took about 18 percent less CPU than 3 ps here. The phase error at -4 dBm moves by at most 0.09 degree (tt), and at -7 and +1 dBm by at most 0.22 degree.

Before bias was drawn the bench used 3 ps, chosen by the same criterion on the extracted core alone (commit e0427db), when 4 ps was not tried; the circuit before the repair needed 2 ps. Drawing bias doubled the CPU time of a run (Design failures, "Simulation time of the drawn bias").
