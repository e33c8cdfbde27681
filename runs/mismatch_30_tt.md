# Mismatch, 30 samples at tt

The converter with iq_core drawn and extracted, at -7 dBm LO with lo_skew_db = 3. The kit's mismatch libraries draw every npn13G2, rppd, cap_cmim and MOS instance with the tool's fixed seeds.

Made by `python3 runs/mismatch.py tt -7 3`, which runs

    signoff sim signoff/wasiq.toml conv --corner tt --samples 30 --at plo=-7 --at lo_skew_db=3

| Figure | Nominal | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|
| gain_diff_db | 0.344 | 0.340 | 0.098 | 0.166 | 0.523 |
| gain_i_db | 11.489 | 11.481 | 0.071 | 11.330 | 11.616 |
| gain_q_db | 11.834 | 11.821 | 0.049 | 11.745 | 11.918 |
| phase_err_deg | 0.131 | 0.302 | 0.228 | 0.015 | 0.816 |
| cb_current_ua | 141.022 | 139.741 | 3.917 | 133.186 | 148.676 |

The signed I/Q gain difference (I less Q) has a mean of -0.340 dB and a sigma of 0.098 dB; 0 of 30 samples lie on the other side of zero.
