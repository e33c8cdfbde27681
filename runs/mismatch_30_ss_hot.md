# Mismatch, 30 samples at ss_hot

The converter with iq_core drawn and extracted, at -7 dBm LO with lo_skew_db = 3. The kit's mismatch libraries draw every npn13G2, rppd, cap_cmim and MOS instance with the tool's fixed seeds.

Made by `python3 runs/mismatch.py ss_hot -7 3`, which runs

    signoff sim signoff/wasiq.toml conv --corner ss_hot --samples 30 --at plo=-7 --at lo_skew_db=3

| Figure | Nominal | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|
| gain_diff_db | 0.563 | 0.559 | 0.112 | 0.353 | 0.766 |
| gain_i_db | 10.867 | 10.851 | 0.084 | 10.658 | 11.006 |
| gain_q_db | 11.430 | 11.409 | 0.061 | 11.307 | 11.522 |
| phase_err_deg | 0.581 | 0.595 | 0.345 | 0.063 | 1.265 |
| cb_current_ua | 124.465 | 123.266 | 3.666 | 117.052 | 131.657 |

The signed I/Q gain difference (I less Q) has a mean of -0.559 dB and a sigma of 0.112 dB; 0 of 30 samples lie on the other side of zero.
