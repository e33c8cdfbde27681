# ISM band at the sign-off corners

The converter with the LO moved from 5.685 to 5.835 GHz in 25 MHz steps and the RF kept 40 MHz above it, so the IF stays at 40 MHz and the conv bench's window of 30 to 55 ns still holds one IF period. At each frequency the LO is -7, -4 and +1 dBm with 3 dB of extra loss on the I port (lo_skew_db = +3) or on the Q port (lo_skew_db = -3), and the RF is -40 dBm, at the five sign-off corners.

Every curve comes from the model: model/wasiq_core.va in place of both mixer cores, with parameters characterised from the extracted core at the same corner, while bias and the passives stay SPICE. Beside each curve there is one conv run of the extracted core at 5.835 GHz and -4 dBm, the top of the band. Apart from the block runs of the characterisation, nothing else was run on the transistors, and no schematic core was run.

Made by `python3 runs/ism_band.py > runs/ism_band.md`. For each corner it writes build/records/ism_band_CORNER.toml and runs `signoff sim build/records/ism_band_CORNER.toml ism_band_CORNER --corner CORNER --samples 0`, whose command `python3 runs/ism_band.py corner` characterises the core, writes wasiq_core_model.lib and runs the conv decks in the corner's run folder, build/signoff/ism_band_CORNER.sim.ism_band_CORNER/spec/ism_band_CORNER/CORNER. Each deck there is named after its run, such as model_skew+3_lo-4dbm_5685mhz.sp or transistor_skew-3_lo-4dbm_5835mhz.sp. Three corners ran at a time, and the whole record took 18 minutes of wall time. It started on commit 92113b7 with uncommitted changes in the tree, so the commit alone does not reproduce it. Modified or untracked then: README.md, signoff/pending, doc/datasheet.rst, runs/blockers.md, runs/blockers.md.new, runs/ism_band.md.new, runs/linearity.md, runs/linearity.md.new, runs/lo_sweep.md.new.

The netlist that signoff handed to each corner labels iq_core "iq_core, extracted by Magic". bias carries no such label, since it has no layout and stays its schematic. The passives (balun, coupler, transformers) are the SPICE models in ip/ in every run.

The coupled line and the two transformers are lumped models tuned at 5.76 GHz, each with a fixed loss resistor for a Q of 12 there, so the band edges test their quadrature, balance and match as much as the core. The model itself was characterised at 5.76 GHz LO and 5.8 GHz RF only. Its loading of the balun and transformers is lumped, and its phase term shifts the LO with a first-order all-pass whose quadrature is exact at 5.76 GHz, so the extracted-core point at the top of the band is the check on how it carries across the band.

## Summary

The specification holds the I/Q gain difference to at most 1 dB for LO from -7 to +1 dBm and the I/Q phase error to at most 3 degrees at -4 dBm, both at 5.76 GHz. We compare the whole band with the same limits.

| corner | worst I/Q gain difference, dB | at | worst phase error at -4 dBm, deg | at | worst phase error, deg | at | least channel gain, dB | at |
|---|---|---|---|---|---|---|---|---|
| tt | 0.439 | 5.685 GHz, -7 dBm, loss on I port | 0.28 | 5.835 GHz, -4 dBm, loss on Q port | 1.27 | 5.685 GHz, +1 dBm, loss on I port | 11.40 | 5.685 GHz, -7 dBm, loss on I port |
| ss_cold | 0.343 | 5.735 GHz, -7 dBm, loss on I port | 1.05 | 5.835 GHz, -4 dBm, loss on I port | 1.30 | 5.835 GHz, -7 dBm, loss on I port | 12.14 | 5.685 GHz, -7 dBm, loss on I port |
| ss_hot | 0.670 | 5.835 GHz, -7 dBm, loss on I port | 0.54 | 5.835 GHz, -4 dBm, loss on I port | 3.05 | 5.685 GHz, +1 dBm, loss on I port | 10.75 | 5.685 GHz, -7 dBm, loss on I port |
| ff_cold | 0.277 | 5.685 GHz, -7 dBm, loss on I port | 0.51 | 5.835 GHz, -4 dBm, loss on Q port | 1.03 | 5.685 GHz, +1 dBm, loss on I port | 11.56 | 5.685 GHz, -7 dBm, loss on I port |
| ff_hot | 0.650 | 5.685 GHz, -7 dBm, loss on I port | 0.57 | 5.685 GHz, -4 dBm, loss on I port | 1.49 | 5.685 GHz, +1 dBm, loss on I port | 10.16 | 5.685 GHz, -7 dBm, loss on I port |

