# Gain and IF phase against LO amplitude

Each quad was driven from its own fixed 50 ohm source through its transformer (the lo_law bench), so the coupler and its loss pads are out of the picture, and the LO amplitude at the quad pins is set directly. The RF is -40 dBm through the balun, and both IF outputs carry 1 pF and 5 kohm. The IF phase of each channel is taken against the phase that ideal mixing of its own RF and LO sources would give, so only its change with LO amplitude means anything. Each run is fitted over 30 to 55 ns.

## What moves the phase

The one-variable runs below were made by `python3 runs/lo_law_variants.py 8d21f32` on the circuit as it stood before the repair (400 ohm base stoppers, single Nx=1 quad devices, CB units at iref, estimated wire loads, 2 ps step). Each variant changes one thing in a copy of that circuit. The columns give the I channel's phase change from 180 to 670 mV of LO and from 260 to 380 mV (the two quads at -4 dBm with 3 dB of skew), its gain change from 180 to 260 mV (the two quads at -7 dBm) and from 380 to 670 mV, and the largest common mode at the LO pins apart from the LO products (lo_cm_mv, hundreds of mV when the quads oscillate).

| variant | corner | phase, 180 to 670 mV | phase, 260 to 380 mV | gain, 180 to 260 mV | gain, 380 to 670 mV | lo_cm_mv, largest |
|---|---|---|---|---|---|---|
| as built | ss_hot | -22.6 | -3.07 | +0.76 | -0.12 | 0.55 |
| as built | ss_cold | -14.1 | -1.16 | +0.35 | -0.39 | 0.76 |
| center tap 150 mV lower | ss_hot | -23.6 | -3.57 | +0.75 | -0.07 | 0.52 |
| center tap 150 mV lower | ss_cold | -15.2 | -1.26 | +0.35 | -0.42 | 0.76 |
| supply 2.7 V | ss_hot | -20.9 | -2.57 | +0.78 | -0.16 | 0.58 |
| supply 2.7 V | ss_cold | -11.0 | -0.98 | +0.37 | -0.26 | 0.75 |
| no stoppers, 100 ohm in the tap feed | ss_hot | -16.0 | -2.36 | +0.73 | -0.13 | 0.47 |
| no stoppers, 100 ohm in the tap feed | ss_cold | -11.4 | -1.34 | +0.35 | -0.20 | 0.71 |
| as above, ep and en wiring 0 fF (15 fF) | ss_hot | -4.2 | -0.64 | +0.76 | +0.09 | 0.58 |
| as above, ep and en wiring 45 fF | ss_hot | -39.1 | -8.87 | +0.63 | +0.11 | 0.28 |
| as above, quad Nx=2 | ss_hot | -22.7 | -3.60 | +0.47 | -0.22 | 0.75 |
| no stoppers, tap decoupled straight to gnd | ff_cold, tt, ss_cold | | | | | 282, 236, 201 |
| no stoppers, 25 ohm in the tap feed | ff_cold | -2.1 | -0.22 | +0.31 | +0.02 | 0.86 |
| no stoppers, 25 ohm in the tap feed | tt | -6.3 | -0.79 | +0.49 | -0.06 | 0.72 |
| no stoppers, 25 ohm in the tap feed | ss_cold | -11.2 | -1.19 | +0.34 | -0.24 | 0.79 |

Headroom is not the mechanism. Lowering the center tap by 150 mV takes the quads' bases further below their collectors, and the phase moves a little more, not less. Raising the supply to 2.7 V helps by about a tenth. The gain fall at the top of the LO range at ss_cold (W3) does not follow the bases' forward bias either.

The base stoppers are a third of the phase movement at ss_hot and half of the gain fall at ss_cold. The rest is the capacitance on the quads' emitter nodes. Going from 15 fF of wiring to none cuts the movement from 16 to 4 degrees, and 45 fF makes it 39 degrees. The emitter node swings by about half the LO amplitude at twice the LO, so its capacitance takes a current at twice the LO out of the quad's tail. That modulates the quad's transconductance, and the RF current it hands to the collectors, at twice the LO, and the product folds back into the IF with a phase that grows with LO amplitude. The effect grows faster than linearly with the capacitance and falls with the quad's current. Nx=2 quads switch more sharply at low LO (0.47 against 0.73 dB from 180 to 260 mV), but their larger junctions add to the same node.

Without stoppers and with the center taps decoupled straight to gnd, the quads oscillate in common mode (200 to 280 mV at the LO pins at ff_cold, tt and ss_cold, and the phase and gain figures of those runs mean nothing). 25 ohm in the tap feed already stops it at those corners.

## The repair

