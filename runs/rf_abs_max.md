# RF input level against the largest HBT voltage

Made by `make rf-abs-max` (python3 runs/rf_abs_max.py) on commit 637741d, with a clean tree, in 12 minutes of wall time and 78 CPU-minutes of ngspice, all runs side by side. The deck is benches/conv.sp with the LO at +1 dBm and 3 dB of loss on the I port, and the RF source, a single tone at 5.8 GHz from 50 ohm, at each level, its available power in dBm. With several tones, their peak envelope power is what counts. The cells are the drawn and extracted iq_core and bias, with their merged netlists. Each figure is the largest collector-emitter voltage of any HBT in the deck over the whole 55 ns run, the LO ramped in over its first 5 ns, with the conv bench's 0.1 nS gmin and 4 ps step.

| RF level | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| -22 dBm | 1.098 V (x178, 45.4 ns) | 1.219 V (xq_xfol, 7.4 ns) | 1.051 V (xq_xfol, 7.9 ns) | 1.193 V (x178, 45.9 ns) | 1.265 V (x178, 45.8 ns) |
| -19 dBm | 1.141 V (x178, 45.4 ns) | 1.268 V (xq_xfol, 7.4 ns) | 1.102 V (xq_xfol, 7.9 ns) | 1.236 V (x178, 45.4 ns) | 1.303 V (x178, 46.1 ns) |
| -16 dBm | 1.203 V (x178, 45.3 ns) | 1.335 V (xq_xfol, 7.4 ns) | 1.174 V (xq_xfol, 7.9 ns) | 1.295 V (x178, 45.6 ns) | 1.357 V (x178, 45.9 ns) |
| -13 dBm | 1.296 V (xq_xfol, 7.9 ns) | 1.425 V (xi_xfol, 13.6 ns) | 1.273 V (xq_xfol, 7.9 ns) | 1.378 V (x178, 45.6 ns) | 1.430 V (x178, 45.8 ns) |
| -10 dBm | 1.430 V (xq_xfol, 7.9 ns) | 1.533 V (xi_xfol, 38.7 ns) | 1.403 V (xq_xfol, 8.1 ns) | 1.489 V (x173, 45.5 ns) | 1.529 V (x178, 46.1 ns) |
| -7 dBm | 1.598 V (xi_xfol, 39.1 ns) | 1.632 V (xi_xfol, 41.2 ns) | 1.566 V (xi_xfol, 39.3 ns) | 1.633 V (x178, 45.6 ns) | 1.643 V (x178, 46.3 ns) |
| -4 dBm | 1.796 V (xi_xfol, 39.2 ns) | 1.820 V (x178, 45.8 ns) | 1.756 V (xi_xfol, 39.9 ns) | 1.794 V (x173, 45.9 ns) | 1.750 V (x178, 46.3 ns) |
| -1 dBm | 2.020 V (x178, 46.1 ns) | 2.049 V (x173, 46.0 ns) | 1.991 V (x178, 46.5 ns) | 1.989 V (x173, 46.2 ns) | 1.935 V (xi_xfol, 39.6 ns) |
| +2 dBm | 2.265 V (x173, 46.2 ns) | 2.210 V (x173, 46.7 ns) | 2.184 V (x178, 47.0 ns) | 2.197 V (x173, 46.0 ns) | 2.192 V (x178, 46.5 ns) |
| +5 dBm | 2.488 V (x178, 46.6 ns) | 2.382 V (x173, 47.3 ns) | 2.377 V (x173, 47.6 ns) | 2.389 V (x178, 45.9 ns) | 2.463 V (x173, 46.2 ns) |
| +8 dBm | 2.706 V (x178, 47.0 ns) | 2.586 V (x173, 47.6 ns) | 2.593 V (x173, 47.8 ns) | 2.587 V (x178, 45.8 ns) | 2.740 V (x173, 46.4 ns) |
| +11 dBm | 2.970 V (x178, 47.3 ns) | 2.867 V (x173, 47.8 ns) | 2.809 V (x173, 47.8 ns) | 2.849 V (x173, 46.2 ns) | 2.991 V (x178, 46.6 ns) |

The same over the conv bench's steady window, 30 to 55 ns, and the weaker channel's conversion gain there:

| RF level | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| -22 dBm | 1.098 V, 11.90 dB | 1.218 V, 12.35 dB | 1.050 V, 11.46 dB | 1.193 V, 11.86 dB | 1.265 V, 10.99 dB |
| -19 dBm | 1.141 V, 11.88 dB | 1.267 V, 12.32 dB | 1.100 V, 11.42 dB | 1.236 V, 11.85 dB | 1.303 V, 10.95 dB |
| -16 dBm | 1.203 V, 11.83 dB | 1.333 V, 12.24 dB | 1.172 V, 11.35 dB | 1.295 V, 11.82 dB | 1.357 V, 10.87 dB |
| -13 dBm | 1.296 V, 11.70 dB | 1.425 V, 12.04 dB | 1.271 V, 11.19 dB | 1.378 V, 11.73 dB | 1.430 V, 10.73 dB |
| -10 dBm | 1.429 V, 11.40 dB | 1.533 V, 11.51 dB | 1.401 V, 10.85 dB | 1.489 V, 11.49 dB | 1.529 V, 10.45 dB |
| -7 dBm | 1.598 V, 10.86 dB | 1.632 V, 10.23 dB | 1.566 V, 10.18 dB | 1.633 V, 11.00 dB | 1.643 V, 9.88 dB |
| -4 dBm | 1.796 V, 9.87 dB | 1.820 V, 8.57 dB | 1.756 V, 8.84 dB | 1.794 V, 10.26 dB | 1.750 V, 8.93 dB |
| -1 dBm | 2.020 V, 7.93 dB | 2.049 V, 6.43 dB | 1.991 V, 6.77 dB | 1.989 V, 8.73 dB | 1.935 V, 8.06 dB |
| +2 dBm | 2.265 V, 5.53 dB | 2.210 V, 3.92 dB | 2.184 V, 4.27 dB | 2.197 V, 6.57 dB | 2.192 V, 6.37 dB |
| +5 dBm | 2.488 V, 2.84 dB | 2.382 V, 1.22 dB | 2.377 V, 1.55 dB | 2.389 V, 3.97 dB | 2.463 V, 4.00 dB |
| +8 dBm | 2.706 V, 0.01 dB | 2.586 V, -1.53 dB | 2.593 V, -1.23 dB | 2.587 V, 1.21 dB | 2.740 V, 1.21 dB |
| +11 dBm | 2.970 V, -2.86 dB | 2.867 V, -4.33 dB | 2.809 V, -4.11 dB | 2.849 V, -1.63 dB | 2.991 V, -1.68 dB |

The level at which an HBT first reaches 1.5 V, between the 3 dB steps by linear interpolation of the whole-run figure:

- tt: -8.7 dBm
- ss_cold: -10.9 dBm
- ss_hot: -8.2 dBm
- ff_cold: -9.8 dBm
- ff_hot: -10.9 dBm

The lowest is -10.9 dBm.

CPU seconds of each run: -22 dBm at tt 46, -22 dBm at ss_cold 79, -22 dBm at ss_hot 51, -22 dBm at ff_cold 73, -22 dBm at ff_hot 45, -19 dBm at tt 48, -19 dBm at ss_cold 78, -19 dBm at ss_hot 54, -19 dBm at ff_cold 73, -19 dBm at ff_hot 47, -16 dBm at tt 50, -16 dBm at ss_cold 75, -16 dBm at ss_hot 53, -16 dBm at ff_cold 74, -16 dBm at ff_hot 44, -13 dBm at tt 47, -13 dBm at ss_cold 79, -13 dBm at ss_hot 51, -13 dBm at ff_cold 77, -13 dBm at ff_hot 48, -10 dBm at tt 53, -10 dBm at ss_cold 88, -10 dBm at ss_hot 55, -10 dBm at ff_cold 83, -10 dBm at ff_hot 49, -7 dBm at tt 56, -7 dBm at ss_cold 86, -7 dBm at ss_hot 56, -7 dBm at ff_cold 80, -7 dBm at ff_hot 52, -4 dBm at tt 59, -4 dBm at ss_cold 88, -4 dBm at ss_hot 53, -4 dBm at ff_cold 87, -4 dBm at ff_hot 51, -1 dBm at tt 63, -1 dBm at ss_cold 99, -1 dBm at ss_hot 55, -1 dBm at ff_cold 104, -1 dBm at ff_hot 61, +2 dBm at tt 73, +2 dBm at ss_cold 110, +2 dBm at ss_hot 65, +2 dBm at ff_cold 117, +2 dBm at ff_hot 72, +5 dBm at tt 81, +5 dBm at ss_cold 122, +5 dBm at ss_hot 69, +5 dBm at ff_cold 128, +5 dBm at ff_hot 80, +8 dBm at tt 93, +8 dBm at ss_cold 139, +8 dBm at ss_hot 77, +8 dBm at ff_cold 150, +8 dBm at ff_hot 94, +11 dBm at tt 109, +11 dBm at ss_cold 163, +11 dBm at ss_hot 92, +11 dBm at ff_cold 184, +11 dBm at ff_hot 112.
