# Linearity against LO power

Made by `python3 runs/linearity.py > runs/linearity.md` on commit 6611ffd, with a clean tree. The script runs itself once per corner, at tt and ss_cold, through `signoff sim` on the configurations it writes under build/records/, two corners at a time, and took 33 minutes of wall time.

At each corner the drawn core is first characterised with model/characterise.py, as the model bench does, and the model library goes into the run folder. Figures marked model come from the converter with wasiq_core.va in place of both mixer cores and the passives as SPICE. Figures marked extracted core come from the same converter with iq_core drawn and extracted, and bias still a schematic. Every run has lo_skew_db = +3, which puts 3 dB of loss on the coupled port that drives I.

IIP3 and the compression point are referred to the RF source's available power per tone. For IIP3 a model conv run at -40 dBm gives the intercept that the model's cubic predicts, and two-tone runs at 5.800 and 5.810 GHz, 25 and 17 dB below that estimate, give the intercept of each channel on its worse side, as the model bench measures it. The extracted point at -4 dBm LO uses the two levels that the model picked there, and a pair 10 dB lower where those fail the slope check. The compression point of each channel is where its gain falls 1 dB below its own gain at -40 dBm, found by bisection on RF power with single-tone conv runs. The model's search starts 9.6 dB below the cubic's estimate and closes to 0.1 dB. The extracted search starts at the lower of the model's two points, steps by 1 dB until it brackets both channels and is held to 8 runs. A compression point is the midpoint of its bracket.

The model's only nonlinearity is the input pair's cubic, ahead of the switches, and its tanh multiplies that current without distorting it further. Its IIP3 and compression point therefore cannot move with LO power, and the model rows show the sweep's numerical spread rather than an LO dependence. The extracted point at -4 dBm checks the model there, and no run here shows how the transistors' linearity moves with LO power.

## tt

Run folder build/signoff/linearity_tt.sim.linearity_tt/spec/linearity_tt/tt, with iq_core, extracted by Magic. The model's cubic from the held sweep of the drawn core is g3/g1 = -3.484 V^-2 on I and -3.484 V^-2 on Q.

### IIP3

| LO, dBm | View | IIP3 I, dBm | IIP3 Q, dBm | IIP3, dBm | Margin to the limit, dB | Tones, dBm per tone | IM3 growth, dB/dB | Fundamental growth, dB/dB |
|---|---|---|---|---|---|---|---|---|
| -10 | model | 4.27 | 4.06 | 4.06 | 24.1 | -20.9 and -12.9 | 2.98 to 3.06 | 0.94 to 0.94 |
| -8 | model | 4.11 | 4.09 | 4.09 | 24.1 | -20.9 and -12.9 | 2.99 to 3.02 | 0.94 to 0.94 |
| -6 | model | 3.98 | 4.05 | 3.98 | 24.0 | -20.9 and -12.9 | 2.99 to 3.01 | 0.94 to 0.94 |
| -4 | model | 3.98 | 4.10 | 3.98 | 24.0 | -20.9 and -12.9 | 2.99 to 3.01 | 0.94 to 0.94 |
| -4 | extracted core | 5.50 | 5.14 | 5.14 | 25.1 | -20.9 and -12.9 | 3.33 to 3.42 | 0.95 to 0.95 |
| -2 | model | 3.96 | 4.10 | 3.96 | 24.0 | -20.9 and -12.9 | 3.00 to 3.02 | 0.94 to 0.94 |
| 0 | model | 3.97 | 4.12 | 3.97 | 24.0 | -20.9 and -12.9 | 3.00 to 3.01 | 0.94 to 0.94 |
| +2 | model | 3.97 | 4.19 | 3.97 | 24.0 | -20.9 and -12.9 | 3.00 to 3.02 | 0.94 to 0.94 |
| +4 | model | 3.91 | 4.15 | 3.91 | 23.9 | -20.9 and -12.9 | 2.98 to 3.04 | 0.94 to 0.94 |

Over the LO range the model's IIP3 moves by 0.18 dB. Its least is 3.91 dBm at +4 dBm LO, which leaves a margin of 23.9 dB to the specification's limit of at least -20 dBm, held on the model.