- The base stoppers are gone, and each center tap is fed through 100 ohm of rppd from its decoupled bias node, four times the least value that was quiet.
- Each quad device is two Nx=1 units in parallel, for the sharper switching at low LO.
- The CB units run at 1.4 iref (357 ohm of degeneration each, so that the input match holds), which more than pays for the larger quad junctions on the emitter node.
- The layout keeps each emitter node at about 12.5 fF of wiring, against the 15 fF that the schematic had assumed.

## After the repair

Made by `python3 runs/lo_law.py` on the repaired converter with iq_core drawn and extracted (3 ps step). From 180 to 670 mV the phase now moves by 8.3 degrees at ss_hot (22.6 before) and 3.1 at ss_cold (14.1), and by 1.18 degrees from 260 to 380 mV (3.07). The gain from 180 to 260 mV at ss_hot moves by 0.59 dB (0.76), and the gain fall above 380 mV at ss_cold is 0.06 dB (0.39).

| corner | LO dBm | LO at I quad, mV | gain_i_db | phase_i_deg | LO at Q quad, mV | gain_q_db | phase_q_deg |
|---|---|---|---|---|---|---|---|
| ss_cold | -14.4 | 179 | 12.20 | -24.40 | 179 | 12.21 | -24.38 |
| ss_cold | -11.2 | 259 | 12.47 | -24.40 | 259 | 12.48 | -24.39 |
| ss_cold | -7.9 | 379 | 12.57 | -24.80 | 379 | 12.58 | -24.77 |
| ss_cold | -6 | 472 | 12.58 | -25.37 | 472 | 12.59 | -25.34 |
| ss_cold | -3 | 668 | 12.51 | -27.46 | 668 | 12.53 | -27.46 |
| ss_hot | -14.4 | 180 | 10.81 | -28.45 | 180 | 10.81 | -28.43 |
| ss_hot | -11.2 | 261 | 11.40 | -28.73 | 261 | 11.41 | -28.70 |
| ss_hot | -7.9 | 382 | 11.62 | -29.91 | 382 | 11.62 | -29.87 |
| ss_hot | -6 | 475 | 11.64 | -31.41 | 475 | 11.65 | -31.36 |
| ss_hot | -3 | 672 | 11.55 | -36.75 | 672 | 11.58 | -36.65 |

## Before the repair

Made by `python3 runs/lo_law.py --before 8d21f32`, at that commit's 2 ps step.

| corner | LO dBm | LO at I quad, mV | gain_i_db | phase_i_deg | LO at Q quad, mV | gain_q_db | phase_q_deg |
|---|---|---|---|---|---|---|---|
| ss_cold | -14.4 | 179 | 12.44 | -22.64 | 179 | 12.44 | -22.63 |
| ss_cold | -11.2 | 259 | 12.79 | -22.87 | 259 | 12.79 | -22.86 |
| ss_cold | -7.9 | 379 | 12.89 | -24.03 | 379 | 12.90 | -24.01 |
| ss_cold | -6 | 472 | 12.86 | -25.81 | 472 | 12.87 | -25.79 |
| ss_cold | -3 | 666 | 12.50 | -36.71 | 666 | 12.51 | -36.65 |
| ss_hot | -14.4 | 180 | 10.60 | -27.30 | 180 | 10.60 | -27.29 |
| ss_hot | -11.2 | 260 | 11.36 | -27.98 | 260 | 11.36 | -27.96 |
| ss_hot | -7.9 | 381 | 11.56 | -31.05 | 381 | 11.57 | -31.02 |
| ss_hot | -6 | 474 | 11.53 | -35.42 | 474 | 11.54 | -35.38 |
| ss_hot | -3 | 670 | 11.44 | -49.92 | 670 | 11.45 | -49.85 |

## One-variable runs, I channel

Made by `python3 runs/lo_law_variants.py 8d21f32`.

