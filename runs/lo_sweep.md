# LO power sweep at the sign-off corners

The converter's conversion gain of each channel, I/Q gain difference and I/Q phase error against LO power from -10 to +4 dBm in 1 dB steps, at the five sign-off corners, with 3 dB of extra LO loss on the I port (lo_skew_db = +3) and on the Q port (lo_skew_db = -3). RF is -40 dBm at 5.8 GHz, LO at 5.76 GHz, and each figure is fitted over 30 to 55 ns of the conv bench.

Every curve comes from the model: model/wasiq_core.va in place of both mixer cores, with parameters characterised from the extracted core at the same corner, while bias and the passives stay SPICE. Beside each curve there is one conv run of the extracted core at -10 dBm, the low edge of the LO window, where the weak quad is least switched and the model has the most to get right. Apart from the block runs of the characterisation, nothing else was run on the transistors, and no schematic core was run.

Made by `python3 runs/lo_sweep.py > runs/lo_sweep.md`. For each corner it writes build/records/lo_sweep_CORNER.toml and runs `signoff sim build/records/lo_sweep_CORNER.toml lo_sweep_CORNER --corner CORNER --samples 0`, whose command `python3 runs/lo_sweep.py corner` characterises the core, writes wasiq_core_model.lib and runs the conv decks in the corner's run folder, build/signoff/lo_sweep_CORNER.sim.lo_sweep_CORNER/spec/lo_sweep_CORNER/CORNER. Each deck there is named after its run, such as model_skew+3_lo-4dbm.sp or transistor_skew-3_lo-10dbm.sp. Three corners ran at a time, and the whole record took 16 minutes of wall time. It started on commit 92113b7 with uncommitted changes in the tree, so the commit alone does not reproduce it. Modified or untracked then: README.md, signoff/pending, doc/datasheet.rst, runs/blockers.md, runs/blockers.md.new, runs/ism_band.md.new, runs/linearity.md, runs/linearity.md.new, runs/lo_sweep.md.new.

The netlist that signoff handed to each corner labels iq_core "iq_core, extracted by Magic". bias carries no such label, since it has no layout and stays its schematic. The passives (balun, coupler, transformers) are the SPICE models in ip/ in every run.

## Summary

The specification holds the I/Q gain difference to at most 1 dB for LO from -7 to +1 dBm with 3 dB of loss on either port, and the I/Q phase error to at most 3 degrees at -4 dBm. Levels below -7 dBm and above +1 dBm lie outside the specified range, so the sweep there shows the margin and is held to no limit. The window is the run of levels through -4 dBm where the model keeps the difference within 1 dB with the loss on either port. Each edge is the last level inside it, with the 1 dB crossing interpolated between that level and the next one out.

| corner | worst I/Q gain difference, -7 to +1 dBm, dB | at | window, dBm | worst phase error at -4 dBm, deg | worst phase error, -10 to +4 dBm, deg | at |
|---|---|---|---|---|---|---|
| tt | 0.435 | -7 dBm, loss on I port | the whole sweep, -10 to +4 | 0.20 | 1.32 | +2 dBm, loss on I port |
| ss_cold | 0.341 | -7 dBm, loss on I port | the whole sweep, -10 to +4 | 0.69 | 0.99 | -9 dBm, loss on I port |
| ss_hot | 0.664 | -7 dBm, loss on I port | -8 (1 dB at -9.0) to +4 (end of sweep) | 0.17 | 2.66 | +1 dBm, loss on I port |
| ff_cold | 0.271 | -7 dBm, loss on I port | the whole sweep, -10 to +4 | 0.44 | 1.23 | +2 dBm, loss on I port |
| ff_hot | 0.634 | -7 dBm, loss on I port | -9 (1 dB at -9.2) to +4 (end of sweep) | 0.51 | 1.79 | +2 dBm, loss on I port |

On the model the specification's gain difference and phase limits are met at every corner. How far the model's phase can be trusted is the subject of Phase error across the LO range below.

## Model against the extracted core

Each row compares the extracted core's conv run at -10 dBm with the model's point at the same corner, level and skew.

