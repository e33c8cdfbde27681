# Mismatch, 30 samples at typical

Run on the schematic (transistors and passive models) with

    signoff sim signoff/wasiq.toml conv --corner tt --samples 30 --at plo=-7 --at lo_skew_db=3

at -7 dBm LO with the 3 dB loss on the I port, the case with the largest nominal I/Q gain difference at typical. The kit's mismatch libraries draw every npn13G2 area, rppd, cap_cmim and MOS instance with the tool's fixed seeds 1 to 30.

| Figure | Nominal | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|
| gain_diff_db | 0.434 | 0.438 | 0.129 | 0.127 | 0.640 |
| gain_i_db | 11.52 | | 0.102 | 11.34 | 11.78 |
| gain_q_db | 11.96 | | 0.112 | 11.72 | 12.16 |
| phase_err_deg | 0.05 | | 0.27 | 0.04 | 1.08 |
| cb_current_ua | 96.9 | | 7.5 | 84.0 | 111.5 |

Every sample stayed on the same side of zero, so the sigma of the signed I/Q gain difference is the 0.129 dB above, inside the 0.2 dB that the degenerated unit CB devices were sized for. The worst sample is 0.36 dB inside the specification's 1 dB limit.
