# wasiq

wasiq is a 5.8 GHz I/Q Gilbert downconverter hard macro for IHP SG13G2. It takes RF at 5.8 GHz and LO at 5.76 GHz, both from 50 ohm, and delivers the 40 MHz IF of the I and Q channels single-ended into a 1 pF, 5 kohm next stage. It runs from 2.3 to 2.7 V over -40 to 105 C on npn13G2, sg13_hv MOS, rppd and cap_cmim.

A passive LO quadrature generator can deliver up to 3 dB more loss to one quad than to the other. We do not balance it. We set the LO drive inside the window where both bipolar switching quads switch hard enough that their conversion gains depend little on the LO amplitude, so the imbalance reaches the IF as a fraction of a dB. At -7 dBm and 105 C the weak quad is not fully switched: its gain still rises by 0.59 dB from 180 to 260 mV of LO (runs/lo_law.md, ss_hot).

```
 rf --> rf_balun --rfp/rfn--+--> mixer_core I: CB units > quad > PMOS mirror, Rf > follower --> if_i
        (Marchand, C-L-C)   +--> mixer_core Q: CB units > quad > PMOS mirror, Rf > follower --> if_q
                                      ^ lo_ip/lo_in                          ^ lo_qp/lo_qn
 lo --> lo_coupler --cpl--> lo_transformer I (2:3, center tap vlo_i)         |
                   +-thru-----------------------------------> lo_transformer Q (2:3, center tap vlo_q)
 iref, en --> bias --> vb, vlo_i, vlo_q, en_core     iq_core = both mixer cores, drawn; bias, drawn
```

en turns the macro off: with en low it draws 0.09 to 0.63 uA (reference source off, read 690 to 790 ns after en falls, while it still falls), and both IF outputs sit at 0 V. After en rises the gain settles within 0.5 dB in 108 to 160 ns. Every HBT stays at or under 1.4 V, 0.1 V inside the specification's 1.5 V, in every state that the benches hold: supply ramps of 1, 2 and 20 ns, en's edges and a 5 ns glitch, power-down, the reference lost, supply sags to 2.1, 1.9, 1.6, 1.2 and 0 V for 200 ns with 1 ns returns, and the two hold states with the LO at +1 dBm. A shorter loss of supply with a fast return was seen to take an IF follower above 1.5 V, and the macro is not rated for it. The RF input is the limit outside those states: running at +1 dBm LO, an HBT passes 1.4 V near -14 dBm RF and reaches 1.5 V at -10.9 dBm (runs/rf_abs_max.md). These are levels of a single tone; with several tones, their peak envelope power is what counts.

## Results

The datasheet, doc/datasheet.rst, holds every figure below with the run behind it, the model, the records made outside CI, and the port from the 0.35 um SiGe original.

Every transistor is drawn: iq_core, which holds both mixer cores, by layout/iq_core.py, and bias, which holds the CB base and center-tap bias with the start-up and power-down circuits, by layout/bias.py. Both are simulated from their extracted netlists (capacitance only). The passives are models. The extracted and model figures come from the CI run on commit 18c63e5 (`.ci/run` in a fresh clone with an empty HOME), whose three sign-offs ended SIGNOFF PASS: every locked and own row is met at the five corners, and the four planted faults are caught (three in circuits, caught by if_bandwidth, iq_phase and model_gain_agreement_typical, and one in the layout, caught by lvs). The schematic column is from `signoff sim` of every bench at the five corners on commit c72a407, the circuit before it was drawn and before its power-down circuits, with estimated wire loads and the 2 ps step of that commit. The model column is the Verilog-A model characterised on the extracted cells at each corner, at -4 dBm LO with the 3 dB loss on the I port.