| corner | 3 dB loss on | figure | extracted core | model | model less extracted |
|---|---|---|---|---|---|
| tt | I port | I gain, dB | 10.689 | 10.596 | -0.092 |
| tt | I port | Q gain, dB | 11.494 | 11.443 | -0.051 |
| tt | I port | I/Q gain difference, dB | 0.805 | 0.847 | +0.041 |
| tt | I port | I/Q phase error, deg | 0.261 | 0.226 | -0.034 |
| tt | Q port | I gain, dB | 11.496 | 11.430 | -0.065 |
| tt | Q port | Q gain, dB | 10.697 | 10.605 | -0.092 |
| tt | Q port | I/Q gain difference, dB | 0.799 | 0.825 | +0.027 |
| tt | Q port | I/Q phase error, deg | 0.446 | 0.421 | -0.025 |
| ss_cold | I port | I gain, dB | 11.622 | 11.482 | -0.140 |
| ss_cold | I port | Q gain, dB | 12.255 | 12.184 | -0.072 |
| ss_cold | I port | I/Q gain difference, dB | 0.633 | 0.702 | +0.069 |
| ss_cold | I port | I/Q phase error, deg | 1.036 | 0.988 | -0.049 |
| ss_cold | Q port | I gain, dB | 12.245 | 12.160 | -0.085 |
| ss_cold | Q port | Q gain, dB | 11.675 | 11.535 | -0.140 |
| ss_cold | Q port | I/Q gain difference, dB | 0.570 | 0.625 | +0.055 |
| ss_cold | Q port | I/Q phase error, deg | 0.696 | 0.631 | -0.065 |
| ss_hot | I port | I gain, dB | 9.709 | 9.603 | -0.106 |
| ss_hot | I port | Q gain, dB | 10.916 | 10.813 | -0.104 |
| ss_hot | I port | I/Q gain difference, dB | 1.207 | 1.210 | +0.003 |
| ss_hot | I port | I/Q phase error, deg | 0.941 | 0.857 | -0.083 |
| ss_hot | Q port | I gain, dB | 10.893 | 10.781 | -0.112 |
| ss_hot | Q port | Q gain, dB | 9.804 | 9.687 | -0.116 |
| ss_hot | Q port | I/Q gain difference, dB | 1.090 | 1.094 | +0.004 |
| ss_hot | Q port | I/Q phase error, deg | 0.617 | 0.609 | -0.008 |
| ff_cold | I port | I gain, dB | 11.094 | 11.046 | -0.048 |
| ff_cold | I port | Q gain, dB | 11.611 | 11.612 | +0.001 |
| ff_cold | I port | I/Q gain difference, dB | 0.517 | 0.566 | +0.050 |
| ff_cold | I port | I/Q phase error, deg | 0.306 | 0.291 | -0.015 |
| ff_cold | Q port | I gain, dB | 11.599 | 11.589 | -0.011 |
| ff_cold | Q port | Q gain, dB | 11.112 | 11.071 | -0.041 |
| ff_cold | Q port | I/Q gain difference, dB | 0.488 | 0.517 | +0.030 |
| ff_cold | Q port | I/Q phase error, deg | 0.495 | 0.478 | -0.017 |
| ff_hot | I port | I gain, dB | 9.141 | 9.095 | -0.046 |
| ff_hot | I port | Q gain, dB | 10.279 | 10.236 | -0.043 |
| ff_hot | I port | I/Q gain difference, dB | 1.138 | 1.142 | +0.004 |
| ff_hot | I port | I/Q phase error, deg | 0.349 | 0.363 | +0.014 |
| ff_hot | Q port | I gain, dB | 10.251 | 10.194 | -0.057 |
| ff_hot | Q port | Q gain, dB | 9.176 | 9.131 | -0.045 |
| ff_hot | Q port | I/Q gain difference, dB | 1.075 | 1.063 | -0.012 |
| ff_hot | Q port | I/Q phase error, deg | 0.449 | 0.474 | +0.024 |

The model stays within 0.14 dB of the extracted core on each channel's gain, within 0.07 dB on the I/Q gain difference and within 0.08 degrees on the phase error at -10 dBm.

