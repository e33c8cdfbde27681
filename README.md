# wasiq

wasiq is a 5.8 GHz I/Q Gilbert downconverter hard macro for IHP SG13G2. It takes RF at 5.8 GHz and LO at 5.76 GHz, both from 50 ohm, and delivers the 40 MHz IF of the I and Q channels single-ended into a 1 pF, 5 kohm next stage. It runs from 2.3 to 2.7 V over -40 to 105 C on npn13G2, sg13_hv MOS, rppd and cap_cmim.

A passive LO quadrature generator can deliver up to 3 dB more loss to one quad than to the other. We do not balance it. We set the LO drive inside the window where both bipolar switching quads are fully switched, so their conversion gains no longer depend on the LO amplitude and the imbalance does not reach the IF.

```
 rf --> rf_balun --rfp/rfn--+--> mixer_core I: CB units > quad > PMOS mirror, Rf > follower --> if_i
        (Marchand, C-L-C)   +--> mixer_core Q: CB units > quad > PMOS mirror, Rf > follower --> if_q
                                      ^ lo_ip/lo_in                          ^ lo_qp/lo_qn
 lo --> lo_coupler --cpl--> lo_transformer I (2:3, center tap vlo_i)         |
                   +-thru-----------------------------------> lo_transformer Q (2:3, center tap vlo_q)
 iref --> bias --> vb, vlo_i, vlo_q            iq_core = both mixer cores
```

## Results

All figures below are on the schematic: transistors with estimated wire loads, and the passives as models. Nothing is drawn or extracted yet. They come from the `signoff run signoff/wasiq.toml` of the last CI run (`make check` in a fresh clone), whose verdict was SIGNOFF OPEN: every locked row that has a bench is met, the two planted circuit faults are caught, and only the model rows are open. The worst corner is the one that the tool reports for each row over tt, ss_cold, ss_hot, ff_hot and ff_cold.

| Row | Limit | tt | Worst | Worst at |
|---|---|---|---|---|
| Conversion gain of each channel, -4 dBm LO | at least 3 dB | 11.95 dB | 10.78 dB | ff_hot, +3 dB skew |
| I/Q gain difference, LO -7 to +1 dBm, 3 dB skew either way | at most 1 dB | 0.43 dB | 0.71 dB | ss_hot, -7 dBm, +3 dB skew |
| I/Q gain difference, 10 mismatch samples at tt | at most 1 dB | | 0.62 dB | -7 dBm, +3 dB skew, sample 6 |
| I/Q gain difference, stretch | at most 0.5 dB | 0.43 dB | 0.71 dB (missed) | ss_hot, -7 dBm |
| I/Q phase error, -4 dBm LO | at most 3 deg | 0.63 deg | 2.07 deg | ss_hot, -3 dB skew |
| Largest HBT collector-emitter voltage | at most 1.5 V | 1.04 V | 1.23 V | ff_hot, +1 dBm |
| RF input S11, 5.6 to 5.9 GHz | at most -7 dB | -19.3 dB | -13.7 dB | ff_cold |
| IF -3 dB bandwidth | at least 100 MHz | 515 MHz | 411 MHz | ss_hot |
| IF path peaking up to 20 GHz | at most 1 dB | 0.05 dB | 0.07 dB | ff_cold |
| Total power at 2.5 V, 27 C, with iref | at most 16 mW | 8.95 mW | | tt only |
| DSB noise figure, estimate from .noise (stretch) | at most 18 dB | 15.3 dB | 16.8 dB | ss_hot |
| LO common mode apart from LO products (own row) | at most 20 mV | | 0.79 mV | ff_cold, +1 dBm |
| LO transformer primary reflection (own row) | at most 0.15 | 0.028 | 0.140 | ss_hot |
| Model gain against the transistors | at most 1 dB | not built | | |
| IIP3 (model) | at least -20 dBm | not built | | |

Other figures of the same run:

- The weak quad sees 184 mV of differential LO at ss_hot with -7 dBm LO and 3 dB extra loss on its port (at least 150 mV is needed, 185 mV was the aim). The strong quad at +1 dBm sees up to 0.67 V.
- One CB unit carries 97 uA at tt in the conv bench and 97 uA in the ifbw bench, which returns the emitters through a bench inductor with the balun's 2.4 ohm.
- The 30-sample mismatch run at tt (-7 dBm, +3 dB skew) gives an I/Q gain sigma of 0.13 dB with a worst sample of 0.64 dB. It is recorded in runs/mismatch_30.md.
- A conv run takes 20 to 23 CPU seconds at the 2 ps step chosen in runs/conv_timestep.md.
- The CI runs of this session took 437 to 477 s of wall time on 8 cores, of which the two planted faults took about 225 s.

The I/Q phase error at +1 dBm LO with 3 dB of skew reaches 14 degrees at ss_hot and 4.4 degrees at tt. Each channel's IF phase moves with its own LO amplitude, so unequal drive shows up as phase error at the top of the LO range. The specification holds phase only at -4 dBm, where it is met, but a receiver that calibrates I/Q phase at one LO level should know about it.

The two plots below are made by `make plots` (doc/plots/make_plots.py) from the run folders of a CI run of this design. The first shows the flat-gain window: the I channel, with 3 dB less LO, catches up with Q as the LO rises, and the gap stays under 0.75 dB at every corner. The second is the IF response of the ifbw bench at each corner.

![Conversion gain against LO power](doc/plots/conv_gain.png)

![IF response](doc/plots/if_response.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | in | 50 ohm, DC grounded through the balun |
| lo | in | 50 ohm, -7 to +1 dBm at 5.76 GHz |
| if_i, if_q | out | single-ended IF, DC coupled, into 1 pF and 5 kohm to gnd. For RF above LO, if_q leads if_i by 90 degrees |
| iref | in | 100 uA reference current into the pin, which sits near one Vbe |
| vdd, gnd | supply | 2.3 to 2.7 V |

The phase order matters to the receiver that follows. With if_q inverted, the image at 5.72 GHz is selected in place of 5.8 GHz, so phase_err_deg is measured against the signed 90 degrees, and an inverted Q channel reads about 180 degrees.

## Blocks

| Block | File | Form |
|---|---|---|
| wasiq | ip/wasiq.sp | top level |
| iq_core | ip/iq_core.sp | both mixer cores, I and Q |
| mixer_core | ip/mixer_core.sp | six degenerated CB units per side, quad with base stoppers, PMOS mirror load with Rf and Cf, follower with a collector diode |
| bias | ip/bias.sp | CB base bias from iref, LO center-tap bias from a replica of the load diode |
| rf_balun | ip/rf_balun.sp | model: lumped Marchand balun, Q = 12, cap_cmim |
| lo_coupler | ip/lo_coupler.sp | model: lumped quarter-wave coupler, Q = 12, rppd termination, loss pads |
| lo_transformer | ip/lo_transformer.sp | model: 2:3 center-tapped transformer, k = 0.75, Q = 12, tuned and loaded |

The benches are plain ngspice decks in benches/. conv, s11, ifbw, ifloop and noise carry the locked rows. balun, coupler and lo_match are small AC checks of the passive models, and lo_match carries the project's own row on the transformer primary's reflection (at most 0.15, 0.140 at ss_hot). The Python measurements that run after each deck are in measure/, with their tests in tests/.

## Use

Two commands cover the work:

    make sim      # every bench at the typical corner, with the rows it meets or misses
    make check    # build, pytest, signoff run on every configuration in signoff/, pending list

`make passives` runs the AC checks of the passive models at typical, and `make plots` redraws the plots (it needs matplotlib, which CI does not install).

`signoff` is a required tool. It runs the benches at every corner of the locked limits, with mismatch samples where a row asks for them, and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which `make check` prints. CI runs `.ci/run`, which installs pytest and numpy and then calls `make check`.

`make build` checks that benches/hbt_nodes.inc, the save list of every HBT's collector and emitter that the conv bench writes, is current. It is generated by `python3 -m measure.hbt_nodes` from the netlists.

## What has not been done

- The Verilog-A model, its model bench and the rows that it carries (model gain agreement and IIP3).
- The layout of iq_core with DRC, LVS and extraction, so every figure is from the schematic.
- The three planted faults.
- The crossing runs (slow and cold, fast and hot at low supply, and res, cap and hbt moved apart at 105 C).
- The datasheet and its porting section.

Each of these stands in signoff/pending. The design review and its status are in doc/design_review.rst, and design failures with their fixes in doc/design_failures.rst.
