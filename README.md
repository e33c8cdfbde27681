# wasiq

wasiq is a 5.8 GHz I/Q Gilbert downconverter hard macro for IHP SG13G2. It takes RF at 5.8 GHz and LO at 5.76 GHz, both from 50 ohm, and delivers the 40 MHz IF of the I and Q channels single-ended into a 1 pF, 5 kohm next stage. It runs from 2.3 to 2.7 V over -40 to 105 C on npn13G2, sg13_hv MOS, rppd and cap_cmim.

A passive LO quadrature generator can deliver up to 3 dB more loss to one quad than to the other. We do not balance it. We set the LO drive inside the window where both bipolar switching quads are fully switched, so their conversion gains no longer depend on the LO amplitude and the imbalance does not reach the IF.

```
 rf --> rf_balun --rfp/rfn--+--> mixer_core I: CB units > quad > PMOS mirror, Rf > follower --> if_i
        (Marchand, C-L-C)   +--> mixer_core Q: CB units > quad > PMOS mirror, Rf > follower --> if_q
                                      ^ lo_ip/lo_in                          ^ lo_qp/lo_qn
 lo --> lo_coupler --cpl--> lo_transformer I (2:3, center tap vlo_i)         |
                   +-thru-----------------------------------> lo_transformer Q (2:3, center tap vlo_q)
 iref --> bias --> vb, vlo_i, vlo_q            iq_core = both mixer cores, drawn
```

## Results

The datasheet, doc/datasheet.rst, holds every figure below with the run behind it, the model, the records made outside CI, and the port from the 0.35 um SiGe original.

iq_core, which holds both mixer cores, is drawn by layout/iq_core.py and simulated from its extracted netlist (capacitance only). bias stays a schematic, and the passives are models, so signoff labels every converter row "on the schematic". The extracted and model figures come from the `signoff run signoff/wasiq.toml` of the last CI run (`make check` in a fresh clone), whose verdict was SIGNOFF PASS: every locked and own row is met at the five corners, and the four planted faults are caught (three in circuits, caught by if_bandwidth, iq_phase and model_gain_agreement, and one in the layout, caught by lvs). The schematic column is from `signoff sim` of every bench at the five corners on commit c72a407 (through a scratch copy of the configuration, not kept), the repaired circuit before it was drawn, with estimated wire loads and the 2 ps step of that commit. The model column is the Verilog-A model characterised on the extracted core at each corner, at -4 dBm LO with the 3 dB loss on the I port.

| Row | Limit | Schematic, worst | Extracted, tt | Extracted, worst | Model, worst | Worst at |
|---|---|---|---|---|---|---|
| Conversion gain of each channel, -4 dBm LO | at least 3 dB | 10.84 dB | 11.83 dB | 10.81 dB | 10.82 dB | ff_hot, +3 dB skew |
| I/Q gain difference, LO -7 to +1 dBm, 3 dB skew either way | at most 1 dB | 0.57 dB | 0.34 dB | 0.56 dB | | ss_hot, -7 dBm, +3 dB skew |
| I/Q gain difference, 10 mismatch samples at tt | at most 1 dB | not run | | 0.52 dB | | -7 dBm, +3 dB skew, sample 6 |
| I/Q gain difference, 10 mismatch samples at ss_hot (own row) | at most 1 dB | not run | | 0.76 dB | | -7 dBm, +3 dB skew, sample 6 |
| I/Q gain difference, stretch | at most 0.5 dB | 0.57 dB (missed) | 0.34 dB | 0.56 dB (missed) | | ss_hot, -7 dBm |
| I/Q phase error, -4 dBm LO | at most 3 deg | 0.68 deg | 0.15 deg | 0.61 deg | 0.69 deg | ff_hot, +3 dB skew (model: ss_cold) |
| I/Q phase error, 10 mismatch samples at ss_hot (own row) | at most 3 deg | not run | | 1.02 deg | | -3 dB skew, sample 8 |
| Largest HBT collector-emitter voltage | at most 1.5 V | 1.18 V | 1.02 V | 1.17 V | | ff_hot, +1 dBm |
| RF input S11, 5.6 to 5.9 GHz | at most -7 dB | -14.1 dB | -17.7 dB | -13.4 dB | | ff_cold |
| IF -3 dB bandwidth | at least 100 MHz | 404 MHz | 525 MHz | 416 MHz | | ss_hot |
| IF path peaking up to 20 GHz | at most 1 dB | 0.07 dB | 0.05 dB | 0.07 dB | | ff_cold |
| Total power at 2.5 V, 27 C, with iref | at most 16 mW | 11.4 mW | 11.4 mW | | | tt only |
| DSB noise figure, estimate from .noise (stretch) | at most 18 dB | 17.2 dB | 15.5 dB | 16.9 dB | | ss_hot |
| LO common mode apart from LO products (own row) | at most 20 mV | 1.4 mV | 2.5 mV | 3.3 mV | | ff_cold, +1 dBm |
| LO transformer primary reflection (own row) | at most 0.15 | 0.140 | 0.028 | 0.140 | | ss_hot |
| Model gain against the transistors | at most 1 dB | | | | 0.09 dB (0.08 at tt) | ff_hot |
| IIP3 (model) | at least -20 dBm | | | | 0.85 dBm (3.98 at tt) | ss_cold |