Across the band the model meets the specification's gain difference and phase limits at every corner.

## Model against the extracted core

Each row compares the extracted core's conv run at 5.835 GHz and -4 dBm with the model's point at the same corner, frequency, level and skew.

| corner | 3 dB loss on | figure | extracted core | model | model less extracted |
|---|---|---|---|---|---|
| tt | I port | I gain, dB | 11.847 | 11.868 | +0.021 |
| tt | I port | Q gain, dB | 11.993 | 12.071 | +0.078 |
| tt | I port | I/Q gain difference, dB | 0.146 | 0.203 | +0.058 |
| tt | I port | I/Q phase error, deg | 0.034 | 0.146 | +0.111 |
| tt | Q port | I gain, dB | 11.991 | 12.057 | +0.066 |
| tt | Q port | Q gain, dB | 11.850 | 11.882 | +0.031 |
| tt | Q port | I/Q gain difference, dB | 0.141 | 0.176 | +0.035 |
| tt | Q port | I/Q phase error, deg | 0.095 | 0.285 | +0.189 |
| ss_cold | I port | I gain, dB | 12.482 | 12.477 | -0.006 |
| ss_cold | I port | Q gain, dB | 12.587 | 12.634 | +0.046 |
| ss_cold | I port | I/Q gain difference, dB | 0.105 | 0.157 | +0.052 |
| ss_cold | I port | I/Q phase error, deg | 0.793 | 1.049 | +0.257 |
| ss_cold | Q port | I gain, dB | 12.581 | 12.623 | +0.041 |
| ss_cold | Q port | Q gain, dB | 12.496 | 12.497 | +0.002 |
| ss_cold | Q port | I/Q gain difference, dB | 0.086 | 0.125 | +0.040 |
| ss_cold | Q port | I/Q phase error, deg | 0.157 | 0.325 | +0.168 |
| ss_hot | I port | I gain, dB | 11.400 | 11.383 | -0.017 |
| ss_hot | I port | Q gain, dB | 11.623 | 11.708 | +0.086 |
| ss_hot | I port | I/Q gain difference, dB | 0.223 | 0.325 | +0.102 |
| ss_hot | I port | I/Q phase error, deg | 0.075 | 0.544 | +0.468 |
| ss_hot | Q port | I gain, dB | 11.613 | 11.687 | +0.074 |
| ss_hot | Q port | Q gain, dB | 11.426 | 11.425 | -0.001 |
| ss_hot | Q port | I/Q gain difference, dB | 0.187 | 0.262 | +0.075 |
| ss_hot | Q port | I/Q phase error, deg | 0.500 | 0.112 | -0.387 |
| ff_cold | I port | I gain, dB | 11.852 | 11.887 | +0.035 |
| ff_cold | I port | Q gain, dB | 11.948 | 12.011 | +0.063 |
| ff_cold | I port | I/Q gain difference, dB | 0.096 | 0.124 | +0.028 |
| ff_cold | I port | I/Q phase error, deg | 0.487 | 0.337 | -0.150 |
| ff_cold | Q port | I gain, dB | 11.947 | 11.996 | +0.048 |
| ff_cold | Q port | Q gain, dB | 11.854 | 11.900 | +0.046 |
| ff_cold | Q port | I/Q gain difference, dB | 0.094 | 0.096 | +0.002 |
| ff_cold | Q port | I/Q phase error, deg | 0.314 | 0.514 | +0.200 |
| ff_hot | I port | I gain, dB | 10.842 | 10.860 | +0.018 |
| ff_hot | I port | Q gain, dB | 11.072 | 11.165 | +0.093 |
| ff_hot | I port | I/Q gain difference, dB | 0.230 | 0.305 | +0.075 |
| ff_hot | I port | I/Q phase error, deg | 0.553 | 0.432 | -0.122 |
| ff_hot | Q port | I gain, dB | 11.069 | 11.142 | +0.074 |
| ff_hot | Q port | Q gain, dB | 10.847 | 10.882 | +0.035 |
| ff_hot | Q port | I/Q gain difference, dB | 0.222 | 0.260 | +0.038 |
| ff_hot | Q port | I/Q phase error, deg | 0.240 | 0.370 | +0.130 |