At -4 dBm LO the extracted core reads 5.14 dBm, +1.16 dB from the model. The extracted two-tone runs are transistor_lo_m4_rf_m20p9_two_tone and transistor_lo_m4_rf_m12p9_two_tone, and their tones, fitted over 30 to 130 ns, are:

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
| -10 | model | -5.45 | -5.45 | -5.50 to -5.41 | -5.50 to -5.41 | 7 | 10.60 | 11.44 |
| -8 | model | -5.45 | -5.45 | -5.50 to -5.41 | -5.50 to -5.41 | 7 | 11.20 | 11.76 |
| -6 | model | -5.45 | -5.55 | -5.50 to -5.41 | -5.59 to -5.50 | 13 | 11.60 | 11.94 |
| -4 | model | -5.45 | -5.55 | -5.50 to -5.41 | -5.59 to -5.50 | 13 | 11.85 | 12.05 |
| -4 | extracted core | -5.31 | -5.62 | -5.38 to -5.25 | -5.75 to -5.50 | 8 | 11.83 | 11.97 |
| -2 | model | -5.45 | -5.55 | -5.50 to -5.41 | -5.59 to -5.50 | 13 | 11.99 | 12.11 |
| 0 | model | -5.45 | -5.45 | -5.50 to -5.41 | -5.50 to -5.41 | 7 | 12.07 | 12.15 |
| +2 | model | -5.45 | -5.45 | -5.50 to -5.41 | -5.50 to -5.41 | 7 | 12.12 | 12.18 |
| +4 | model | -5.45 | -5.45 | -5.50 to -5.41 | -5.50 to -5.41 | 7 | 12.15 | 12.19 |

Over the LO range the model's compression point moves by 0.00 dB on I and 0.09 dB on Q, against a search resolution of 0.1 dB.

The extracted search stopped after 8 runs, with brackets 0.12 dB wide on I and 0.25 dB on Q. Its midpoints lie +0.14 dB (I) and -0.08 dB (Q) from the model at -4 dBm LO. The extracted runs, with each channel's gain loss against its own -40 dBm gain:

| RF, dBm | Compression I, dB | Compression Q, dB | Run |
|---|---|---|---|
| -6.50 | 0.679 | 0.761 | transistor_lo_m4_rf_m6p5 |
| -6.00 | 0.795 | 0.882 | transistor_lo_m4_rf_m6 |
| -5.75 | 0.862 | 0.950 | transistor_lo_m4_rf_m5p75 |
| -5.50 | 0.934 | 1.021 | transistor_lo_m4_rf_m5p5 |
| -5.38 | 0.973 | 1.058 | transistor_lo_m4_rf_m5p375 |
| -5.25 | 1.014 | 1.097 | transistor_lo_m4_rf_m5p25 |
| -5.00 | 1.101 | 1.179 | transistor_lo_m4_rf_m5 |
| -4.50 | 1.299 | 1.370 | transistor_lo_m4_rf_m4p5 |

## ss_cold

Run folder build/signoff/linearity_ss_cold.sim.linearity_ss_cold/spec/linearity_ss_cold/ss_cold, with iq_core, extracted by Magic. The model's cubic from the held sweep of the drawn core is g3/g1 = -7.242 V^-2 on I and -7.242 V^-2 on Q.

### IIP3

| LO, dBm | View | IIP3 I, dBm | IIP3 Q, dBm | IIP3, dBm | Margin to the limit, dB | Tones, dBm per tone | IM3 growth, dB/dB | Fundamental growth, dB/dB |
|---|---|---|---|---|---|---|---|---|
| -10 | model | 1.07 | 0.86 | 0.86 | 20.9 | -24 and -16 | 2.97 to 3.04 | 0.94 to 0.94 |
| -8 | model | 0.95 | 0.95 | 0.95 | 21.0 | -24 and -16 | 3.00 to 3.02 | 0.94 to 0.94 |
| -6 | model | 0.86 | 0.90 | 0.86 | 20.9 | -24 and -16 | 2.99 to 3.01 | 0.94 to 0.94 |
| -4 | model | 0.85 | 0.96 | 0.85 | 20.8 | -24 and -16 | 3.00 to 3.02 | 0.94 to 0.94 |
| -4 | extracted core | 2.01 | 1.45 | 1.45 | 21.4 | -34 and -26 | 2.68 to 3.02 | 1.00 to 1.00 |
| -2 | model | 0.84 | 1.01 | 0.84 | 20.8 | -24 and -16 | 3.00 to 3.01 | 0.94 to 0.94 |
| 0 | model | 0.85 | 0.95 | 0.85 | 20.9 | -24 and -16 | 3.00 to 3.00 | 0.94 to 0.94 |
| +2 | model | 0.84 | 0.94 | 0.84 | 20.8 | -24 and -16 | 2.99 to 3.02 | 0.94 to 0.94 |
| +4 | model | 0.92 | 1.04 | 0.92 | 20.9 | -24 and -16 | 3.01 to 3.02 | 0.94 to 0.94 |

Over the LO range the model's IIP3 moves by 0.12 dB. Its least is 0.84 dBm at +2 dBm LO, which leaves a margin of 20.8 dB to the specification's limit of at least -20 dBm, held on the model.