## Phase error across the LO range

Each channel's IF phase moves with its own LO amplitude (the record Gain and IF phase against LO amplitude). The model carries that as a parabola in the LO amplitude about 250 mV, fitted to the characterisation's runs from 100 to 700 mV, and holds the phase term at its 700 mV value above that (the strong quad passes 700 mV near +2 dBm with no extra loss). The record Time step of the conv bench ran the extracted core at -7, -4 and +1 dBm with the loss on the I port at tt and ss_hot (commit e0427db, 3 ps step). Its figures beside this record's model:

| corner | LO, dBm | I/Q gain difference, extracted | model | phase error, extracted | model |
|---|---|---|---|---|---|
| tt | -7 | 0.344 | 0.435 | 0.13 | 0.21 |
| tt | -4 | 0.146 | 0.203 | 0.16 | 0.00 |
| tt | +1 | 0.007 | 0.068 | 1.54 | 1.13 |
| ss_hot | -7 | 0.563 | 0.664 | 0.58 | 0.68 |
| ss_hot | -4 | 0.221 | 0.325 | 0.25 | 0.17 |
| ss_hot | +1 | 0.066 | 0.097 | 4.57 | 2.66 |

ip/ and layout/ differ from commit e0427db in comments only, so these are runs of the same circuit.

The model reads the I/Q gain difference 0.03 to 0.10 dB above the extracted core, so its window edges lean to the safe side. Its phase error reads from 0.10 degrees above to 1.91 degrees below the extracted core's, the largest shortfall at ss_hot and +1 dBm. The specification holds phase at -4 dBm only.

## Model parameters

The parameters that each corner's characterisation found, as written into wasiq_core_model.lib in the corner's run folder, with the fit record in characterise.log beside it.

| corner | channel | n | rf_gain | phase term at 250 mV, deg | slope, deg/V | curvature, deg/V^2 |
|---|---|---|---|---|---|---|
| tt | I | 1.477 | 0.9817 | -4.38 | +0.01 | -10.61 |
| tt | Q | 1.483 | 0.9837 | -4.38 | -0.04 | -10.70 |
| ss_cold | I | 1.692 | 0.9791 | -3.73 | -0.16 | -11.66 |
| ss_cold | Q | 1.697 | 0.9804 | -3.71 | -0.19 | -11.54 |
| ss_hot | I | 1.430 | 0.9767 | -7.28 | -3.41 | -21.79 |
| ss_hot | Q | 1.435 | 0.9787 | -7.27 | -3.46 | -21.89 |
| ff_cold | I | 1.462 | 0.9790 | -2.67 | +1.52 | -7.49 |
| ff_cold | Q | 1.469 | 0.9807 | -2.68 | +1.50 | -7.41 |
| ff_hot | I | 1.352 | 0.9820 | -4.92 | +0.53 | -9.76 |
| ff_hot | Q | 1.358 | 0.9846 | -4.93 | +0.51 | -9.79 |

## Sweeps

Gains and the I/Q gain difference are in dB and the phase error in degrees, all from the model. "specified" marks the levels inside the specification's range of -7 to +1 dBm.

### tt