At the top of the band the model stays within 0.09 dB of the extracted core on each channel's gain and within 0.10 dB on the I/Q gain difference. Its phase error less the extracted core's runs from -0.39 to +0.47 degrees.

The model's phase term follows each channel's LO amplitude by the parabola fitted in its characterisation. The record LO power sweep at the sign-off corners sets it beside the extracted core at -7, -4 and +1 dBm at 5.76 GHz; in this record the only extracted-core points are at -4 dBm and the top of the band.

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

Gains and the I/Q gain difference are in dB and the phase error in degrees, all from the model.

### tt

| LO, dBm | LO, GHz | RF, GHz | I gain, loss on I | Q gain, loss on I | I/Q diff, loss on I | phase, loss on I | I gain, loss on Q | Q gain, loss on Q | I/Q diff, loss on Q | phase, loss on Q |
|---|---|---|---|---|---|---|---|---|---|---|
| -7 | 5.685 | 5.725 | 11.40 | 11.84 | 0.439 | 0.09 | 11.82 | 11.42 | 0.401 | 0.28 |
| -7 | 5.710 | 5.750 | 11.41 | 11.85 | 0.438 | 0.12 | 11.83 | 11.43 | 0.402 | 0.31 |
| -7 | 5.735 | 5.775 | 11.42 | 11.86 | 0.437 | 0.15 | 11.84 | 11.44 | 0.403 | 0.37 |
| -7 | 5.760 | 5.800 | 11.43 | 11.86 | 0.435 | 0.21 | 11.85 | 11.44 | 0.405 | 0.39 |
| -7 | 5.785 | 5.825 | 11.43 | 11.87 | 0.435 | 0.26 | 11.86 | 11.45 | 0.405 | 0.42 |
| -7 | 5.810 | 5.850 | 11.44 | 11.88 | 0.434 | 0.31 | 11.86 | 11.46 | 0.407 | 0.45 |
| -7 | 5.835 | 5.875 | 11.45 | 11.88 | 0.432 | 0.37 | 11.87 | 11.46 | 0.409 | 0.49 |
| -4 | 5.685 | 5.725 | 11.82 | 12.03 | 0.206 | 0.13 | 12.01 | 11.84 | 0.173 | 0.09 |
| -4 | 5.710 | 5.750 | 11.83 | 12.03 | 0.206 | 0.09 | 12.02 | 11.85 | 0.173 | 0.13 |
| -4 | 5.735 | 5.775 | 11.84 | 12.04 | 0.203 | 0.05 | 12.03 | 11.86 | 0.171 | 0.16 |
| -4 | 5.760 | 5.800 | 11.85 | 12.05 | 0.203 | 0.00 | 12.04 | 11.86 | 0.173 | 0.20 |
| -4 | 5.785 | 5.825 | 11.85 | 12.06 | 0.204 | 0.04 | 12.04 | 11.87 | 0.173 | 0.23 |
| -4 | 5.810 | 5.850 | 11.86 | 12.07 | 0.204 | 0.09 | 12.05 | 11.88 | 0.174 | 0.26 |
| -4 | 5.835 | 5.875 | 11.87 | 12.07 | 0.203 | 0.15 | 12.06 | 11.88 | 0.176 | 0.28 |
| +1 | 5.685 | 5.725 | 12.07 | 12.14 | 0.068 | 1.27 | 12.12 | 12.09 | 0.032 | 0.96 |
| +1 | 5.710 | 5.750 | 12.08 | 12.15 | 0.069 | 1.23 | 12.13 | 12.10 | 0.033 | 0.92 |
| +1 | 5.735 | 5.775 | 12.09 | 12.16 | 0.066 | 1.18 | 12.14 | 12.11 | 0.034 | 0.89 |
| +1 | 5.760 | 5.800 | 12.10 | 12.17 | 0.068 | 1.13 | 12.15 | 12.11 | 0.034 | 0.87 |
| +1 | 5.785 | 5.825 | 12.11 | 12.17 | 0.067 | 1.08 | 12.16 | 12.12 | 0.034 | 0.83 |
| +1 | 5.810 | 5.850 | 12.11 | 12.18 | 0.067 | 1.02 | 12.16 | 12.13 | 0.034 | 0.80 |
| +1 | 5.835 | 5.875 | 12.12 | 12.18 | 0.067 | 0.96 | 12.17 | 12.13 | 0.034 | 0.78 |