| variant | corner | LO dBm | LO at quad, mV | gain_i_db | phase_i_deg | lo_cm_mv |
|---|---|---|---|---|---|---|
| as built | ss_cold | -14.4 | 179 | 12.44 | -22.64 | 0.04 |
| as built | ss_cold | -11.2 | 259 | 12.79 | -22.87 | 0.06 |
| as built | ss_cold | -7.9 | 379 | 12.89 | -24.03 | 0.17 |
| as built | ss_cold | -6 | 472 | 12.86 | -25.81 | 0.34 |
| as built | ss_cold | -3 | 666 | 12.50 | -36.71 | 0.76 |
| as built | ss_hot | -14.4 | 180 | 10.60 | -27.30 | 0.01 |
| as built | ss_hot | -11.2 | 260 | 11.36 | -27.98 | 0.03 |
| as built | ss_hot | -7.9 | 381 | 11.56 | -31.05 | 0.11 |
| as built | ss_hot | -6 | 474 | 11.53 | -35.42 | 0.24 |
| as built | ss_hot | -3 | 670 | 11.44 | -49.92 | 0.55 |
| center tap 150 mV lower | ss_cold | -14.4 | 179 | 12.43 | -22.97 | 0.04 |
| center tap 150 mV lower | ss_cold | -11.2 | 259 | 12.78 | -23.21 | 0.06 |
| center tap 150 mV lower | ss_cold | -7.9 | 379 | 12.88 | -24.47 | 0.17 |
| center tap 150 mV lower | ss_cold | -6 | 472 | 12.84 | -26.42 | 0.34 |
| center tap 150 mV lower | ss_cold | -3 | 666 | 12.46 | -38.20 | 0.76 |
| center tap 150 mV lower | ss_hot | -14.4 | 180 | 10.57 | -28.18 | 0.01 |
| center tap 150 mV lower | ss_hot | -11.2 | 260 | 11.32 | -29.02 | 0.03 |
| center tap 150 mV lower | ss_hot | -7.9 | 381 | 11.52 | -32.59 | 0.10 |
| center tap 150 mV lower | ss_hot | -6 | 474 | 11.49 | -37.40 | 0.23 |
| center tap 150 mV lower | ss_hot | -3 | 670 | 11.45 | -51.75 | 0.52 |
| supply 2.7 V | ss_cold | -14.4 | 179 | 12.66 | -22.10 | 0.04 |
| supply 2.7 V | ss_cold | -11.2 | 259 | 13.03 | -22.29 | 0.06 |
| supply 2.7 V | ss_cold | -7.9 | 379 | 13.15 | -23.27 | 0.16 |
| supply 2.7 V | ss_cold | -6 | 472 | 13.15 | -24.72 | 0.33 |
| supply 2.7 V | ss_cold | -3 | 666 | 12.89 | -33.09 | 0.75 |
| supply 2.7 V | ss_hot | -14.4 | 180 | 10.80 | -26.50 | 0.01 |
| supply 2.7 V | ss_hot | -11.2 | 260 | 11.58 | -27.02 | 0.03 |
| supply 2.7 V | ss_hot | -7.9 | 381 | 11.81 | -29.59 | 0.11 |
| supply 2.7 V | ss_hot | -6 | 474 | 11.78 | -33.36 | 0.24 |
| supply 2.7 V | ss_hot | -3 | 670 | 11.65 | -47.35 | 0.58 |
| no stoppers, 100 ohm in the tap feed | ss_cold | -14.4 | 180 | 12.34 | -29.17 | 0.03 |
| no stoppers, 100 ohm in the tap feed | ss_cold | -11.2 | 260 | 12.69 | -29.50 | 0.05 |
| no stoppers, 100 ohm in the tap feed | ss_cold | -7.9 | 381 | 12.79 | -30.84 | 0.21 |
| no stoppers, 100 ohm in the tap feed | ss_cold | -6 | 474 | 12.78 | -32.69 | 0.38 |
| no stoppers, 100 ohm in the tap feed | ss_cold | -3 | 669 | 12.59 | -40.60 | 0.71 |
| no stoppers, 100 ohm in the tap feed | ss_hot | -14.4 | 181 | 10.54 | -33.95 | 0.01 |
| no stoppers, 100 ohm in the tap feed | ss_hot | -11.2 | 261 | 11.27 | -34.65 | 0.02 |
| no stoppers, 100 ohm in the tap feed | ss_hot | -7.9 | 383 | 11.50 | -37.01 | 0.10 |
| no stoppers, 100 ohm in the tap feed | ss_hot | -6 | 476 | 11.51 | -39.95 | 0.21 |
| no stoppers, 100 ohm in the tap feed | ss_hot | -3 | 673 | 11.37 | -49.91 | 0.47 |
| no stoppers, ep and en wiring 0 fF | ss_hot | -14.4 | 181 | 10.64 | -30.86 | 0.01 |
| no stoppers, ep and en wiring 0 fF | ss_hot | -11.2 | 261 | 11.40 | -30.96 | 0.02 |
| no stoppers, ep and en wiring 0 fF | ss_hot | -7.9 | 383 | 11.69 | -31.60 | 0.09 |
| no stoppers, ep and en wiring 0 fF | ss_hot | -6 | 476 | 11.76 | -32.41 | 0.23 |
| no stoppers, ep and en wiring 0 fF | ss_hot | -3 | 673 | 11.78 | -35.09 | 0.58 |
| no stoppers, ep and en wiring 45 fF | ss_hot | -14.4 | 181 | 10.19 | -41.16 | 0.01 |
| no stoppers, ep and en wiring 45 fF | ss_hot | -11.2 | 262 | 10.82 | -44.55 | 0.02 |
| no stoppers, ep and en wiring 45 fF | ss_hot | -7.9 | 383 | 10.89 | -53.42 | 0.08 |
| no stoppers, ep and en wiring 45 fF | ss_hot | -6 | 477 | 10.86 | -62.53 | 0.15 |
| no stoppers, ep and en wiring 45 fF | ss_hot | -3 | 673 | 11.00 | -80.23 | 0.28 |
| no stoppers, quad Nx=2 | ss_hot | -14.4 | 181 | 10.94 | -31.46 | 0.01 |
| no stoppers, quad Nx=2 | ss_hot | -11.2 | 262 | 11.41 | -32.70 | 0.05 |
| no stoppers, quad Nx=2 | ss_hot | -7.9 | 384 | 11.52 | -36.30 | 0.22 |
| no stoppers, quad Nx=2 | ss_hot | -6 | 478 | 11.47 | -40.65 | 0.40 |
| no stoppers, quad Nx=2 | ss_hot | -3 | 676 | 11.30 | -54.19 | 0.75 |
| no stoppers, tap decoupled straight to gnd | ff_cold | -14.4 | 166 | 9.79 | -44.11 | 282.09 |
| no stoppers, tap decoupled straight to gnd | ff_cold | -11.2 | 240 | 10.94 | -44.02 | 276.12 |
| no stoppers, tap decoupled straight to gnd | ff_cold | -7.9 | 351 | 11.33 | -44.48 | 266.86 |
| no stoppers, tap decoupled straight to gnd | ff_cold | -6 | 437 | 11.44 | -44.98 | 259.53 |
| no stoppers, tap decoupled straight to gnd | ff_cold | -3 | 618 | 11.52 | -46.43 | 242.28 |
| no stoppers, tap decoupled straight to gnd | ss_cold | -14.4 | 180 | 10.18 | -46.91 | 200.64 |
| no stoppers, tap decoupled straight to gnd | ss_cold | -11.2 | 260 | 11.56 | -47.12 | 192.52 |
| no stoppers, tap decoupled straight to gnd | ss_cold | -7.9 | 380 | 12.03 | -48.26 | 178.49 |
| no stoppers, tap decoupled straight to gnd | ss_cold | -6 | 473 | 12.15 | -49.48 | 165.65 |
| no stoppers, tap decoupled straight to gnd | ss_cold | -3 | 669 | 12.20 | -52.77 | 128.51 |
| no stoppers, tap decoupled straight to gnd | tt | -14.4 | 175 | 9.18 | -45.88 | 236.45 |
| no stoppers, tap decoupled straight to gnd | tt | -11.2 | 253 | 10.73 | -45.73 | 228.48 |
| no stoppers, tap decoupled straight to gnd | tt | -7.9 | 370 | 11.29 | -46.66 | 218.65 |
| no stoppers, tap decoupled straight to gnd | tt | -6 | 461 | 11.41 | -47.61 | 209.30 |
| no stoppers, tap decoupled straight to gnd | tt | -3 | 651 | 11.54 | -50.09 | 183.91 |
| no stoppers, 25 ohm in the tap feed | ff_cold | -14.4 | 166 | 11.65 | -26.70 | 0.02 |
| no stoppers, 25 ohm in the tap feed | ff_cold | -11.2 | 240 | 11.96 | -26.62 | 0.04 |
| no stoppers, 25 ohm in the tap feed | ff_cold | -7.9 | 352 | 12.09 | -26.84 | 0.25 |
| no stoppers, 25 ohm in the tap feed | ff_cold | -6 | 438 | 12.12 | -27.24 | 0.45 |
| no stoppers, 25 ohm in the tap feed | ff_cold | -3 | 618 | 12.11 | -28.75 | 0.86 |
| no stoppers, 25 ohm in the tap feed | ss_cold | -14.4 | 180 | 12.35 | -29.21 | 0.03 |
| no stoppers, 25 ohm in the tap feed | ss_cold | -11.2 | 260 | 12.69 | -29.47 | 0.05 |
| no stoppers, 25 ohm in the tap feed | ss_cold | -7.9 | 380 | 12.79 | -30.66 | 0.22 |
| no stoppers, 25 ohm in the tap feed | ss_cold | -6 | 474 | 12.77 | -32.36 | 0.40 |
| no stoppers, 25 ohm in the tap feed | ss_cold | -3 | 669 | 12.55 | -40.37 | 0.79 |
| no stoppers, 25 ohm in the tap feed | tt | -14.4 | 175 | 11.36 | -28.90 | 0.02 |
| no stoppers, 25 ohm in the tap feed | tt | -11.2 | 253 | 11.85 | -29.05 | 0.03 |
| no stoppers, 25 ohm in the tap feed | tt | -7.9 | 371 | 12.03 | -29.84 | 0.16 |
| no stoppers, 25 ohm in the tap feed | tt | -6 | 461 | 12.05 | -30.92 | 0.33 |
| no stoppers, 25 ohm in the tap feed | tt | -3 | 652 | 11.97 | -35.16 | 0.72 |