| LO, dBm | specified | I gain, loss on I | Q gain, loss on I | I/Q diff, loss on I | phase, loss on I | I gain, loss on Q | Q gain, loss on Q | I/Q diff, loss on Q | phase, loss on Q |
|---|---|---|---|---|---|---|---|---|---|
| -10 | no | 10.60 | 11.44 | 0.847 | 0.23 | 11.43 | 10.60 | 0.825 | 0.42 |
| -9 | no | 10.93 | 11.62 | 0.689 | 0.24 | 11.61 | 10.94 | 0.663 | 0.42 |
| -8 | no | 11.20 | 11.76 | 0.552 | 0.24 | 11.74 | 11.22 | 0.523 | 0.41 |
| -7 | yes | 11.43 | 11.86 | 0.435 | 0.21 | 11.85 | 11.44 | 0.405 | 0.39 |
| -6 | yes | 11.60 | 11.94 | 0.340 | 0.16 | 11.93 | 11.62 | 0.309 | 0.34 |
| -5 | yes | 11.74 | 12.00 | 0.263 | 0.09 | 11.99 | 11.76 | 0.233 | 0.28 |
| -4 | yes | 11.85 | 12.05 | 0.203 | 0.00 | 12.04 | 11.86 | 0.173 | 0.20 |
| -3 | yes | 11.93 | 12.09 | 0.159 | 0.13 | 12.07 | 11.94 | 0.127 | 0.09 |
| -2 | yes | 11.99 | 12.11 | 0.126 | 0.29 | 12.10 | 12.00 | 0.093 | 0.05 |
| -1 | yes | 12.03 | 12.14 | 0.102 | 0.50 | 12.12 | 12.05 | 0.068 | 0.26 |
| 0 | yes | 12.07 | 12.15 | 0.082 | 0.77 | 12.13 | 12.09 | 0.048 | 0.52 |
| +1 | yes | 12.10 | 12.17 | 0.068 | 1.13 | 12.15 | 12.11 | 0.034 | 0.87 |
| +2 | no | 12.12 | 12.18 | 0.057 | 1.32 | 12.16 | 12.14 | 0.023 | 1.02 |
| +3 | no | 12.13 | 12.18 | 0.049 | 0.92 | 12.17 | 12.15 | 0.014 | 0.62 |
| +4 | no | 12.15 | 12.19 | 0.042 | 0.37 | 12.17 | 12.17 | 0.006 | 0.07 |

- Loss on the I port: the model's 1 dB window is the whole sweep, -10 to +4 dBm.
- Loss on the Q port: the model's 1 dB window is the whole sweep, -10 to +4 dBm.

### ss_cold

| LO, dBm | specified | I gain, loss on I | Q gain, loss on I | I/Q diff, loss on I | phase, loss on I | I gain, loss on Q | Q gain, loss on Q | I/Q diff, loss on Q | phase, loss on Q |
|---|---|---|---|---|---|---|---|---|---|
| -10 | no | 11.48 | 12.18 | 0.702 | 0.99 | 12.16 | 11.54 | 0.625 | 0.63 |
| -9 | no | 11.75 | 12.31 | 0.560 | 0.99 | 12.29 | 11.80 | 0.491 | 0.63 |
| -8 | no | 11.98 | 12.41 | 0.439 | 0.97 | 12.40 | 12.02 | 0.380 | 0.63 |
| -7 | yes | 12.15 | 12.49 | 0.341 | 0.93 | 12.47 | 12.19 | 0.290 | 0.59 |
| -6 | yes | 12.29 | 12.55 | 0.261 | 0.87 | 12.53 | 12.31 | 0.219 | 0.53 |
| -5 | yes | 12.39 | 12.59 | 0.200 | 0.79 | 12.58 | 12.41 | 0.165 | 0.46 |
| -4 | yes | 12.47 | 12.62 | 0.154 | 0.69 | 12.61 | 12.49 | 0.123 | 0.36 |
| -3 | yes | 12.53 | 12.65 | 0.120 | 0.55 | 12.64 | 12.55 | 0.092 | 0.23 |
| -2 | yes | 12.58 | 12.67 | 0.095 | 0.37 | 12.66 | 12.59 | 0.068 | 0.07 |
| -1 | yes | 12.61 | 12.69 | 0.075 | 0.12 | 12.67 | 12.63 | 0.049 | 0.15 |
| 0 | yes | 12.64 | 12.70 | 0.061 | 0.19 | 12.69 | 12.65 | 0.036 | 0.46 |
| +1 | yes | 12.66 | 12.71 | 0.049 | 0.61 | 12.70 | 12.67 | 0.026 | 0.84 |
| +2 | no | 12.67 | 12.71 | 0.042 | 0.65 | 12.70 | 12.69 | 0.019 | 0.93 |
| +3 | no | 12.69 | 12.72 | 0.035 | 0.21 | 12.71 | 12.70 | 0.013 | 0.46 |
| +4 | no | 12.70 | 12.73 | 0.030 | 0.40 | 12.71 | 12.71 | 0.008 | 0.18 |