### ss_cold

| LO, dBm | LO, GHz | RF, GHz | I gain, loss on I | Q gain, loss on I | I/Q diff, loss on I | phase, loss on I | I gain, loss on Q | Q gain, loss on Q | I/Q diff, loss on Q | phase, loss on Q |
|---|---|---|---|---|---|---|---|---|---|---|
| -7 | 5.685 | 5.725 | 12.14 | 12.47 | 0.338 | 0.63 | 12.46 | 12.17 | 0.287 | 0.60 |
| -7 | 5.710 | 5.750 | 12.14 | 12.48 | 0.339 | 0.73 | 12.47 | 12.18 | 0.288 | 0.60 |
| -7 | 5.735 | 5.775 | 12.14 | 12.49 | 0.343 | 0.83 | 12.47 | 12.18 | 0.289 | 0.59 |
| -7 | 5.760 | 5.800 | 12.15 | 12.49 | 0.341 | 0.93 | 12.47 | 12.19 | 0.290 | 0.59 |
| -7 | 5.785 | 5.825 | 12.15 | 12.49 | 0.341 | 1.06 | 12.48 | 12.19 | 0.290 | 0.58 |
| -7 | 5.810 | 5.850 | 12.15 | 12.49 | 0.342 | 1.18 | 12.48 | 12.19 | 0.291 | 0.57 |
| -7 | 5.835 | 5.875 | 12.15 | 12.50 | 0.342 | 1.30 | 12.48 | 12.19 | 0.293 | 0.55 |
| -4 | 5.685 | 5.725 | 12.46 | 12.61 | 0.154 | 0.37 | 12.60 | 12.48 | 0.124 | 0.38 |
| -4 | 5.710 | 5.750 | 12.46 | 12.62 | 0.155 | 0.47 | 12.60 | 12.48 | 0.122 | 0.38 |
| -4 | 5.735 | 5.775 | 12.46 | 12.62 | 0.158 | 0.58 | 12.61 | 12.49 | 0.124 | 0.40 |
| -4 | 5.760 | 5.800 | 12.47 | 12.62 | 0.154 | 0.69 | 12.61 | 12.49 | 0.123 | 0.36 |
| -4 | 5.785 | 5.825 | 12.47 | 12.63 | 0.156 | 0.81 | 12.62 | 12.49 | 0.124 | 0.36 |
| -4 | 5.810 | 5.850 | 12.47 | 12.63 | 0.156 | 0.93 | 12.62 | 12.50 | 0.123 | 0.34 |
| -4 | 5.835 | 5.875 | 12.48 | 12.63 | 0.157 | 1.05 | 12.62 | 12.50 | 0.125 | 0.33 |
| +1 | 5.685 | 5.725 | 12.64 | 12.69 | 0.050 | 0.95 | 12.68 | 12.66 | 0.026 | 0.85 |
| +1 | 5.710 | 5.750 | 12.65 | 12.70 | 0.050 | 0.85 | 12.69 | 12.66 | 0.026 | 0.84 |
| +1 | 5.735 | 5.775 | 12.65 | 12.70 | 0.048 | 0.73 | 12.69 | 12.67 | 0.026 | 0.85 |
| +1 | 5.760 | 5.800 | 12.66 | 12.71 | 0.049 | 0.61 | 12.70 | 12.67 | 0.026 | 0.84 |
| +1 | 5.785 | 5.825 | 12.66 | 12.71 | 0.051 | 0.49 | 12.70 | 12.67 | 0.027 | 0.85 |
| +1 | 5.810 | 5.850 | 12.66 | 12.72 | 0.051 | 0.36 | 12.70 | 12.68 | 0.026 | 0.86 |
| +1 | 5.835 | 5.875 | 12.67 | 12.72 | 0.051 | 0.23 | 12.71 | 12.68 | 0.027 | 0.87 |