| Row | Limit | Schematic, worst | Extracted, tt | Extracted, worst | Model, worst | Worst at |
|---|---|---|---|---|---|---|
| Conversion gain of each channel, -4 dBm LO | at least 3 dB | 10.84 dB | 11.80 dB | 10.75 dB | 10.75 dB | ff_hot, +3 dB skew, -4 dBm |
| I/Q gain difference, LO -7 to +1 dBm, 3 dB skew either way | at most 1 dB | 0.57 dB | 0.34 dB | 0.56 dB |  | ss_hot, +3 dB skew, -7 dBm |
| I/Q gain difference, 10 mismatch samples at tt | at most 1 dB | not run |  | 0.48 dB |  | tt, -3 dB skew, -7 dBm, sample 5 |
| I/Q gain difference, 10 mismatch samples at ss_hot (own row) | at most 1 dB | not run |  | 0.70 dB |  | ss_hot, +3 dB skew, -7 dBm, sample 10 |
| I/Q gain difference, stretch | at most 0.5 dB | 0.57 dB (missed) | 0.34 dB | 0.56 dB (missed) |  | ss_hot, +3 dB skew, -7 dBm |
| I/Q phase error, -4 dBm LO | at most 3 deg | 0.68 deg | 0.23 deg | 0.74 deg | 0.77 deg | ff_hot, +3 dB skew, -4 dBm |
| I/Q phase error, 10 mismatch samples at ss_hot (own row) | at most 3 deg | not run |  | 1.16 deg |  | ss_hot, -3 dB skew, -4 dBm, sample 3 |
| Largest HBT collector-emitter voltage, running | at most 1.5 V | 1.18 V | 1.01 V | 1.18 V |  | ff_hot, +3 dB skew, +1 dBm |
| Largest HBT collector-emitter voltage through supply ramps of 2 and 20 ns, en edges, power-down and loss of the reference (own row; locked at 1.5 V as bias_vce) | at most 1.4 V | not run | 1.21 V | 1.39 V |  | ff_cold |
| Largest HBT collector-emitter voltage through a 1 ns ramp, a 5 ns en glitch and supply sags to 2.1, 1.9, 1.6, 1.2 and 0 V (own row) | at most 1.4 V | not run | 1.21 V | 1.37 V |  | ff_cold, in the 1 ns ramp |
| Largest HBT collector-emitter voltage with the reference lost and in power-down, LO at +1 dBm (own row, ff_cold and ff_hot) | at most 1.4 V | not run | not run | 1.29 V |  | ff_hot, +3 dB skew, power-down |
| RF input S11, 5.6 to 5.9 GHz | at most -7 dB | -14.1 dB | -17.7 dB | -13.5 dB |  | ff_cold |
| IF -3 dB bandwidth | at least 100 MHz | 404 MHz | 531 MHz | 428 MHz |  | ss_hot |
| IF path peaking up to 20 GHz | at most 1 dB | 0.07 dB | 0.04 dB | 0.06 dB |  | ff_cold |
| Total power at 2.5 V, 27 C, with iref | at most 16 mW | 11.4 mW | 11.3 mW | 11.3 mW |  | tt, -3 dB skew, -4 dBm |
| DSB noise figure, estimate from .noise (stretch) | at most 18 dB | 17.2 dB | 16.0 dB | 17.5 dB |  | ss_hot |
| LO common mode apart from LO products (own row) | at most 20 mV | 1.4 mV | 1.6 mV | 2.2 mV |  | ss_cold, +3 dB skew, +1 dBm |
| LO transformer primary reflection (own row) | at most 0.15 | 0.140 | 0.028 | 0.140 |  | ss_hot |
| Current at the iref pin (own row) | 99.9 to 100.1 uA | not run | 100.000 uA | 99.999 to 100.000 uA | | every corner |
| Supply current with en low, reference off, 690 to 790 ns after en falls (own row) | at most 10 uA | not run | 0.18 uA | 0.63 uA |  | ss_hot |
| Wake-up to within 0.5 dB of the final gain (own row) | at most 200 ns | not run | 131 ns | 160 ns |  | ss_hot |
| Extra power of the start-up and power-down circuits with en high, every branch (own row) | at most 0.3 mW | not run | 0.034 mW | 0.041 mW |  | ff_cold |
| Model gain against the transistors | at most 1 dB | | | | 0.09 dB (0.07 at tt) | ss_hot |
| IIP3 (model) | at least -20 dBm | | | | 0.87 dBm (4.11 at tt) | ss_cold |
| Largest HBT collector-emitter voltage in bias_start (bias sign-off, locked) | at most 1.5 V | | 1.21 V | 1.39 V | | ff_cold |

