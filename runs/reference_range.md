# Rows against the reference current

Made by `make reference-range` (python3 runs/reference_range.py) on commit 5b36c7b. Every bench and the model's characterisation trim the reference source for exactly 90 or 110 uA at the iref pin, with its 200 kohm kept, and `signoff sim` runs every bench that a row of signoff/wasiq.toml uses at the five sign-off corners on the drawn and extracted cells, the model bench included. Mismatch samples were not run, so the mismatch rows hold their nominal runs only. The row on the trim itself and the planted faults are left out. Both levels ran side by side.

## 90 uA

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain of the weaker channel, -4 dBm LO, typical | at least 3 | 11.672 | dB | tt lo_skew_db=-3 plo=-4 | 11.672 | 11.673 | met |
| Conversion gain of each channel, -4 dBm LO | at least 3 | 10.572 | dB | ff_hot lo_skew_db=3 plo=-4 | 10.572 | 12.382 | met |
| I/Q gain difference, LO -7 to +1 dBm, 3 dB LO loss on either port | at most 1 |  | dB |  |  |  | not measured |
| I/Q gain difference, stretch | at most 0.5 |  | dB |  |  |  | not measured (stretch) |
| I/Q phase error, -4 dBm LO | at most 3 | 0.87767 | deg | ff_hot lo_skew_db=3 plo=-4 | 0.010933 | 0.87767 | met |
| Largest collector-emitter voltage of any HBT, LO -7 to +1 dBm | at most 1.5 |  | V |  |  |  | not measured |
| RF input S11, worst from 5.6 to 5.9 GHz | at most -7 |  | dB |  |  |  | not measured |
| IF -3 dB bandwidth into 1 pF and 5 kohm | at least 100 | 433.1 | MHz | ss_hot | 433.1 | 671.43 | met |
| Peaking of the IF path's small-signal response up to 20 GHz, quad held switched | at most 1 | 0.058743 | dB | ff_cold | 0.023884 | 0.058743 | met |
| Total power with the reference current, 2.5 V, 27 C | at most 16 | 10.398 | mW | tt lo_skew_db=-3 plo=-4 | 10.398 | 10.398 | met |
| Model conversion gain against the transistors, -4 dBm LO | at most 1 |  | dB |  |  |  | not measured |
| Input third-order intercept (model) | at least -20 |  | dBm |  |  |  | not measured |
| DSB noise figure, estimated from .noise | at most 18 | 17.289 | dB | ss_hot | 14.242 | 17.289 | met (stretch) |
| RMS common mode at the quad LO pins apart from LO harmonics and their sidebands; a parasitic oscillation reads hundreds of mV | at most 20 |  | mV |  |  |  | not measured |
| supply current with en low and the reference source off, 190 to 290 ns after en falls | at most 10 | 1.0237 | uA | ff_hot | 0.52625 | 1.0237 | met |
| largest collector-emitter voltage of any HBT through supply ramps of 2 and 20 ns, the enable's edges, power-down and loss of the reference, LO off | at most 1.5 | 1.4351 | V | ff_hot | 1.1621 | 1.4351 | met |
| from en rising to each channel's gain within 0.5 dB of its final value, -4 dBm LO, 3 dB loss on the I port; each 25 ns window is dated by its end | at most 200 | 157 | ns | ss_hot | 110 | 157 | met |
| supply power of the start-up and power-down circuits with en high: the cascode-gate stack, the one branch of them that conducts once the cores run | at most 0.3 | 0.022386 | mW | ff_cold | 0.0074679 | 0.022386 | met |
| Model conversion gain against the transistors at the typical corner, -4 dBm LO | at most 1 | 0.093677 | dB | tt | 0.093677 | 0.093677 | met |
| Reflection at each LO transformer primary, 5.76 GHz, quad stand-in of 10 and 20 fF per pin | at most 0.15 | 0.14012 |  | ss_hot | 0.027896 | 0.14012 | met |

As signoff printed each row:

- row gain_typical, met: 11.6717 dB (at least 3) at tt lo_skew_db=-3 plo=-4; 2 values from 11.672 to 11.673
- row gain, met: 10.5725 dB (at least 3) at ff_hot lo_skew_db=3 plo=-4; 10 values from 10.572 to 12.382
- row iq_gain_diff, not measured: 9 of 30 runs gave no value: at ss_cold lo_skew_db=3 plo=-7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/reference/spec/conv/ss_cold_lo_skew_db_3_plo_-7/run.log
- row iq_gain_diff_stretch, not measured: 9 of 30 runs gave no value: at ss_cold lo_skew_db=3 plo=-7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/reference/spec/conv/ss_cold_lo_skew_db_3_plo_-7/run.log
- row iq_phase, met: 0.877675 deg (at most 3) at ff_hot lo_skew_db=3 plo=-4; 10 values from 0.010933 to 0.87767
- row vce_max, not measured: 9 of 30 runs gave no value: at ss_cold lo_skew_db=3 plo=-7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/reference/spec/conv/ss_cold_lo_skew_db_3_plo_-7/run.log
- row s11, not measured: 1 of 5 runs gave no value: at ss_hot, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/reference/spec/s11/ss_hot/run.log
- row if_bandwidth, met: 433.098 MHz (at least 100) at ss_hot; 5 values from 433.1 to 671.43
- row if_stability, met: 0.0587432 dB (at most 1) at ff_cold; 5 values from 0.023884 to 0.058743
- row power, met: 10.3979 mW (at most 16) at tt lo_skew_db=-3 plo=-4; 2 values from 10.398 to 10.398
- row model_gain_agreement, not measured: 1 of 5 runs gave no value: at ss_hot, the command of bench model exited with 1: model bench: error: ngspice failed on /work/main/build/records/reference_90/build/signoff/reference/spec/model/ss_hot/switching_100mv/switching.sp: Error (see /work/main/build/records/reference_90/build/signoff/reference/spec/model/ss_hot/switching_100mv/switching.log); see build/signoff/reference/spec/model/ss_hot/command.log
- row iip3, not measured: 1 of 5 runs gave no value: at ss_hot, the command of bench model exited with 1: model bench: error: ngspice failed on /work/main/build/records/reference_90/build/signoff/reference/spec/model/ss_hot/switching_100mv/switching.sp: Error (see /work/main/build/records/reference_90/build/signoff/reference/spec/model/ss_hot/switching_100mv/switching.log); see build/signoff/reference/spec/model/ss_hot/command.log
- row nf_dsb, met: 17.2886 dB (at most 18) at ss_hot; 5 values from 14.242 to 17.289
- row lo_common_mode_stability, not measured: 9 of 30 runs gave no value: at ss_cold lo_skew_db=3 plo=-7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/reference/spec/conv/ss_cold_lo_skew_db_3_plo_-7/run.log
- row power_down_current, met: 1.02373 uA (at most 10) at ff_hot; 5 values from 0.52625 to 1.0237
- row start_up_vce, met: 1.43515 V (at most 1.5) at ff_hot; 5 values from 1.1621 to 1.4351
- row wake_up, met: 157 ns (at most 200) at ss_hot; 5 values from 110 to 157
- row extra_power, met: 0.0223857 mW (at most 0.3) at ff_cold; 5 values from 0.0074679 to 0.022386
- row model_gain_agreement_typical, met: 0.0936773 dB (at most 1) at tt
- row lo_port_reflection, met: 0.1401163 (at most 0.15) at ss_hot; 5 values from 0.027896 to 0.14012

## 110 uA

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain of the weaker channel, -4 dBm LO, typical | at least 3 | 11.904 | dB | tt lo_skew_db=-3 plo=-4 | 11.904 | 11.906 | met |
| Conversion gain of each channel, -4 dBm LO | at least 3 | 10.895 | dB | ff_hot lo_skew_db=3 plo=-4 | 10.895 | 12.501 | met |
| I/Q gain difference, LO -7 to +1 dBm, 3 dB LO loss on either port | at most 1 |  | dB |  |  |  | not measured |
| I/Q gain difference, stretch | at most 0.5 |  | dB |  |  |  | not measured (stretch) |
| I/Q phase error, -4 dBm LO | at most 3 | 0.61993 | deg | ff_hot lo_skew_db=3 plo=-4 | 0.092855 | 0.61993 | met |
| Largest collector-emitter voltage of any HBT, LO -7 to +1 dBm | at most 1.5 |  | V |  |  |  | not measured |
| RF input S11, worst from 5.6 to 5.9 GHz | at most -7 | -13.21 | dB | ff_cold | -23.441 | -13.21 | met |
| IF -3 dB bandwidth into 1 pF and 5 kohm | at least 100 | 427.61 | MHz | ss_hot | 427.61 | 670.22 | met |
| Peaking of the IF path's small-signal response up to 20 GHz, quad held switched | at most 1 | 0.060917 | dB | ff_cold | 0.025261 | 0.060917 | met |
| Total power with the reference current, 2.5 V, 27 C | at most 16 | 12.275 | mW | tt lo_skew_db=-3 plo=-4 | 12.275 | 12.275 | met |
| Model conversion gain against the transistors, -4 dBm LO | at most 1 | 0.12358 | dB | ss_hot | 0.053524 | 0.12358 | met |
| Input third-order intercept (model) | at least -20 | 0.4979 | dBm | ss_cold | 0.4979 | 5.5289 | met |
| DSB noise figure, estimated from .noise | at most 18 | 17.162 | dB | ss_hot | 14.245 | 17.162 | met (stretch) |
| RMS common mode at the quad LO pins apart from LO harmonics and their sidebands; a parasitic oscillation reads hundreds of mV | at most 20 |  | mV |  |  |  | not measured |
| supply current with en low and the reference source off, 190 to 290 ns after en falls | at most 10 | 1.0237 | uA | ff_hot | 0.52624 | 1.0237 | met |
| largest collector-emitter voltage of any HBT through supply ramps of 2 and 20 ns, the enable's edges, power-down and loss of the reference, LO off | at most 1.5 | 1.4368 | V | ff_hot | 1.1622 | 1.4368 | met |
| from en rising to each channel's gain within 0.5 dB of its final value, -4 dBm LO, 3 dB loss on the I port; each 25 ns window is dated by its end | at most 200 | 147 | ns | ss_hot | 103 | 147 | met |
| supply power of the start-up and power-down circuits with en high: the cascode-gate stack, the one branch of them that conducts once the cores run | at most 0.3 | 0.022386 | mW | ff_cold | 0.0074679 | 0.022386 | met |
| Model conversion gain against the transistors at the typical corner, -4 dBm LO | at most 1 | 0.089619 | dB | tt | 0.089619 | 0.089619 | met |
| Reflection at each LO transformer primary, 5.76 GHz, quad stand-in of 10 and 20 fF per pin | at most 0.15 | 0.14012 |  | ss_hot | 0.027896 | 0.14012 | met |