### ss_hot

| LO, dBm | LO, GHz | RF, GHz | I gain, loss on I | Q gain, loss on I | I/Q diff, loss on I | phase, loss on I | I gain, loss on Q | Q gain, loss on Q | I/Q diff, loss on Q | phase, loss on Q |
|---|---|---|---|---|---|---|---|---|---|---|
| -7 | 5.685 | 5.725 | 10.75 | 11.41 | 0.661 | 0.35 | 11.38 | 10.81 | 0.572 | 0.43 |
| -7 | 5.710 | 5.750 | 10.75 | 11.42 | 0.662 | 0.46 | 11.39 | 10.81 | 0.573 | 0.42 |
| -7 | 5.735 | 5.775 | 10.76 | 11.42 | 0.662 | 0.57 | 11.39 | 10.82 | 0.575 | 0.42 |
| -7 | 5.760 | 5.800 | 10.76 | 11.42 | 0.664 | 0.68 | 11.39 | 10.82 | 0.575 | 0.40 |
| -7 | 5.785 | 5.825 | 10.76 | 11.42 | 0.666 | 0.80 | 11.39 | 10.82 | 0.578 | 0.39 |
| -7 | 5.810 | 5.850 | 10.76 | 11.42 | 0.668 | 0.92 | 11.39 | 10.82 | 0.579 | 0.38 |
| -7 | 5.835 | 5.875 | 10.75 | 11.42 | 0.670 | 1.04 | 11.40 | 10.81 | 0.582 | 0.36 |
| -4 | 5.685 | 5.725 | 11.37 | 11.69 | 0.322 | 0.17 | 11.67 | 11.42 | 0.257 | 0.07 |
| -4 | 5.710 | 5.750 | 11.38 | 11.70 | 0.322 | 0.06 | 11.68 | 11.42 | 0.259 | 0.08 |
| -4 | 5.735 | 5.775 | 11.38 | 11.70 | 0.318 | 0.07 | 11.68 | 11.42 | 0.261 | 0.07 |
| -4 | 5.760 | 5.800 | 11.38 | 11.70 | 0.325 | 0.17 | 11.68 | 11.42 | 0.260 | 0.09 |
| -4 | 5.785 | 5.825 | 11.38 | 11.71 | 0.324 | 0.29 | 11.69 | 11.43 | 0.260 | 0.09 |
| -4 | 5.810 | 5.850 | 11.38 | 11.71 | 0.325 | 0.41 | 11.69 | 11.43 | 0.262 | 0.10 |
| -4 | 5.835 | 5.875 | 11.38 | 11.71 | 0.325 | 0.54 | 11.69 | 11.43 | 0.262 | 0.11 |
| +1 | 5.685 | 5.725 | 11.77 | 11.86 | 0.097 | 3.05 | 11.84 | 11.79 | 0.054 | 2.65 |
| +1 | 5.710 | 5.750 | 11.77 | 11.87 | 0.097 | 2.93 | 11.85 | 11.79 | 0.054 | 2.64 |
| +1 | 5.735 | 5.775 | 11.77 | 11.87 | 0.098 | 2.80 | 11.85 | 11.79 | 0.056 | 2.63 |
| +1 | 5.760 | 5.800 | 11.78 | 11.87 | 0.097 | 2.66 | 11.85 | 11.80 | 0.054 | 2.62 |
| +1 | 5.785 | 5.825 | 11.78 | 11.87 | 0.097 | 2.52 | 11.86 | 11.80 | 0.055 | 2.63 |
| +1 | 5.810 | 5.850 | 11.78 | 11.88 | 0.096 | 2.39 | 11.86 | 11.80 | 0.055 | 2.62 |
| +1 | 5.835 | 5.875 | 11.78 | 11.88 | 0.097 | 2.24 | 11.86 | 11.80 | 0.056 | 2.63 |

