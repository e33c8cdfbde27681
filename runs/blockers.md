# Second-order products of two blockers

Made by `python3 runs/blockers.py > runs/blockers.md` on commit 92113b7, with uncommitted changes in README.md, doc/, runs/, signoff/. The script runs itself once per corner, at tt and ff_hot, through `signoff sim` on the configurations it writes under build/records/, two corners at a time, and took 8 minutes of wall time.

Every figure comes from the converter with iq_core drawn and extracted, and bias still a schematic. The model has no even-order term, so it cannot show the beat and was not run. Two equal blockers at 5.82 and 5.86 GHz replace the wanted tone of the conv bench, with no wanted signal, the LO at -4 dBm and 5.76 GHz, and lo_skew_db = +3. The blockers beat at 40 MHz, on the IF itself. The single-ended, DC-coupled output follows the mirror diode, which follows the quads' common-mode current, so we expect the beat equal and in phase on I and Q. Each run goes to 80 ns, and every tone is fitted over 30 to 80 ns, which holds whole periods of every product on the 20 MHz grid that they all share. The fit takes the beat together with the blockers' IF products at 60 and 100 MHz, the rest of the grid up to 200 MHz and the first three LO harmonics with their sidebands.

The beat is referred to the input through each channel's conversion gain from a plain conv run at the same corner (-4 dBm LO, lo_skew_db = +3, RF at -40 dBm), as the available power of the RF tone that would give the same IF amplitude. IIP2 is twice the blocker power less that referred beat, both per tone and as the source's available power. Beat growth is taken between the two blocker levels, and a second-order product grows 2 dB/dB. The IF DC shift is against a run with the RF source silent.

## tt

Run folder build/signoff/blockers_tt.sim.blockers_tt/spec/blockers_tt/tt, with iq_core, extracted by Magic. The conv run at -40 dBm gives conversion gains of 11.83 dB on I and 11.97 dB on Q, through which the beat is referred to the input. The blocker runs are blockers_m25 and blockers_m15, and the run without RF is quiet, whose IF DC is 689.76 mV on I and 690.52 mV on Q, with 2.65 and 2.92 uV fitted at 40 MHz.

| Blockers, dBm each | Channel | Beat, mV | Beat referred to the input, dBm | IIP2, dBm | IF DC shift, mV |
|---|---|---|---|---|---|
| -25 | I | 0.278 | -72.94 | 22.94 | -0.237 |
| -25 | Q | 0.310 | -72.14 | 22.14 | -0.243 |
| -15 | I | 2.632 | -53.42 | 23.42 | -2.199 |
| -15 | Q | 3.632 | -50.77 | 20.77 | -2.247 |

From -25 to -15 dBm the beat grows by 1.95 dB/dB on I and 2.14 dB/dB on Q, against 2 dB/dB for a second-order product. The beat's relation between the channels, and the blockers' own IF products:

| Blockers, dBm each | Beat Q over I, dB | Beat phase, Q less I, deg | 60 MHz I, mV | 60 MHz Q, mV | 100 MHz I, mV | 100 MHz Q, mV | Blockers at the source, dBm |
|---|---|---|---|---|---|---|---|
| -25 | +0.95 | +1.2 | 69.04 | 70.18 | 68.36 | 69.47 | -25.00 and -25.00 |
| -15 | +2.80 | +4.9 | 212.32 | 215.30 | 210.31 | 212.80 | -15.00 and -15.00 |

At -25 dBm the worse channel's IIP2 is 22.14 dBm on the extracted core. The schematic converter before the core was drawn gave about +11 dBm at the same level (Design review, finding W5), 11.1 dB less.

## ff_hot

Run folder build/signoff/blockers_ff_hot.sim.blockers_ff_hot/spec/blockers_ff_hot/ff_hot, with iq_core, extracted by Magic. The conv run at -40 dBm gives conversion gains of 10.81 dB on I and 11.04 dB on Q, through which the beat is referred to the input. The blocker runs are blockers_m25 and blockers_m15, and the run without RF is quiet, whose IF DC is 1061.53 mV on I and 1061.96 mV on Q, with 1.46 and 1.12 uV fitted at 40 MHz.

| Blockers, dBm each | Channel | Beat, mV | Beat referred to the input, dBm | IIP2, dBm | IF DC shift, mV |
|---|---|---|---|---|---|
| -25 | I | 0.612 | -65.07 | 15.07 | -0.571 |
| -25 | Q | 0.639 | -64.93 | 14.93 | -0.580 |
| -15 | I | 6.546 | -44.49 | 14.49 | -6.044 |
| -15 | Q | 7.365 | -43.70 | 13.70 | -6.150 |

From -25 to -15 dBm the beat grows by 2.06 dB/dB on I and 2.12 dB/dB on Q, against 2 dB/dB for a second-order product. The beat's relation between the channels, and the blockers' own IF products:

| Blockers, dBm each | Beat Q over I, dB | Beat phase, Q less I, deg | 60 MHz I, mV | 60 MHz Q, mV | 100 MHz I, mV | 100 MHz Q, mV | Blockers at the source, dBm |
|---|---|---|---|---|---|---|---|
| -25 | +0.38 | +0.4 | 61.47 | 63.16 | 61.11 | 62.77 | -25.00 and -25.00 |
| -15 | +1.02 | +1.6 | 189.85 | 194.88 | 188.75 | 193.39 | -15.00 and -15.00 |

At -25 dBm the worse channel's IIP2 is 14.93 dBm on the extracted core. The schematic converter before the core was drawn gave about +7.7 dBm at the same level (Design review, finding W5), 7.2 dB less.

## Not run

The other three corners, mismatch, the loss on the through port (lo_skew_db = -3) and other LO levels were not run.