The extracted two-tone pair at -24 and -16 dBm per tone failed: from -24.00 to -16.00 dBm: IM3 of channel i, lower side, grows 3.78 dB/dB (expected 2.5 to 3.5); IM3 of channel i, upper side, grows 3.79 dB/dB (expected 2.5 to 3.5); IM3 of channel q, lower side, grows 3.83 dB/dB (expected 2.5 to 3.5); IM3 of channel q, upper side, grows 3.81 dB/dB (expected 2.5 to 3.5).

At -4 dBm LO the extracted core reads 1.45 dBm, +0.60 dB from the model. The extracted two-tone runs are transistor_lo_m4_rf_m34_two_tone and transistor_lo_m4_rf_m26_two_tone, and their tones, fitted over 30 to 130 ns, are:

| Tones, dBm per tone | Channel | Side | Fundamental, mV | IM3, mV | Fundamental over IM3, dB |
|---|---|---|---|---|---|
| -34.00 | I | lower | 26.530 | 0.0067 | 72.02 |
| -34.00 | I | upper | 26.470 | 0.0053 | 73.91 |
| -34.00 | Q | lower | 26.833 | 0.0077 | 70.90 |
| -34.00 | Q | upper | 26.768 | 0.0064 | 72.39 |
| -26.00 | I | lower | 66.451 | 0.0846 | 57.90 |
| -26.00 | I | upper | 66.299 | 0.0860 | 57.74 |
| -26.00 | Q | lower | 67.200 | 0.0905 | 57.41 |
| -26.00 | Q | upper | 67.038 | 0.0938 | 57.09 |

### Input 1 dB compression

| LO, dBm | View | P1dB I, dBm | P1dB Q, dBm | Bracket I, dBm | Bracket Q, dBm | Runs | Small-signal gain I, dB | Small-signal gain Q, dB |
|---|---|---|---|---|---|---|---|---|
| -10 | model | -8.55 | -8.65 | -8.60 to -8.51 | -8.69 to -8.60 | 13 | 11.48 | 12.18 |
| -8 | model | -8.65 | -8.65 | -8.69 to -8.60 | -8.69 to -8.60 | 7 | 11.98 | 12.41 |
| -6 | model | -8.65 | -8.65 | -8.69 to -8.60 | -8.69 to -8.60 | 7 | 12.29 | 12.55 |
| -4 | model | -8.65 | -8.65 | -8.69 to -8.60 | -8.69 to -8.60 | 7 | 12.47 | 12.62 |
| -4 | extracted core | -9.54 | -9.72 | -9.60 to -9.47 | -9.85 to -9.60 | 8 | 12.48 | 12.58 |
| -2 | model | -8.65 | -8.65 | -8.69 to -8.60 | -8.69 to -8.60 | 7 | 12.58 | 12.67 |
| 0 | model | -8.65 | -8.65 | -8.69 to -8.60 | -8.69 to -8.60 | 7 | 12.64 | 12.70 |
| +2 | model | -8.65 | -8.65 | -8.69 to -8.60 | -8.69 to -8.60 | 7 | 12.67 | 12.71 |
| +4 | model | -8.65 | -8.65 | -8.69 to -8.60 | -8.69 to -8.60 | 7 | 12.70 | 12.73 |

Over the LO range the model's compression point moves by 0.09 dB on I and 0.00 dB on Q, against a search resolution of 0.1 dB.

The extracted search stopped after 8 runs, with brackets 0.12 dB wide on I and 0.25 dB on Q. Its midpoints lie -0.89 dB (I) and -1.08 dB (Q) from the model at -4 dBm LO. The extracted runs, with each channel's gain loss against its own -40 dBm gain:

| RF, dBm | Compression I, dB | Compression Q, dB | Run |
|---|---|---|---|
| -10.60 | 0.663 | 0.672 | transistor_lo_m4_rf_m10p6 |
| -10.10 | 0.815 | 0.832 | transistor_lo_m4_rf_m10p1 |
| -9.85 | 0.898 | 0.920 | transistor_lo_m4_rf_m9p85 |
| -9.60 | 0.984 | 1.014 | transistor_lo_m4_rf_m9p6 |
| -9.47 | 1.029 | 1.062 | transistor_lo_m4_rf_m9p475 |
| -9.35 | 1.074 | 1.111 | transistor_lo_m4_rf_m9p35 |
| -9.10 | 1.166 | 1.212 | transistor_lo_m4_rf_m9p1 |
| -8.60 | 1.358 | 1.423 | transistor_lo_m4_rf_m8p6 |

## Not run

The extracted core was run at -4 dBm LO only, and neither view was run at ss_hot, ff_cold, ff_hot, with the loss on the through port (lo_skew_db = -3), or with mismatch.
