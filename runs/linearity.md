# Linearity against LO power

Made by `python3 runs/linearity.py > runs/linearity.md` on commit 06e34ce, with uncommitted changes in doc/, runs/. The script runs itself once per corner, at tt and ss_hot, through `signoff sim` on the configurations it writes under build/records/, two corners at a time, and took 28 minutes of wall time.

At each corner the drawn core is first characterised with model/characterise.py, as the model bench does, and the model library goes into the run folder. Figures marked model come from the converter with wasiq_core.va in place of both mixer cores and the passives as SPICE. Figures marked extracted core come from the same converter with iq_core drawn and extracted, and bias still a schematic. Every run has lo_skew_db = +3, which puts 3 dB of loss on the coupled port that drives I.

IIP3 and the compression point are referred to the RF source's available power per tone. For IIP3 a model conv run at -40 dBm gives the intercept that the model's cubic predicts, and two-tone runs at 5.800 and 5.810 GHz, 25 and 17 dB below that estimate, give the intercept of each channel on its worse side, as the model bench measures it. The extracted point at -4 dBm LO uses the two levels that the model picked there. The compression point of each channel is where its gain falls 1 dB below its own gain at -40 dBm, found by bisection on RF power with single-tone conv runs. The model's search starts 9.6 dB below the cubic's estimate and closes to 0.1 dB. The extracted search starts at the lower of the model's two points, steps by 1 dB until it brackets both channels and is held to 8 runs. A compression point is the midpoint of its bracket.

The model's only nonlinearity is the input pair's cubic, ahead of the switches, and its tanh multiplies that current without distorting it further. Its IIP3 and compression point therefore cannot move with LO power, and the model rows show the sweep's numerical spread rather than an LO dependence. The extracted point at -4 dBm checks the model there, and no run here shows how the transistors' linearity moves with LO power.

## tt

Run folder build/signoff/linearity_tt.sim.linearity_tt/spec/linearity_tt/tt, with iq_core, extracted by Magic. The model's cubic from the held sweep of the drawn core is g3/g1 = -3.484 V^-2 on I and -3.484 V^-2 on Q.

### IIP3

| LO, dBm | View | IIP3 I, dBm | IIP3 Q, dBm | IIP3, dBm | Margin to the limit, dB | Tones, dBm per tone | IM3 growth, dB/dB | Fundamental growth, dB/dB |
|---|---|---|---|---|---|---|---|---|
| -10 | model | 4.27 | 4.06 | 4.06 | 24.1 | -20.9 and -12.9 | 2.98 to 3.06 | 0.94 to 0.94 |
| -8 | model | 4.14 | 4.09 | 4.09 | 24.1 | -20.9 and -12.9 | 2.99 to 3.02 | 0.94 to 0.94 |
| -6 | model | 3.99 | 4.05 | 3.99 | 24.0 | -20.9 and -12.9 | 2.99 to 3.00 | 0.94 to 0.94 |
| -4 | model | 3.99 | 4.10 | 3.99 | 24.0 | -20.9 and -12.9 | 3.00 to 3.03 | 0.94 to 0.94 |
| -4 | extracted core | 5.50 | 5.14 | 5.14 | 25.1 | -20.9 and -12.9 | 3.33 to 3.42 | 0.95 to 0.95 |
| -2 | model | 3.98 | 4.08 | 3.98 | 24.0 | -20.9 and -12.9 | 3.00 to 3.02 | 0.94 to 0.94 |
| 0 | model | 3.99 | 4.12 | 3.99 | 24.0 | -20.9 and -12.9 | 3.00 to 3.01 | 0.94 to 0.94 |
| +2 | model | 3.97 | 4.18 | 3.97 | 24.0 | -20.9 and -12.9 | 3.00 to 3.02 | 0.94 to 0.94 |
| +4 | model | 3.93 | 4.15 | 3.93 | 23.9 | -20.9 and -12.9 | 2.98 to 3.03 | 0.94 to 0.94 |

Over the LO range the model's IIP3 moves by 0.15 dB. Its least is 3.93 dBm at +4 dBm LO, which leaves a margin of 23.9 dB to the specification's limit of at least -20 dBm, held on the model. At -4 dBm LO the extracted core reads 5.14 dBm, +1.14 dB from the model. The extracted two-tone runs are transistor_lo_m4_rf_m20p9_two_tone and transistor_lo_m4_rf_m12p9_two_tone, and their tones, fitted over 30 to 130 ns, are:

| Tones, dBm per tone | Channel | Side | Fundamental, mV | IM3, mV | Fundamental over IM3, dB |
|---|---|---|---|---|---|
| -20.90 | I | lower | 110.633 | 0.2524 | 52.84 |
| -20.90 | I | upper | 110.473 | 0.2528 | 52.81 |
| -20.90 | Q | lower | 112.436 | 0.2612 | 52.68 |
| -20.90 | Q | upper | 112.252 | 0.2795 | 52.08 |
| -12.90 | I | lower | 266.093 | 5.4160 | 33.83 |
| -12.90 | I | upper | 265.651 | 5.4464 | 33.76 |
| -12.90 | Q | lower | 269.027 | 6.1215 | 32.86 |
| -12.90 | Q | upper | 268.166 | 6.4872 | 32.33 |

