# Crossing runs

Made by `make crossings` (python3 runs/crossings.py). The corners are the crossings of the specification's ranges that the five sign-off corners leave out:

| corner | what | process | supply, V | temperature, C | res | cap | hbt |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | slow and cold at high supply | ss | 2.7 | -40 | wcs | wcs | wcs |
| ff_hot_lv | fast and hot at low supply | ff | 2.3 | 105 | bcs | bcs | bcs |
| tt_hot_hv | typical, hot, high supply | tt | 2.7 | 105 | typ | typ | typ |
| ss_rbcs_cwcs | slow, res bcs with cap wcs | ss | 2.3 | 105 | bcs | wcs | wcs |
| ss_rwcs_cbcs | slow, res wcs with cap bcs | ss | 2.3 | 105 | wcs | bcs | wcs |
| ff_rwcs_cbcs | fast, res wcs with cap bcs | ff | 2.7 | 105 | wcs | bcs | bcs |

Every row that holds at every corner is judged by `signoff run --only spec` on a generated configuration with these corners. Rows held at typical only, the mismatch rows and the model's rows are not part of this record.

signoff's verdict on the crossings: SIGNOFF PARTIAL wasiq_crossings (not signed off): 1 passed; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain of each channel, -4 dBm LO | at least 3 | 10.033 | dB | ss_rbcs_cwcs lo_skew_db=-3 plo=-4 | 10.033 | 12.768 | met on the schematic |
| I/Q gain difference, LO -7 to +1 dBm, 3 dB LO loss on either port | at most 1 | 0.65554 | dB | ss_rbcs_cwcs lo_skew_db=-3 plo=-7 | 0.0022456 | 0.65554 | met on the schematic |
| I/Q gain difference, stretch | at most 0.5 | 0.65554 | dB | ss_rbcs_cwcs lo_skew_db=-3 plo=-7 | 0.0022456 | 0.65554 | missed on the schematic (stretch) |
| I/Q phase error, -4 dBm LO | at most 3 | 1.5993 | deg | ss_rwcs_cbcs lo_skew_db=3 plo=-4 | 0.022697 | 1.5993 | met on the schematic |
| Largest collector-emitter voltage of any HBT, LO -7 to +1 dBm | at most 1.5 | 1.1798 | V | ff_rwcs_cbcs lo_skew_db=3 plo=1 | 0.89985 | 1.1798 | met on the schematic |
| RF input S11, worst from 5.6 to 5.9 GHz | at most -7 | -15.137 | dB | ff_hot_lv | -23.94 | -15.137 | met on the schematic |
| IF -3 dB bandwidth into 1 pF and 5 kohm | at least 100 | 461.53 | MHz | ss_cold_hv | 461.53 | 594.12 | met on the schematic |
| Peaking of the IF path's small-signal response up to 20 GHz, quad held switched | at most 1 | 0.051462 | dB | ff_hot_lv | 0.036483 | 0.051462 | met on the schematic |
| DSB noise figure, estimated from .noise | at most 18 | 16.945 | dB | ss_rwcs_cbcs | 14.736 | 16.945 | met on the schematic (stretch) |
| RMS common mode at the quad LO pins apart from LO harmonics and their sidebands; a parasitic oscillation reads hundreds of mV | at most 20 | 3.1657 | mV | ss_cold_hv lo_skew_db=3 plo=1 | 0.027559 | 3.1657 | met on the schematic |
| Reflection at each LO transformer primary, 5.76 GHz, quad stand-in of 10 and 20 fF per pin | at most 0.15 | 0.13487 |  | ss_cold_hv | 0.030118 | 0.13487 | met |

signoff writes 'on the schematic' because bias is still a schematic; iq_core is simulated from its extracted netlist. No binding row is missed at these corners.

## Passive models

The passives' own AC checks at the same corners, as the benches print them:

```
balun ss_cold_hv: balun_s11_max_db=-17.895, balun_imbalance_db=2.218e-13, balun_phase_err_deg=5.9686e-13, balun_loss_db=1.1088, balun_rfp_phase_deg=10.613
balun ff_hot_lv: balun_s11_max_db=-14.071, balun_imbalance_db=1.8129e-13, balun_phase_err_deg=7.1054e-13, balun_loss_db=1.1215, balun_rfp_phase_deg=22.558
balun tt_hot_hv: balun_s11_max_db=-15.973, balun_imbalance_db=2.1215e-13, balun_phase_err_deg=6.2528e-13, balun_loss_db=1.0984, balun_rfp_phase_deg=15.735
balun ss_rbcs_cwcs: balun_s11_max_db=-17.906, balun_imbalance_db=2.1408e-13, balun_phase_err_deg=5.6843e-13, balun_loss_db=1.1089, balun_rfp_phase_deg=10.586
balun ss_rwcs_cbcs: balun_s11_max_db=-14.071, balun_imbalance_db=1.8129e-13, balun_phase_err_deg=7.1054e-13, balun_loss_db=1.1215, balun_rfp_phase_deg=22.558
balun ff_rwcs_cbcs: balun_s11_max_db=-14.071, balun_imbalance_db=1.8129e-13, balun_phase_err_deg=7.1054e-13, balun_loss_db=1.1215, balun_rfp_phase_deg=22.558
coupler ss_cold_hv: coupler_quad_err_deg=0.66776, coupler_imbalance_db=0.070258, coupler_s11_db=-14.712, coupler_cpl_db=-4.0789, coupler_thru_db=-4.1492, coupler_loaded_quad_err_deg=-0.30203, coupler_loaded_imbalance_db=-0.07375
coupler ff_hot_lv: coupler_quad_err_deg=-0.45439, coupler_imbalance_db=-0.087106, coupler_s11_db=-16.558, coupler_cpl_db=-3.9281, coupler_thru_db=-3.8409, coupler_loaded_quad_err_deg=-0.31248, coupler_loaded_imbalance_db=-0.1076
coupler tt_hot_hv: coupler_quad_err_deg=0.031038, coupler_imbalance_db=0.023576, coupler_s11_db=-15.646, coupler_cpl_db=-3.9799, coupler_thru_db=-4.0035, coupler_loaded_quad_err_deg=-0.089585, coupler_loaded_imbalance_db=0.030944
coupler ss_rbcs_cwcs: coupler_quad_err_deg=0.62761, coupler_imbalance_db=0.15903, coupler_s11_db=-14.7, coupler_cpl_db=-4.0379, coupler_thru_db=-4.197, coupler_loaded_quad_err_deg=0.37552, coupler_loaded_imbalance_db=0.13836
coupler ss_rwcs_cbcs: coupler_quad_err_deg=-0.45756, coupler_imbalance_db=-0.15169, coupler_s11_db=-16.562, coupler_cpl_db=-3.96, coupler_thru_db=-3.8083, coupler_loaded_quad_err_deg=0.0027215, coupler_loaded_imbalance_db=-0.053267
coupler ff_rwcs_cbcs: coupler_quad_err_deg=-0.45756, coupler_imbalance_db=-0.15169, coupler_s11_db=-16.562, coupler_cpl_db=-3.96, coupler_thru_db=-3.8083, coupler_loaded_quad_err_deg=0.0027215, coupler_loaded_imbalance_db=-0.053267
lo_match ss_cold_hv: lo_refl_max=0.13487, lo_sec_gain_db=9.3385, lo_vsec_mv=191.39
lo_match ff_hot_lv: lo_refl_max=0.13256, lo_sec_gain_db=8.7062, lo_vsec_mv=177.96
lo_match tt_hot_hv: lo_refl_max=0.030118, lo_sec_gain_db=9.1382, lo_vsec_mv=187.03
lo_match ss_rbcs_cwcs: lo_refl_max=0.089154, lo_sec_gain_db=8.723, lo_vsec_mv=178.3
lo_match ss_rwcs_cbcs: lo_refl_max=0.10796, lo_sec_gain_db=9.4586, lo_vsec_mv=194.06
lo_match ff_rwcs_cbcs: lo_refl_max=0.10796, lo_sec_gain_db=9.4586, lo_vsec_mv=194.06
```