The drawn iq_core is 124.6 um wide and 120.8 um tall (15,054 um2), and bias 105.2 um by 159.9 um (16,818 um2). Both pass DRC and LVS. `signoff run signoff/iq_core.toml` ends SIGNOFF PASS with the IF bandwidth of the extracted core alone met at every corner (428 MHz worst, ss_hot), and `signoff run signoff/bias.toml` ends SIGNOFF PASS with the locked row bias_vce met at every corner (1.39 V worst, ff_cold) and the project's rows on the hold states met at 1.4 V.

![iq_core layout](doc/plots/iq_core_layout.png)

Other figures of the same CI run:

- The weak quad sees 184 mV of differential LO at ss_hot with -7 dBm LO and 3 dB extra loss on its port, and 175 mV at ff_cold (at least 150 mV is needed). The strong quad at +1 dBm sees up to 0.67 V.
- One CB unit carries 140.2 uA at tt, 1.4 times iref, in the conv bench; 125 uA at ss_hot and 148 uA at ff_cold.
- The IF DC level spans 0.35 V (ss_cold) to 1.07 V (ff_hot), and the ripple at twice the LO is 1.7 to 7.9 mV in amplitude (most at ff_cold, +1 dBm).
- Start-up and power-down (bias_start): the supply draws 0.09 to 0.63 uA with en low and the reference off, read 690 to 790 ns after en falls, while it still falls (the 100 ns before read 0.06 to 0.38 uA more), and 2.7 to 4.6 uA with the reference on; the iref pin then reads 0.14 to 0.35 V. With the reference lost and en high the macro draws 0.96 to 1.94 mA. bias releases the cores 44 to 90 ns after a 2 ns supply ramp, 39 to 85 ns after en rises and 54 to 100 ns after a 20 ns ramp. The extra power of the start-up and power-down circuits with en high, every branch that they add, is 0.026 to 0.041 mW, of which the cascode-gate stack is 0.008 to 0.022 mW; it is read while the timer still charges (about 6 uA), so it reads high.
- Supply sags (supply_sag): 1.37 V worst, at ff_cold in the 1 ns ramp; the en glitch reads at most 1.11 V, and the sags to 2.1, 1.9, 1.6 and 1.2 V at most 1.24 V (1.2 V at ff_cold). The cores stay enabled through every sag down to 1.2 V, and after the loss of supply they restart 27 to 60 ns after it returns, once the taps are up.
- Hold states with the LO at +1 dBm (hold_lo, ff_cold and ff_hot, both skews): 1.18 to 1.26 V with the reference lost and 1.20 to 1.29 V in power-down, each worst at ff_hot; the last 20 ns of power-down read 0.69 to 0.73 V.
- Wake-up (wake): 108 ns (ff_cold) to 160 ns (ss_hot) from en's edge to each channel's gain within 0.5 dB of its final value.
- The model bench's gain error is 0.03 to 0.09 dB over the corners; its phase error is within 0.08 degree of the transistors'.
- The CI run on commit 18c63e5 (`.ci/run` in a fresh clone with an empty HOME) took 1558 s of wall time and 9881 CPU seconds (9814 s user, 67 s system; 164.7 CPU-minutes) on 8 cores, with the three configurations side by side, and all three ended SIGNOFF PASS: the converter's 19 rows in 1273 s, its three faults in 260 s, bias's 7 rows in 415 s. For its first 18 minutes the last two runs of the start-lo record shared the machine. On a 2-core machine that is about 82 minutes. Mean wall time of one run under the full 8-core load, which is a little more than its CPU time for the single-thread runs: conv 72 s (110 runs: 30 nominal, 80 mismatch samples; 47 s in the 10 runs of the cb_reference fault), wake 163 s (5 runs), the model bench 218 s (5 runs, with its switching and two-tone runs side by side, so more CPU than wall; one more run for the secondary_load fault, 68 s), bias_start 57 s, supply_sag 63 s (5 runs each, in signoff/bias.toml only), hold_lo 304 s (4 runs: ff_cold and ff_hot, both skews), noise 9 s (5 runs), and s11, ifloop, lo_match 5 runs and ifbw 15 runs of a few seconds each. The CI run on commit 817a7aa, which adds only the RF level record, its tests and documents, read every row the same on an otherwise idle machine in 1350 s of wall time and 9008 CPU seconds (8950 s user, 58 s system; 150.1 CPU-minutes), about 75 minutes on 2 cores, all three SIGNOFF PASS. The CI run on commit 61bc8a0, before the three hold-state benches, took 1589 s and 174.5 CPU-minutes.

