# Time step of the conv bench

Made by `python3 runs/conv_timestep.py` on the generated decks of `signoff sim signoff/wasiq.toml conv --corner tt,ss_hot --samples 0`, with iq_core drawn and extracted (commit e0427db), the 3 dB loss on the I port, at each LO level, changing only the largest time step of `.tran`. Changes are against the 1 ps run of the same corner and LO level. CPU is ngspice's user time on one thread, six runs at a time.

| corner | LO dBm | max step | gain_i_db | gain_q_db | gain_diff_db | phase_err_deg | I change | Q change | difference change | phase change | ngspice CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -7 | 1p | 11.494 | 11.836 | 0.342 | 0.15 | +0.000 | +0.000 | +0.000 | +0.00 | 106 |
| tt | -7 | 1.5p | 11.494 | 11.836 | 0.343 | 0.14 | -0.000 | +0.000 | +0.001 | -0.01 | 72 |
| tt | -7 | 2p | 11.493 | 11.836 | 0.343 | 0.14 | -0.001 | +0.000 | +0.001 | -0.01 | 55 |
| tt | -7 | 3p | 11.489 | 11.834 | 0.344 | 0.13 | -0.005 | -0.002 | +0.002 | -0.01 | 40 |
| tt | -4 | 1p | 11.833 | 11.972 | 0.138 | 0.11 | +0.000 | +0.000 | +0.000 | +0.00 | 105 |
| tt | -4 | 1.5p | 11.832 | 11.975 | 0.143 | 0.11 | -0.002 | +0.003 | +0.005 | +0.01 | 73 |
| tt | -4 | 2p | 11.831 | 11.976 | 0.146 | 0.13 | -0.003 | +0.005 | +0.007 | +0.02 | 57 |
| tt | -4 | 3p | 11.828 | 11.975 | 0.146 | 0.16 | -0.005 | +0.003 | +0.008 | +0.06 | 40 |
| tt | 1 | 1p | 12.008 | 12.013 | 0.006 | 1.38 | +0.000 | +0.000 | +0.000 | +0.00 | 106 |
| tt | 1 | 1.5p | 12.008 | 12.017 | 0.009 | 1.41 | +0.001 | +0.004 | +0.003 | +0.03 | 75 |
| tt | 1 | 2p | 12.008 | 12.018 | 0.009 | 1.43 | +0.001 | +0.004 | +0.003 | +0.05 | 58 |
| tt | 1 | 3p | 12.010 | 12.003 | 0.007 | 1.54 | +0.002 | -0.010 | +0.001 | +0.16 | 45 |
| ss_hot | -7 | 1p | 10.882 | 11.439 | 0.557 | 0.53 | +0.000 | +0.000 | +0.000 | +0.00 | 139 |
| ss_hot | -7 | 1.5p | 10.881 | 11.438 | 0.558 | 0.54 | -0.002 | -0.001 | +0.001 | +0.01 | 93 |
| ss_hot | -7 | 2p | 10.878 | 11.437 | 0.559 | 0.55 | -0.004 | -0.002 | +0.002 | +0.02 | 71 |
| ss_hot | -7 | 3p | 10.867 | 11.430 | 0.563 | 0.58 | -0.015 | -0.009 | +0.006 | +0.05 | 51 |
| ss_hot | -4 | 1p | 11.413 | 11.619 | 0.206 | 0.14 | +0.000 | +0.000 | +0.000 | +0.00 | 140 |
| ss_hot | -4 | 1.5p | 11.411 | 11.630 | 0.218 | 0.21 | -0.002 | +0.011 | +0.012 | +0.07 | 95 |
| ss_hot | -4 | 2p | 11.409 | 11.628 | 0.219 | 0.22 | -0.004 | +0.009 | +0.013 | +0.08 | 72 |
| ss_hot | -4 | 3p | 11.403 | 11.623 | 0.221 | 0.25 | -0.011 | +0.004 | +0.015 | +0.11 | 51 |
| ss_hot | 1 | 1p | 11.647 | 11.591 | 0.056 | 4.29 | +0.000 | +0.000 | +0.000 | +0.00 | 137 |
| ss_hot | 1 | 1.5p | 11.646 | 11.589 | 0.057 | 4.35 | -0.001 | -0.002 | +0.001 | +0.06 | 95 |
| ss_hot | 1 | 2p | 11.644 | 11.587 | 0.057 | 4.42 | -0.003 | -0.004 | +0.001 | +0.13 | 73 |
| ss_hot | 1 | 3p | 11.639 | 11.573 | 0.066 | 4.57 | -0.008 | -0.018 | +0.010 | +0.28 | 55 |

Every step up to 3 ps stays within 0.02 dB of the 1 ps run in each channel's gain and in the I/Q gain difference, at both corners and all three LO levels, against the 0.05 dB that the step is chosen by. The bench therefore uses 3 ps. The phase error at -4 dBm moves by at most 0.11 degree (ss_hot), and at +1 dBm by 0.28 degree. A conv run then takes 40 to 55 CPU seconds, inside its 90 s budget; 2 ps would take 55 to 73 s.

The circuit before the repair needed 2 ps, because at +1 dBm its Q gain moved by 0.076 dB at 3 ps at tt. That record was made at tt alone, and the review found that ss_hot moved further (0.046 dB in the Q gain at 2 ps). On the repaired and extracted circuit the same steps move the figures less.