The drawn core is 124.6 um wide and 117.1 um tall, 14,593 um2. It passes DRC and LVS, and `signoff run signoff/iq_core.toml` ends SIGNOFF PASS with its own row, the IF bandwidth of the extracted core alone, met at every corner (416 MHz worst, ss_hot).

![iq_core layout](doc/plots/iq_core_layout.png)

Other figures of the same CI run:

- The weak quad sees 185 mV of differential LO at ss_hot with -7 dBm LO and 3 dB extra loss on its port (at least 150 mV is needed, 185 mV was the aim). The strong quad at +1 dBm sees up to 0.67 V.
- One CB unit carries 141.1 uA at tt, 1.4 times iref, in the conv bench and 141.3 uA in the ifbw bench, which returns the emitters through a bench inductor with the balun's 2.4 ohm.
- A conv run on the extracted core takes 40 to 55 CPU seconds at the 3 ps step chosen in runs/conv_timestep.md.
- The model bench takes about 190 s of wall time and 250 CPU seconds a corner: the characterisation's six block runs, with the transistor conv run beside them, then the model's conv and two-tone runs.
- The CI run on commit 5402fc0 took 2164 s of wall time on 8 cores, over the 30 minute aim. The converter's rows took 987 s and the three planted circuit faults 1153 s, one fault after the other; iq_core's whole sign-off, with its layout fault, took seconds. Of the faults, cb_reference (aimed at iq_phase, 10 conv runs) took about 5 minutes and center_tap_decap about 14, because the quads it makes oscillate slow every transistor conv run to about 6 minutes.

Records made outside CI, each named in its file:

- runs/crossings.md: every row that holds at every corner, at six crossings of the ranges (slow and cold at 2.7 V, fast and hot at 2.3 V, typical hot at 2.7 V, and res and cap moved apart at 105 C). No binding row is missed there; the worst are 0.66 dB of I/Q gain difference (ss, res bcs, cap wcs) and 1.60 degrees of phase error (ss, res wcs, cap bcs).
- runs/mismatch_30_tt.md and runs/mismatch_30_ss_hot.md: 30 samples at -7 dBm with the loss on the I port. The I/Q gain sigma is 0.10 dB at tt and 0.11 dB at ss_hot, with worst samples of 0.52 and 0.77 dB.
- runs/lo_law.md: each channel's gain and IF phase against its own LO amplitude at ss_hot and ss_cold, before and after the repair, and the one-variable runs that found its cause.
- runs/conv_timestep.md: the conv time step at tt and ss_hot.
- runs/lo_sweep.md (model, with extracted points at -10 dBm): gain, I/Q gain difference and phase error from -10 to +4 dBm at every corner. The gain difference stays within 1 dB over the whole sweep except below -9.0 dBm at ss_hot and -9.2 dBm at ff_hot, and the model reads it 0.03 to 0.10 dB above the extracted core.
- runs/ism_band.md (model, with extracted points at 5.835 GHz): LO from 5.685 to 5.835 GHz with RF 40 MHz above. The worst gain difference over -7 to +1 dBm is 0.67 dB and the worst phase error at -4 dBm 1.05 degrees.
- runs/linearity.md (model, with extracted points at -4 dBm): IIP3 and input 1 dB compression against LO power at tt and ss_cold. The extracted core reads an IIP3 of 5.14 dBm at tt and 1.45 dBm at ss_cold (model 3.98 and 0.85), and an input 1 dB compression point of -5.6 and -9.7 dBm (model -5.6 and -8.7).
- runs/blockers.md (extracted): two blockers at 5.82 and 5.86 GHz beat onto both IF outputs in common mode, for an IIP2 of +22.1 dBm at tt and +14.9 dBm at ff_hot.
- runs/cb_reference_model.md: the model bench on a copy with the CB reference fault applied.

The I/Q phase error at +1 dBm LO with 3 dB of skew reaches 4.6 degrees at ss_hot on the extracted core (14 before the repair). Each channel's IF phase still moves with its own LO amplitude, by about 8 degrees from 180 to 670 mV at ss_hot, so unequal drive shows up as phase error at the top of the LO range. The specification holds phase only at -4 dBm, where it is met, but a receiver that calibrates I/Q phase at one LO level should know about it. The model follows this law by a parabola in the LO amplitude and reads low at the top of the range (2.7 degrees at ss_hot, +1 dBm).

The plots below are made by `make plots` (doc/plots/make_plots.py) from the run folders of the last CI run and of runs/lo_sweep.md. The first shows the flat-gain window on the model: the I channel, with 3 dB less LO, catches up with Q as the LO rises, with the extracted core at -10 dBm as markers. The second is the IF response of the ifbw bench at each corner on the extracted core.

![Gain and I/Q gain difference against LO power](doc/plots/gain_vs_lo.png)