Records made outside CI, each named in its file with the commit it ran on. runs/start_lo.md and runs/rf_abs_max.md ran on this release's circuit. runs/extraction_merge.md, runs/wake_timestep.md and runs/model_timestep.md ran on the circuit before the start-up and hold repairs of this release (the timer, the taps' split decoupling, the holds and the emitter-node sinks), runs/conv_timestep.md and runs/reference_range.md before that, and the rest before the power-down circuits, the CB retrim and the drawn bias, with bias as a schematic. None of them was run again:

- runs/reference_range.md (`make reference-range`): every row with the reference trimmed to 90 and 110 uA at the pin, at the five corners, without mismatch samples. Every row it measured is met at both levels (gain 10.57 dB worst at 90 uA, wake-up 157 ns, start-up 1.44 V). It ran beside the last CI run at the lowest priority, and 8 to 9 of the 30 conv runs at each level timed out, so the I/Q gain difference, the running HBT voltages and the LO common mode were not measured away from 100 uA; at 90 uA the s11 run and the model bench at ss_hot did not finish either.
- runs/start_lo.md (`make start-lo`): the hold states with the LO at +1 dBm (both skews, the reference lost for 300 ns and then power-down for 300 ns) and the supply sags of supply_sag with the LO at +1 dBm and the loss on the I port, at the five corners: 1.316 V worst (ff_hot, the 1 ns ramp), with the reference lost at most 1.315 V (ff_cold), 1.31 V over its last 20 ns at ff_hot, and in power-down at most 1.305 V, on commit fb4807f, the circuit of this release.
- runs/rf_abs_max.md (`make rf-abs-max`): the largest HBT voltage against RF input level from -22 to +11 dBm in 3 dB steps, the macro running at +1 dBm LO, at the five corners, on this release's circuit. An HBT reaches 1.5 V at -10.9 dBm RF (ss_cold and ff_hot) and 1.4 V near -14 dBm (ff_hot), levels of a single tone, some 3 dB below the input 1 dB compression point: RF inputs above about -14 dBm leave the project's margin.
- runs/conv_timestep.md: the conv time step at tt and ss_hot, which chose 4 ps.
- runs/wake_timestep.md (`make wake-timestep`): the wake bench's step, reltol and solver at tt, ss_hot and ff_cold, which chose 10 ps at reltol 1e-3 with the default solver: the wake-up time is unchanged against 3 ps at 1e-4, in about 40 percent of the CPU time.
- runs/model_timestep.md (`make model-timestep`): the step of the model bench's switching and two-tone runs at tt and ss_hot, which chose 6 ps.
- runs/extraction_merge.md (`make extraction-merge`): Magic's split netlists against the merged ones that the sign-off simulates, conv at tt and ss_hot, wake at ss_hot and bias_start at ff_hot: every compared figure within its tolerance, in 42 to 57 percent of the CPU time.
- runs/crossings.md: every row that holds at every corner, at six crossings of the ranges (slow and cold at 2.7 V, fast and hot at 2.3 V, typical hot at 2.7 V, and res and cap moved apart at 105 C). No binding row is missed there; the worst are 0.66 dB of I/Q gain difference (ss, res bcs, cap wcs) and 1.60 degrees of phase error (ss, res wcs, cap bcs).
- runs/mismatch_30_tt.md and runs/mismatch_30_ss_hot.md: 30 samples at -7 dBm with the loss on the I port. The I/Q gain sigma is 0.10 dB at tt and 0.11 dB at ss_hot, with worst samples of 0.52 and 0.77 dB.
- runs/lo_law.md: each channel's gain and IF phase against its own LO amplitude at ss_hot and ss_cold, before and after the repair, and the one-variable runs that found its cause.
- runs/lo_sweep.md (model, with extracted points at -10 dBm): gain, I/Q gain difference and phase error from -10 to +4 dBm at every corner. The gain difference stays within 1 dB over the whole sweep except below -9.0 dBm at ss_hot and -9.2 dBm at ff_hot, and the model reads it 0.03 to 0.10 dB above the extracted core.
- runs/ism_band.md (model, with extracted points at 5.835 GHz): LO from 5.685 to 5.835 GHz with RF 40 MHz above. The worst gain difference over -7 to +1 dBm is 0.67 dB and the worst phase error at -4 dBm 1.05 degrees.
- runs/linearity.md (model, with extracted points at -4 dBm): IIP3 and input 1 dB compression against LO power at tt and ss_cold. The extracted core read an IIP3 of 5.14 dBm at tt and 1.45 dBm at ss_cold (model 3.98 and 0.85), and an input 1 dB compression point of -5.6 and -9.7 dBm (model -5.6 and -8.7).
- runs/blockers.md (extracted): two blockers at 5.82 and 5.86 GHz beat onto both IF outputs, equal and in phase, for an IIP2 of +22.1 dBm at tt and +14.9 dBm at ff_hot. A receiver that forms I + jQ cannot reject such a beat: half its power lands in the wanted sideband, so the in-band interference with two -25 dBm blockers is about -75 dBm at tt and -68 dBm at ff_hot, 3 dB below the beat referred to the input.
- runs/cb_reference_model.md: the model bench on a copy with an earlier form of the CB reference fault applied.