- Loss on the I port: the model's 1 dB window is the whole sweep, -10 to +4 dBm.
- Loss on the Q port: the model's 1 dB window is the whole sweep, -10 to +4 dBm.

### ss_hot

| LO, dBm | specified | I gain, loss on I | Q gain, loss on I | I/Q diff, loss on I | phase, loss on I | I gain, loss on Q | Q gain, loss on Q | I/Q diff, loss on Q | phase, loss on Q |
|---|---|---|---|---|---|---|---|---|---|
| -10 | no | 9.60 | 10.81 | 1.210 | 0.86 | 10.78 | 9.69 | 1.094 | 0.61 |
| -9 | no | 10.06 | 11.06 | 1.009 | 0.83 | 11.03 | 10.13 | 0.900 | 0.55 |
| -8 | no | 10.44 | 11.27 | 0.825 | 0.76 | 11.23 | 10.51 | 0.725 | 0.49 |
| -7 | yes | 10.76 | 11.42 | 0.664 | 0.68 | 11.39 | 10.82 | 0.575 | 0.40 |
| -6 | yes | 11.01 | 11.54 | 0.529 | 0.58 | 11.52 | 11.07 | 0.447 | 0.29 |
| -5 | yes | 11.22 | 11.63 | 0.417 | 0.41 | 11.61 | 11.27 | 0.342 | 0.13 |
| -4 | yes | 11.38 | 11.70 | 0.325 | 0.17 | 11.68 | 11.42 | 0.260 | 0.09 |
| -3 | yes | 11.51 | 11.76 | 0.252 | 0.15 | 11.74 | 11.54 | 0.195 | 0.37 |
| -2 | yes | 11.60 | 11.80 | 0.194 | 0.57 | 11.78 | 11.64 | 0.144 | 0.74 |
| -1 | yes | 11.68 | 11.83 | 0.152 | 1.10 | 11.81 | 11.71 | 0.105 | 1.21 |
| 0 | yes | 11.73 | 11.85 | 0.120 | 1.79 | 11.84 | 11.76 | 0.076 | 1.82 |
| +1 | yes | 11.78 | 11.87 | 0.097 | 2.66 | 11.85 | 11.80 | 0.054 | 2.62 |
| +2 | no | 11.81 | 11.89 | 0.080 | 2.60 | 11.87 | 11.83 | 0.038 | 2.63 |
| +3 | no | 11.83 | 11.90 | 0.066 | 1.55 | 11.88 | 11.85 | 0.026 | 1.51 |
| +4 | no | 11.85 | 11.91 | 0.056 | 0.15 | 11.89 | 11.87 | 0.016 | 0.05 |

- Loss on the I port: the model's 1 dB window is -8 (1 dB at -9.0) to +4 (end of sweep) dBm.
- Loss on the Q port: the model's 1 dB window is -9 (1 dB at -9.5) to +4 (end of sweep) dBm.

### ff_cold