### ff_cold

| LO, dBm | LO, GHz | RF, GHz | I gain, loss on I | Q gain, loss on I | I/Q diff, loss on I | phase, loss on I | I gain, loss on Q | Q gain, loss on Q | I/Q diff, loss on Q | phase, loss on Q |
|---|---|---|---|---|---|---|---|---|---|---|
| -7 | 5.685 | 5.725 | 11.56 | 11.83 | 0.277 | 0.38 | 11.81 | 11.58 | 0.232 | 0.40 |
| -7 | 5.710 | 5.750 | 11.57 | 11.84 | 0.275 | 0.36 | 11.82 | 11.59 | 0.232 | 0.43 |
| -7 | 5.735 | 5.775 | 11.58 | 11.86 | 0.273 | 0.35 | 11.84 | 11.60 | 0.233 | 0.45 |
| -7 | 5.760 | 5.800 | 11.60 | 11.87 | 0.271 | 0.32 | 11.85 | 11.62 | 0.234 | 0.48 |
| -7 | 5.785 | 5.825 | 11.61 | 11.88 | 0.268 | 0.30 | 11.86 | 11.63 | 0.235 | 0.51 |
| -7 | 5.810 | 5.850 | 11.62 | 11.89 | 0.265 | 0.27 | 11.87 | 11.64 | 0.234 | 0.53 |
| -7 | 5.835 | 5.875 | 11.64 | 11.90 | 0.263 | 0.26 | 11.88 | 11.65 | 0.235 | 0.56 |
| -4 | 5.685 | 5.725 | 11.82 | 11.95 | 0.130 | 0.47 | 11.93 | 11.83 | 0.094 | 0.35 |
| -4 | 5.710 | 5.750 | 11.83 | 11.96 | 0.130 | 0.45 | 11.94 | 11.85 | 0.095 | 0.38 |
| -4 | 5.735 | 5.775 | 11.84 | 11.97 | 0.127 | 0.42 | 11.95 | 11.86 | 0.094 | 0.41 |
| -4 | 5.760 | 5.800 | 11.85 | 11.98 | 0.127 | 0.41 | 11.96 | 11.87 | 0.094 | 0.44 |
| -4 | 5.785 | 5.825 | 11.86 | 11.99 | 0.126 | 0.39 | 11.98 | 11.88 | 0.095 | 0.46 |
| -4 | 5.810 | 5.850 | 11.88 | 12.00 | 0.126 | 0.36 | 11.99 | 11.89 | 0.096 | 0.48 |
| -4 | 5.835 | 5.875 | 11.89 | 12.01 | 0.124 | 0.34 | 12.00 | 11.90 | 0.096 | 0.51 |
| +1 | 5.685 | 5.725 | 11.97 | 12.02 | 0.047 | 1.03 | 12.00 | 11.99 | 0.015 | 0.16 |
| +1 | 5.710 | 5.750 | 11.98 | 12.03 | 0.046 | 1.01 | 12.01 | 12.00 | 0.016 | 0.14 |
| +1 | 5.735 | 5.775 | 11.99 | 12.04 | 0.046 | 1.00 | 12.03 | 12.01 | 0.016 | 0.11 |
| +1 | 5.760 | 5.800 | 12.00 | 12.05 | 0.046 | 0.97 | 12.04 | 12.02 | 0.016 | 0.09 |
| +1 | 5.785 | 5.825 | 12.02 | 12.06 | 0.046 | 0.95 | 12.05 | 12.03 | 0.016 | 0.07 |
| +1 | 5.810 | 5.850 | 12.03 | 12.07 | 0.045 | 0.93 | 12.06 | 12.04 | 0.017 | 0.06 |
| +1 | 5.835 | 5.875 | 12.04 | 12.08 | 0.045 | 0.90 | 12.07 | 12.05 | 0.016 | 0.03 |