The I/Q phase error at +1 dBm LO with 3 dB of skew reaches 4.39 degrees at ss_hot on the extracted cells. Each channel's IF phase still moves with its own LO amplitude, by about 8 degrees from 180 to 670 mV at ss_hot, so unequal drive shows up as phase error at the top of the LO range. The specification holds phase only at -4 dBm, where it is met, but a receiver that calibrates I/Q phase at one LO level should know about it. The model follows this law by a parabola in the LO amplitude and reads low at the top of the range (2.7 degrees at ss_hot, +1 dBm, in runs/lo_sweep.md).

The plots below are made by `make plots` (doc/plots/make_plots.py). The first shows the flat-gain window on the model from runs/lo_sweep.md: the I channel, with 3 dB less LO, catches up with Q as the LO rises, with the extracted core at -10 dBm as markers. The second is the wake-up after en rises, from the wake runs of the CI run above.

![Gain and I/Q gain difference against LO power](doc/plots/gain_vs_lo.png)

![Wake-up](doc/plots/wake_up.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | in | 50 ohm, DC grounded through the balun |
| lo | in | 50 ohm, -7 to +1 dBm at 5.76 GHz |
| if_i, if_q | out | single-ended IF, DC coupled, into 1 pF and 5 kohm to gnd. For RF above LO, if_q leads if_i by 90 degrees. DC level 0.35 V (ss_cold) to 1.07 V (ff_hot), 0.69 V at tt, moving by at most 18 mV over the LO range at one corner (ss_cold). Ripple at twice the LO 1.7 to 7.9 mV in amplitude (most at ff_cold, +1 dBm), against an IF tone of about 12 mV at -40 dBm RF |
| iref | in | 100 uA reference current into the pin, from a source with 200 kohm of output impedance; the pin sits near one Vbe. With en low it is sunk to gnd through two NMOS and reads 0.14 to 0.35 V with 100 uA flowing, so the source may stay on |
| en | in | enable, CMOS level: vdd runs the macro, gnd turns it off; a low pulse of 5 ns is rejected. With en low the supply draws 0.09 to 0.63 uA with the reference off (690 to 790 ns after en falls, still falling), every HBT is at or under 1.4 V and if_i and if_q sit at 0 V (under 1 uV). The gain is within 0.5 dB of its final value 108 to 160 ns after en rises |
| vdd, gnd | supply | 2.3 to 2.7 V |

The IF level and ripple are conv's if_dc_i_v, if_dc_q_v and if_ripple_mv over the 30 nominal runs of the CI run on commit 18c63e5 (five corners, -7, -4 and +1 dBm, 3 dB of loss on either port), on the extracted core.

The phase order matters to the receiver that follows. With if_q inverted, the image at 5.72 GHz is selected in place of 5.8 GHz, so phase_err_deg is measured against the signed 90 degrees, and an inverted Q channel reads about 180 degrees.

## Blocks

| Block | File | Form |
|---|---|---|
| wasiq | ip/wasiq.sp | top level |
| iq_core | ip/iq_core.sp, layout/iq_core.py | both mixer cores, I and Q, drawn and extracted |
| mixer_core | ip/mixer_core.sp | six degenerated CB units per side at 1.4 iref, quad of two-unit devices, PMOS mirror load with Rf and Cf, follower with a collector diode, power-down switches that open the mirror's diode connection and the follower's collector |
| bias | ip/bias.sp, layout/bias.py | CB base bias from iref, LO center-tap bias from a replica of the load diode, fed to each center tap through 100 ohm, start-up timer that holds the cores until the taps are up, power-down switches and holds; drawn and extracted |
| rf_balun | ip/rf_balun.sp | model: lumped Marchand balun, Q = 12, cap_cmim |
| lo_coupler | ip/lo_coupler.sp | model: lumped quarter-wave coupler, Q = 12, rppd termination, loss pads |
| lo_transformer | ip/lo_transformer.sp | model: 2:3 center-tapped transformer, k = 0.75, Q = 12, tuned and loaded |
| wasiq_core (model) | model/wasiq_core.va, model/characterise.py | Verilog-A model of one mixer core, characterised on the drawn core at each corner |

The benches are plain ngspice decks in benches/. conv, s11, ifbw, ifloop and noise carry the locked rows, and the model bench (model/bench.py, a command that signoff runs at every corner) carries the two model rows and the project's model row at tt. Three benches run only in signoff/bias.toml, at ngspice's default gmin, so that the hold states rest on the circuits' own holds. bias_start carries the locked row bias_vce and the project's rows on start-up voltages, power-down current and extra power: it ramps the supply in 2 and 20 ns, toggles en both ways and removes the reference with en high, with the LO off, and reads the power-down current 690 to 790 ns after en falls, while the taps still drain, so the figure reads high of the settled one. supply_sag ramps the supply in 1 ns, pulses en low for 5 ns and lets the supply sag to 2.1, 1.9, 1.6, 1.2 and 0 V for 200 ns each with 1 ns returns, en high and the LO off. hold_lo runs the macro at +1 dBm LO with 3 dB of loss on either port, removes the reference and then lets en fall, at ff_cold and ff_hot. Each of them holds every HBT at 1.4 V, 0.1 V inside the specification's limit. wake carries the wake-up row: it lets en rise at -4 dBm LO and tracks each channel's gain over sliding 25 ns windows. conv also carries the project's row on the reference current at the pin. balun, coupler and lo_match are small AC checks of the passive models, and lo_match carries the project's own row on the transformer primary's reflection (at most 0.15). lo_law drives each quad from its own fixed source through its transformer and prints each channel's gain and IF phase, for the records in runs/. The Python measurements that run after each deck are in measure/, with their tests in tests/.

The layout puts the CB units of both cores in one two-column array on the axis, each row holding an I and a Q unit and alternating sides, so both channels share the array's centroid. Each quad sits just beside the array with its emitter row facing its channel's emitter buses, because the capacitance on those nodes turns LO amplitude into IF phase (runs/lo_law.md); they extract at about 12.5 fF each. The PMOS mirror is one interdigitated device with dummy fingers, and Rf has dummy stripes. The Q core is drawn as the mirror image of the I core about the axis, but in the shared CB array the Q units are the I units flipped upside down, not mirrored, so that the collector taps of a row never cross. Each core's power-down switches sit beside its mirror, with the capacitor from its enb to vdd over them, and each quad emitter node has its sink a few um from the emitter row, gated from a node that a weak pull-up raises while vb is down. Every port is labelled on metal in the top cell.

layout/bias.py draws bias in four rows under a line of capacitors (the timer, the tap's two halves and holdb's): the PMOS mirrors on the replica gate and the timer's PMOS between dummy fingers, with the enable logic, the en filter and the gates that make don and doff; the NMOS reference sink, cascode, base switch, divider switches, tap holds and the copy's hold; one npn13G2 row with the reference, copy, tap and cascode-gate devices side by side between dummies, beside the reference and copy resistors and their dummies; and the divider resistors between dummies with the center-tap feeds and their decoupling, each tap's capacitor a stacked pair to gnd and to vdd, beside them. Every port, and the internal nets that the start-up bench reads, is labelled on metal.

![bias layout](doc/plots/bias_layout.png)

## Use

Two commands cover the work:

    make sim      # every bench at the typical corner, with the rows it meets or misses
    make check    # build, pytest, signoff run on every configuration in signoff/, pending list

`make layout` draws iq_core and bias into build/gds/ (layout/iq_core.py and layout/bias.py, which share the kit helpers of layout/kit.py), `make extracted` writes Magic's netlist of each into build/extracted/ with a copy whose parallel MOS fingers are merged by layout/merge_fingers.py, which also gives each HBT's thermal node a starting guess of zero temperature rise and names each merged MOS after its device in the schematic, so that a bench probes the same name on either view, and `make model` compiles the model with OpenVAF into build/model/wasiq_core.osdi (the build does all three first). Every configuration signs off on the merged copies (`extracted =`, which signoff checks against the schematic and against Magic's capacitance); runs/extraction_merge.md sets them against Magic's split netlists. `make crossings`, `make records`, `make lo-sweep`, `make ism-band`, `make linearity`, `make blockers`, `make fault-model`, `make start-lo`, `make rf-abs-max`, `make reference-range`, `make wake-timestep`, `make model-timestep` and `make extraction-merge` remake the records in runs/ (each takes 5 minutes to an hour and runs outside CI), `make passives` runs the AC checks of the passive models at typical, and `make plots` redraws the plots (it needs matplotlib, which CI does not install). `python3 doc/plots/layout_png.py --cell iq_core` (or `--cell bias`) redraws the picture of a layout with KLayout.

`signoff` is a required tool. It runs the benches at every corner of the locked limits, with mismatch samples where a row asks for them, and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make check` prints. CI runs `.ci/run`, which installs pytest and numpy, checks that signoff, ngspice, make, klayout and openvaf are there, and then calls `make check`, which runs the three configurations side by side and prints each one's report when all have ended. `.ci/run` ends by printing its wall time and the CPU time of everything it ran.

`make build` draws both cells and checks that benches/hbt_nodes.inc, the save list of every HBT's collector and emitter that the conv bench writes, is current. It is generated by `python3 -m measure.hbt_nodes` from the netlists, and names each node of the drawn core both as in the schematic and as in its extracted netlist.

## What has not been done

- The stretch I/Q gain difference (at most 0.5 dB) is missed: 0.56 dB at ss_hot, -7 dBm, with the loss on the I port. It gates nothing.
- The balun, the coupled line and the transformers are not drawn; they are models. Their release also holds the design review's V3, V6, S4 and S5, which stand in signoff/pending.
- The records made before this release (crossings, 30-sample mismatch, LO law, LO sweep, ISM band, linearity and blockers) ran with bias as a schematic and before the power-down circuits and the CB retrim; they were not run again.
- Mismatch was not run at the crossings of the ranges, only at tt and ss_hot, and the start-up bench was not run under mismatch.
- CI is within its budget of 180 CPU-minutes and 30 minutes on 8 cores (164.7 CPU-minutes and 1558 s in the CI run on commit 18c63e5, which shared the machine with a record for 18 minutes; 150.1 CPU-minutes and 1350 s on commit 817a7aa, alone), but not within the aim of 150 CPU-minutes and 20 minutes: the 110 conv runs take about two thirds of it and the four hold_lo runs, with the LO on at a 10 ps step, about a tenth. KLU, which halves a conv run, failed the operating point of every nominal conv run at ff_cold on the merged netlists, so conv stays on the default solver (Design failures, "Merged netlists that failed the operating point at ss_hot").
- The model has no even-order term, no common mode at the LO pins, no noise and no power-down state, so blockers (IIP2), the quads' common-mode stability, the noise figure, start-up and wake-up come from the transistors only.
- The ratio devices are not yet built from equal units (design review X8): xref's 660 ohm against a CB unit's 357 ohm sets the CB current through the resistors' head resistance, so a CB unit carries 125 uA at ss_hot and 148 uA at ff_cold for 140 uA at tt, and the tap, timer and mirror PMOS use fingers of different widths.
- No table of absolute maximum ratings is stated yet. runs/rf_abs_max.md gives the RF level at which an HBT reaches 1.5 V (-10.9 dBm at +1 dBm LO), but the hold states and sags are recorded with the LO at +1 dBm only (runs/start_lo.md), not above the specification's range (design review X4), and nothing yet compares the state that power-up reaches with the operating-point guesses that the benches start from (X7).
- runs/start_lo.md does not hold the 2 and 20 ns supply ramps or en's rising edge with the LO at +1 dBm; the LO-off benches hold them.

signoff/pending holds the stretch row's miss, the LO network's items and the open findings X4, X7 and X8, which CI prints.