| LO, dBm | specified | I gain, loss on I | Q gain, loss on I | I/Q diff, loss on I | phase, loss on I | I gain, loss on Q | Q gain, loss on Q | I/Q diff, loss on Q | phase, loss on Q |
|---|---|---|---|---|---|---|---|---|---|
| -10 | no | 11.05 | 11.61 | 0.566 | 0.29 | 11.59 | 11.07 | 0.517 | 0.48 |
| -9 | no | 11.27 | 11.72 | 0.448 | 0.30 | 11.70 | 11.30 | 0.404 | 0.48 |
| -8 | no | 11.46 | 11.80 | 0.350 | 0.31 | 11.79 | 11.48 | 0.310 | 0.48 |
| -7 | yes | 11.60 | 11.87 | 0.271 | 0.32 | 11.85 | 11.62 | 0.234 | 0.48 |
| -6 | yes | 11.71 | 11.92 | 0.209 | 0.34 | 11.90 | 11.72 | 0.175 | 0.48 |
| -5 | yes | 11.79 | 11.95 | 0.162 | 0.37 | 11.94 | 11.81 | 0.129 | 0.47 |
| -4 | yes | 11.85 | 11.98 | 0.127 | 0.41 | 11.96 | 11.87 | 0.094 | 0.44 |
| -3 | yes | 11.90 | 12.00 | 0.100 | 0.47 | 11.99 | 11.92 | 0.069 | 0.39 |
| -2 | yes | 11.94 | 12.02 | 0.081 | 0.54 | 12.00 | 11.95 | 0.051 | 0.32 |
| -1 | yes | 11.97 | 12.03 | 0.067 | 0.64 | 12.02 | 11.98 | 0.036 | 0.22 |
| 0 | yes | 11.99 | 12.04 | 0.055 | 0.78 | 12.03 | 12.00 | 0.024 | 0.09 |
| +1 | yes | 12.00 | 12.05 | 0.046 | 0.97 | 12.04 | 12.02 | 0.016 | 0.09 |
| +2 | no | 12.02 | 12.06 | 0.039 | 1.23 | 12.04 | 12.03 | 0.010 | 0.33 |
| +3 | no | 12.03 | 12.06 | 0.034 | 1.09 | 12.05 | 12.04 | 0.005 | 0.25 |
| +4 | no | 12.04 | 12.07 | 0.030 | 0.86 | 12.05 | 12.05 | 0.001 | 0.01 |

- Loss on the I port: the model's 1 dB window is the whole sweep, -10 to +4 dBm.
- Loss on the Q port: the model's 1 dB window is the whole sweep, -10 to +4 dBm.

### ff_hot

| LO, dBm | specified | I gain, loss on I | Q gain, loss on I | I/Q diff, loss on I | phase, loss on I | I gain, loss on Q | Q gain, loss on Q | I/Q diff, loss on Q | phase, loss on Q |
|---|---|---|---|---|---|---|---|---|---|
| -10 | no | 9.09 | 10.24 | 1.142 | 0.36 | 10.19 | 9.13 | 1.063 | 0.47 |
| -9 | no | 9.53 | 10.49 | 0.955 | 0.36 | 10.45 | 9.57 | 0.882 | 0.46 |
| -8 | no | 9.90 | 10.69 | 0.784 | 0.35 | 10.65 | 9.94 | 0.717 | 0.44 |
| -7 | yes | 10.21 | 10.85 | 0.634 | 0.36 | 10.81 | 10.24 | 0.571 | 0.43 |
| -6 | yes | 10.46 | 10.97 | 0.506 | 0.38 | 10.94 | 10.49 | 0.447 | 0.40 |
| -5 | yes | 10.66 | 11.06 | 0.398 | 0.44 | 11.04 | 10.69 | 0.344 | 0.35 |
| -4 | yes | 10.82 | 11.13 | 0.311 | 0.51 | 11.11 | 10.85 | 0.259 | 0.29 |
| -3 | yes | 10.95 | 11.19 | 0.242 | 0.62 | 11.16 | 10.97 | 0.192 | 0.22 |
| -2 | yes | 11.04 | 11.23 | 0.190 | 0.75 | 11.21 | 11.06 | 0.141 | 0.11 |
| -1 | yes | 11.11 | 11.26 | 0.151 | 0.92 | 11.24 | 11.14 | 0.102 | 0.04 |
| 0 | yes | 11.17 | 11.29 | 0.121 | 1.13 | 11.26 | 11.19 | 0.073 | 0.23 |
| +1 | yes | 11.21 | 11.31 | 0.098 | 1.43 | 11.28 | 11.23 | 0.050 | 0.50 |
| +2 | no | 11.24 | 11.32 | 0.081 | 1.79 | 11.30 | 11.26 | 0.034 | 0.84 |
| +3 | no | 11.26 | 11.33 | 0.068 | 1.50 | 11.31 | 11.29 | 0.021 | 0.59 |
| +4 | no | 11.28 | 11.34 | 0.059 | 1.08 | 11.32 | 11.31 | 0.012 | 0.17 |

- Loss on the I port: the model's 1 dB window is -9 (1 dB at -9.2) to +4 (end of sweep) dBm.
- Loss on the Q port: the model's 1 dB window is -9 (1 dB at -9.7) to +4 (end of sweep) dBm.