The extracted IM3 grows by up to 3.42 dB/dB between the two levels, against 3 dB/dB for a pure cubic, so products above third order already show at the upper level. The intercept is taken at the lower level.

### Input 1 dB compression

| LO, dBm | View | P1dB I, dBm | P1dB Q, dBm | Bracket I, dBm | Bracket Q, dBm | Runs | Small-signal gain I, dB | Small-signal gain Q, dB |
|---|---|---|---|---|---|---|---|---|
| -10 | model | -5.45 | -5.55 | -5.50 to -5.41 | -5.59 to -5.50 | 13 | 10.60 | 11.45 |
| -8 | model | -5.55 | -5.64 | -5.59 to -5.50 | -5.69 to -5.59 | 7 | 11.21 | 11.77 |
| -6 | model | -5.55 | -5.64 | -5.59 to -5.50 | -5.69 to -5.59 | 7 | 11.62 | 11.95 |
| -4 | model | -5.55 | -5.64 | -5.59 to -5.50 | -5.69 to -5.59 | 7 | 11.86 | 12.06 |
| -4 | extracted core | -5.44 | -5.51 | -5.47 to -5.41 | -5.54 to -5.47 | 7 | 11.83 | 11.97 |
| -2 | model | -5.55 | -5.64 | -5.59 to -5.50 | -5.69 to -5.59 | 7 | 12.00 | 12.12 |
| 0 | model | -5.55 | -5.64 | -5.59 to -5.50 | -5.69 to -5.59 | 7 | 12.08 | 12.16 |
| +2 | model | -5.55 | -5.64 | -5.59 to -5.50 | -5.69 to -5.59 | 7 | 12.13 | 12.19 |
| +4 | model | -5.55 | -5.64 | -5.59 to -5.50 | -5.69 to -5.59 | 7 | 12.16 | 12.20 |

Over the LO range the model's compression point moves by 0.09 dB on I and 0.09 dB on Q, against a search resolution of 0.1 dB.

The extracted search closed to 0.1 dB, with brackets 0.06 dB wide on I and 0.06 dB on Q. Its midpoints lie +0.10 dB (I) and +0.13 dB (Q) from the model at -4 dBm LO. The extracted runs, with each channel's gain loss against its own -40 dBm gain:

| RF, dBm | Compression I, dB | Compression Q, dB | Run |
|---|---|---|---|
| -5.60 | 0.954 | 0.983 | transistor_lo_m4_rf_m5p6 |
| -5.54 | 0.973 | 1.000 | transistor_lo_m4_rf_m5p537 |
| -5.47 | 0.993 | 1.016 | transistor_lo_m4_rf_m5p475 |
| -5.41 | 1.013 | 1.032 | transistor_lo_m4_rf_m5p412 |
| -5.35 | 1.034 | 1.048 | transistor_lo_m4_rf_m5p35 |
| -5.10 | 1.121 | 1.117 | transistor_lo_m4_rf_m5p1 |
| -4.60 | 1.318 | 1.266 | transistor_lo_m4_rf_m4p6 |

## ss_hot

Run folder build/signoff/linearity_ss_hot.sim.linearity_ss_hot/spec/linearity_ss_hot/ss_hot, with iq_core, extracted by Magic. The model's cubic from the held sweep of the drawn core is g3/g1 = -4.070 V^-2 on I and -4.070 V^-2 on Q.

### IIP3

| LO, dBm | View | IIP3 I, dBm | IIP3 Q, dBm | IIP3, dBm | Margin to the limit, dB | Tones, dBm per tone | IM3 growth, dB/dB | Fundamental growth, dB/dB |
|---|---|---|---|---|---|---|---|---|
| -10 | model | 2.92 | 2.51 | 2.51 | 22.5 | -22.4 and -14.4 | 2.98 to 3.13 | 0.94 to 0.94 |
| -8 | model | 2.76 | 2.47 | 2.47 | 22.5 | -22.4 and -14.4 | 2.97 to 3.07 | 0.94 to 0.94 |
| -6 | model | 2.62 | 2.55 | 2.55 | 22.5 | -22.4 and -14.4 | 2.99 to 3.03 | 0.94 to 0.94 |
| -4 | model | 2.47 | 2.52 | 2.47 | 22.5 | -22.4 and -14.4 | 2.99 to 3.00 | 0.94 to 0.94 |
| -4 | extracted core | 3.56 | 2.84 | 2.84 | 22.8 | -22.4 and -14.4 | 3.12 to 3.16 | 0.95 to 0.95 |
| -2 | model | 2.47 | 2.57 | 2.47 | 22.5 | -22.4 and -14.4 | 3.00 to 3.01 | 0.94 to 0.94 |
| 0 | model | 2.43 | 2.60 | 2.43 | 22.4 | -22.4 and -14.4 | 3.00 to 3.02 | 0.94 to 0.94 |
| +2 | model | 2.40 | 2.55 | 2.40 | 22.4 | -22.4 and -14.4 | 2.99 to 3.02 | 0.94 to 0.94 |
| +4 | model | 2.48 | 2.60 | 2.48 | 22.5 | -22.4 and -14.4 | 3.01 to 3.02 | 0.94 to 0.94 |

