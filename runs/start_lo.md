# Start-up with the LO on

Made by `make start-lo` (python3 runs/start_lo.py) on commit 402a47a, with uncommitted changes in runs/, in 65 minutes of wall time, three corners at a time. The deck is benches/bias_start.sp with the LO at +1 dBm and 3 dB of loss on the I port, so the Q quad takes the largest swing, and with the conv bench's 3 ps step. The first run ramps the supply in 2 ns and stops at 700 ns, after en has fallen at 300 ns and risen at 600 ns. The second ramps it in 20 ns, with rounded ends, and stops at 300 ns. Each figure is the largest collector-emitter voltage of any HBT in the deck over that part of the run, with the instance and the time. The cells are the drawn and extracted iq_core and bias.

| corner | 2 ns ramp to 300 ns | power-down, 300 to 600 ns | wake-up, 600 to 700 ns | 20 ns ramp to 300 ns |
|---|---|---|---|---|
| tt | 1.214 V (xdut.xcore.x175, 1.8 ns) | 1.145 V (xdut.xcore.x163, 306.5 ns) | 1.166 V (xdut.xcore.xq_xcbp1, 671.6 ns) | 1.190 V (xdut.xcore.xq_xcbp1, 82.7 ns) |
| ss_cold | 1.161 V (xdut.xcore.x175, 2.0 ns) | 1.102 V (xdut.xcore.xq_xfol, 302.5 ns) | 1.117 V (xdut.xcore.xq_xcbp1, 685.0 ns) | 1.131 V (xdut.xcore.xq_xcbp1, 97.1 ns) |
| ss_hot | 1.148 V (xdut.xcore.x175, 2.0 ns) | 1.065 V (xdut.xcore.x168, 309.2 ns) | 1.022 V (xdut.xcore.xq_xcbn1, 685.2 ns) | 1.081 V (xdut.xcore.xq_xcbn1, 98.8 ns) |
| ff_cold | 1.283 V (xdut.xcore.xq_xcbp1, 58.2 ns) | 1.296 V (xdut.xcore.x163, 304.9 ns) | 1.282 V (xdut.xcore.xq_xcbp1, 660.8 ns) | 1.283 V (xdut.xcore.xq_xcbp1, 70.2 ns) |
| ff_hot | 1.355 V (xdut.xcore.x175, 2.0 ns) | 1.346 V (xdut.xcore.x168, 306.0 ns) | 1.309 V (xdut.xcore.x152, 669.7 ns) | 1.313 V (xdut.xcore.x152, 79.1 ns) |

The largest is 1.355 V at ff_hot (xdut.xcore.x175, 2.0 ns), against the specification's 1.5 V.

Run folders: build/signoff/start_lo_tt.sim.start_lo_tt/spec/start_lo_tt/tt, build/signoff/start_lo_ss_cold.sim.start_lo_ss_cold/spec/start_lo_ss_cold/ss_cold, build/signoff/start_lo_ss_hot.sim.start_lo_ss_hot/spec/start_lo_ss_hot/ss_hot, build/signoff/start_lo_ff_cold.sim.start_lo_ff_cold/spec/start_lo_ff_cold/ff_cold, build/signoff/start_lo_ff_hot.sim.start_lo_ff_hot/spec/start_lo_ff_hot/ff_hot.

This record was made before en_core's NMOS in bias went from 4 um back to 1 um (commit after 402a47a), which the operating point at mismatch samples needed. With the LO off, that change moved the start-up bench's worst figure at ff_hot from 1.36 to 1.44 V, at the end of the 2 ns ramp. The record was not run again on the final circuit, so its 2 ns ramp column at ff_hot reads low by about that much.