As signoff printed each row:

- row gain_typical, met: 11.904 dB (at least 3) at tt lo_skew_db=-3 plo=-4; 2 values from 11.904 to 11.906
- row gain, met: 10.8952 dB (at least 3) at ff_hot lo_skew_db=3 plo=-4; 10 values from 10.895 to 12.501
- row iq_gain_diff, not measured: 8 of 30 runs gave no value: at ss_cold lo_skew_db=3 plo=-7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/reference/spec/conv/ss_cold_lo_skew_db_3_plo_-7/run.log
- row iq_gain_diff_stretch, not measured: 8 of 30 runs gave no value: at ss_cold lo_skew_db=3 plo=-7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/reference/spec/conv/ss_cold_lo_skew_db_3_plo_-7/run.log
- row iq_phase, met: 0.619932 deg (at most 3) at ff_hot lo_skew_db=3 plo=-4; 10 values from 0.092855 to 0.61993
- row vce_max, not measured: 8 of 30 runs gave no value: at ss_cold lo_skew_db=3 plo=-7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/reference/spec/conv/ss_cold_lo_skew_db_3_plo_-7/run.log
- row s11, met: -13.2104 dB (at most -7) at ff_cold; 5 values from -23.441 to -13.21
- row if_bandwidth, met: 427.609 MHz (at least 100) at ss_hot; 5 values from 427.61 to 670.22
- row if_stability, met: 0.0609175 dB (at most 1) at ff_cold; 5 values from 0.025261 to 0.060917
- row power, met: 12.2747 mW (at most 16) at tt lo_skew_db=-3 plo=-4; 2 values from 12.275 to 12.275
- row model_gain_agreement, met: 0.123578 dB (at most 1) at ss_hot; 5 values from 0.053524 to 0.12358
- row iip3, met: 0.497897 dBm (at least -20) at ss_cold; 5 values from 0.4979 to 5.5289
- row nf_dsb, met: 17.162 dB (at most 18) at ss_hot; 5 values from 14.245 to 17.162
- row lo_common_mode_stability, not measured: 8 of 30 runs gave no value: at ss_cold lo_skew_db=3 plo=-7, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/reference/spec/conv/ss_cold_lo_skew_db_3_plo_-7/run.log
- row power_down_current, met: 1.02372 uA (at most 10) at ff_hot; 5 values from 0.52624 to 1.0237
- row start_up_vce, met: 1.43677 V (at most 1.5) at ff_hot; 5 values from 1.1622 to 1.4368
- row wake_up, met: 147 ns (at most 200) at ss_hot; 5 values from 103 to 147
- row extra_power, met: 0.0223857 mW (at most 0.3) at ff_cold; 5 values from 0.0074679 to 0.022386
- row model_gain_agreement_typical, met: 0.0896185 dB (at most 1) at tt
- row lo_port_reflection, met: 0.1401163 (at most 0.15) at ss_hot; 5 values from 0.027896 to 0.14012