Over the LO range the model's IIP3 moves by 0.15 dB. Its least is 2.40 dBm at +2 dBm LO, which leaves a margin of 22.4 dB to the specification's limit of at least -20 dBm, held on the model. At -4 dBm LO the extracted core reads 2.84 dBm, +0.37 dB from the model. The extracted two-tone runs are transistor_lo_m4_rf_m22p4_two_tone and transistor_lo_m4_rf_m14p4_two_tone, and their tones, fitted over 30 to 130 ns, are:

| Tones, dBm per tone | Channel | Side | Fundamental, mV | IM3, mV | Fundamental over IM3, dB |
|---|---|---|---|---|---|
| -22.40 | I | lower | 88.624 | 0.2189 | 52.15 |
| -22.40 | I | upper | 88.400 | 0.2241 | 51.92 |
| -22.40 | Q | lower | 90.755 | 0.2502 | 51.19 |
| -22.40 | Q | upper | 90.505 | 0.2709 | 50.48 |
| -14.40 | I | lower | 213.561 | 3.9925 | 34.57 |
| -14.40 | I | upper | 212.890 | 4.1034 | 34.30 |
| -14.40 | Q | lower | 217.607 | 4.4619 | 33.76 |
| -14.40 | Q | upper | 216.610 | 4.8084 | 33.07 |

The extracted IM3 grows by up to 3.16 dB/dB between the two levels, against 3 dB/dB for a pure cubic, so products above third order already show at the upper level. The intercept is taken at the lower level.

### Input 1 dB compression

| LO, dBm | View | P1dB I, dBm | P1dB Q, dBm | Bracket I, dBm | Bracket Q, dBm | Runs | Small-signal gain I, dB | Small-signal gain Q, dB |
|---|---|---|---|---|---|---|---|---|
| -10 | model | -6.77 | -7.05 | -6.81 to -6.72 | -7.09 to -7.00 | 13 | 9.60 | 10.83 |
| -8 | model | -6.95 | -7.14 | -7.00 to -6.91 | -7.19 to -7.09 | 13 | 10.45 | 11.28 |
| -6 | model | -7.05 | -7.14 | -7.09 to -7.00 | -7.19 to -7.09 | 7 | 11.03 | 11.56 |
| -4 | model | -7.05 | -7.14 | -7.09 to -7.00 | -7.19 to -7.09 | 7 | 11.40 | 11.73 |
| -4 | extracted core | -6.79 | -6.44 | -6.85 to -6.72 | -6.47 to -6.41 | 8 | 11.40 | 11.62 |
| -2 | model | -7.05 | -7.14 | -7.09 to -7.00 | -7.19 to -7.09 | 7 | 11.63 | 11.82 |
| 0 | model | -7.05 | -7.14 | -7.09 to -7.00 | -7.19 to -7.09 | 7 | 11.76 | 11.88 |
| +2 | model | -7.05 | -7.14 | -7.09 to -7.00 | -7.19 to -7.09 | 7 | 11.83 | 11.91 |
| +4 | model | -7.05 | -7.14 | -7.09 to -7.00 | -7.19 to -7.09 | 7 | 11.88 | 11.93 |

Over the LO range the model's compression point moves by 0.28 dB on I and 0.09 dB on Q, against a search resolution of 0.1 dB.

The extracted search stopped after 8 runs, with brackets 0.12 dB wide on I and 0.06 dB on Q. Its midpoints lie +0.26 dB (I) and +0.70 dB (Q) from the model at -4 dBm LO. The extracted runs, with each channel's gain loss against its own -40 dBm gain:

| RF, dBm | Compression I, dB | Compression Q, dB | Run |
|---|---|---|---|
| -7.10 | 0.913 | 0.853 | transistor_lo_m4_rf_m7p1 |
| -6.85 | 0.983 | 0.908 | transistor_lo_m4_rf_m6p85 |
| -6.72 | 1.021 | 0.937 | transistor_lo_m4_rf_m6p725 |
| -6.60 | 1.060 | 0.966 | transistor_lo_m4_rf_m6p6 |
| -6.47 | 1.101 | 0.996 | transistor_lo_m4_rf_m6p475 |
| -6.41 | 1.123 | 1.012 | transistor_lo_m4_rf_m6p412 |
| -6.35 | 1.144 | 1.028 | transistor_lo_m4_rf_m6p35 |
| -6.10 | 1.235 | 1.093 | transistor_lo_m4_rf_m6p1 |

## Not run

The extracted core was run at -4 dBm LO only, and neither view was run at ss_cold, ff_cold or ff_hot, with the loss on the through port (lo_skew_db = -3), or with mismatch.