![IF response](doc/plots/if_response.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | in | 50 ohm, DC grounded through the balun |
| lo | in | 50 ohm, -7 to +1 dBm at 5.76 GHz |
| if_i, if_q | out | single-ended IF, DC coupled, into 1 pF and 5 kohm to gnd. For RF above LO, if_q leads if_i by 90 degrees. DC level 0.35 V (ss_cold) to 1.06 V (ff_hot), 0.69 V at tt, moving by at most 8 mV over the LO range at one corner. Ripple at twice the LO 1.3 to 6.2 mV in amplitude (most at ff_cold, +1 dBm), against an IF tone of about 12 mV at -40 dBm RF |
| iref | in | 100 uA reference current into the pin, which sits near one Vbe |
| vdd, gnd | supply | 2.3 to 2.7 V |

The IF level and ripple are conv's if_dc_i_v, if_dc_q_v and if_ripple_mv over the 30 nominal runs of the last CI run (five corners, -7, -4 and +1 dBm, 3 dB of loss on either port), on the extracted core.

The phase order matters to the receiver that follows. With if_q inverted, the image at 5.72 GHz is selected in place of 5.8 GHz, so phase_err_deg is measured against the signed 90 degrees, and an inverted Q channel reads about 180 degrees.

## Blocks

| Block | File | Form |
|---|---|---|
| wasiq | ip/wasiq.sp | top level |
| iq_core | ip/iq_core.sp, layout/iq_core.py | both mixer cores, I and Q, drawn and extracted |
| mixer_core | ip/mixer_core.sp | six degenerated CB units per side at 1.4 iref, quad of two-unit devices, PMOS mirror load with Rf and Cf, follower with a collector diode |
| bias | ip/bias.sp | CB base bias from iref, LO center-tap bias from a replica of the load diode, fed to each center tap through 100 ohm |
| rf_balun | ip/rf_balun.sp | model: lumped Marchand balun, Q = 12, cap_cmim |
| lo_coupler | ip/lo_coupler.sp | model: lumped quarter-wave coupler, Q = 12, rppd termination, loss pads |
| lo_transformer | ip/lo_transformer.sp | model: 2:3 center-tapped transformer, k = 0.75, Q = 12, tuned and loaded |
| wasiq_core (model) | model/wasiq_core.va, model/characterise.py | Verilog-A model of one mixer core, characterised on the drawn core at each corner |

The benches are plain ngspice decks in benches/. conv, s11, ifbw, ifloop and noise carry the locked rows, and the model bench (model/bench.py, a command that signoff runs at every corner) carries the two model rows. balun, coupler and lo_match are small AC checks of the passive models, and lo_match carries the project's own row on the transformer primary's reflection (at most 0.15). lo_law drives each quad from its own fixed source through its transformer and prints each channel's gain and IF phase, for the records in runs/. The Python measurements that run after each deck are in measure/, with their tests in tests/.

The layout puts the CB units of both cores in one two-column array on the axis, each row holding an I and a Q unit and alternating sides, so both channels share the array's centroid. Each quad sits just beside the array with its emitter row facing its channel's emitter buses, because the capacitance on those nodes turns LO amplitude into IF phase (runs/lo_law.md); they extract at about 12.5 fF each. The PMOS mirror is one interdigitated device with dummy fingers, Rf has dummy stripes, and the Q side is the mirror image of the I side. Every port is labelled on metal in the top cell.

## Use

Two commands cover the work:

    make sim      # every bench at the typical corner, with the rows it meets or misses
    make check    # build, pytest, signoff run on every configuration in signoff/, pending list

`make layout` draws iq_core into build/gds/iq_core.gds and `make model` compiles the model with OpenVAF into build/model/wasiq_core.osdi (the build does both first). `make crossings`, `make records`, `make lo-sweep`, `make ism-band`, `make linearity`, `make blockers` and `make fault-model` remake the records in runs/ (each takes 5 to 30 minutes and runs outside CI), `make passives` runs the AC checks of the passive models at typical, and `make plots` redraws the plots (it needs matplotlib, which CI does not install). `python3 doc/plots/layout_png.py` redraws the picture of the layout with KLayout.

`signoff` is a required tool. It runs the benches at every corner of the locked limits, with mismatch samples where a row asks for them, and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make check` prints. CI runs `.ci/run`, which installs pytest and numpy, checks that signoff, ngspice, make, klayout and openvaf are there, and then calls `make check`.

`make build` draws the core and checks that benches/hbt_nodes.inc, the save list of every HBT's collector and emitter that the conv bench writes, is current. It is generated by `python3 -m measure.hbt_nodes` from the netlists, and names each node of the drawn core both as in the schematic and as in its extracted netlist.

## What has not been done

- The stretch I/Q gain difference (at most 0.5 dB) is missed: 0.56 dB at ss_hot, -7 dBm, with the loss on the I port. It gates nothing.
- bias, the balun, the coupled line and the transformers are not drawn. The specification asks for the mixer cores to be drawn, and leaves the passives as later work.
- Mismatch was not run at the crossings of the ranges, only at tt and ss_hot.
- CI takes about 36 minutes, over its 30 minute aim. The model fault's reruns take 14 of them.
- The model has no even-order term, no common mode at the LO pins and no noise, so blockers (IIP2), the quads' common-mode stability and the noise figure come from the transistors only.

signoff/pending holds only the stretch row's miss, which CI prints. The design review and its status are in doc/design_review.rst, and design failures with their fixes in doc/design_failures.rst.