### ff_hot

| LO, dBm | LO, GHz | RF, GHz | I gain, loss on I | Q gain, loss on I | I/Q diff, loss on I | phase, loss on I | I gain, loss on Q | Q gain, loss on Q | I/Q diff, loss on Q | phase, loss on Q |
|---|---|---|---|---|---|---|---|---|---|---|
| -7 | 5.685 | 5.725 | 10.16 | 10.81 | 0.650 | 0.43 | 10.77 | 10.20 | 0.566 | 0.34 |
| -7 | 5.710 | 5.750 | 10.18 | 10.82 | 0.644 | 0.41 | 10.78 | 10.22 | 0.567 | 0.37 |
| -7 | 5.735 | 5.775 | 10.19 | 10.83 | 0.642 | 0.39 | 10.80 | 10.23 | 0.572 | 0.39 |
| -7 | 5.760 | 5.800 | 10.21 | 10.85 | 0.634 | 0.36 | 10.81 | 10.24 | 0.571 | 0.43 |
| -7 | 5.785 | 5.825 | 10.23 | 10.86 | 0.630 | 0.34 | 10.83 | 10.26 | 0.571 | 0.45 |
| -7 | 5.810 | 5.850 | 10.24 | 10.87 | 0.626 | 0.31 | 10.84 | 10.27 | 0.574 | 0.49 |
| -7 | 5.835 | 5.875 | 10.26 | 10.88 | 0.622 | 0.28 | 10.85 | 10.28 | 0.575 | 0.51 |
| -4 | 5.685 | 5.725 | 10.78 | 11.10 | 0.320 | 0.57 | 11.07 | 10.81 | 0.257 | 0.21 |
| -4 | 5.710 | 5.750 | 10.79 | 11.11 | 0.318 | 0.55 | 11.08 | 10.82 | 0.258 | 0.23 |
| -4 | 5.735 | 5.775 | 10.81 | 11.12 | 0.317 | 0.53 | 11.10 | 10.84 | 0.260 | 0.27 |
| -4 | 5.760 | 5.800 | 10.82 | 11.13 | 0.311 | 0.51 | 11.11 | 10.85 | 0.259 | 0.29 |
| -4 | 5.785 | 5.825 | 10.84 | 11.15 | 0.310 | 0.49 | 11.12 | 10.86 | 0.259 | 0.32 |
| -4 | 5.810 | 5.850 | 10.85 | 11.16 | 0.307 | 0.46 | 11.13 | 10.87 | 0.260 | 0.34 |
| -4 | 5.835 | 5.875 | 10.86 | 11.17 | 0.305 | 0.43 | 11.14 | 10.88 | 0.260 | 0.37 |
| +1 | 5.685 | 5.725 | 11.17 | 11.27 | 0.100 | 1.49 | 11.25 | 11.20 | 0.049 | 0.55 |
| +1 | 5.710 | 5.750 | 11.18 | 11.28 | 0.099 | 1.47 | 11.26 | 11.21 | 0.050 | 0.53 |
| +1 | 5.735 | 5.775 | 11.20 | 11.29 | 0.099 | 1.45 | 11.27 | 11.22 | 0.050 | 0.52 |
| +1 | 5.760 | 5.800 | 11.21 | 11.31 | 0.098 | 1.43 | 11.28 | 11.23 | 0.050 | 0.50 |
| +1 | 5.785 | 5.825 | 11.22 | 11.32 | 0.097 | 1.40 | 11.29 | 11.24 | 0.050 | 0.48 |
| +1 | 5.810 | 5.850 | 11.23 | 11.33 | 0.097 | 1.37 | 11.30 | 11.25 | 0.052 | 0.46 |
| +1 | 5.835 | 5.875 | 11.24 | 11.34 | 0.096 | 1.34 | 11.31 | 11.26 | 0.051 | 0.44 |
