# Hold states and supply sags with the LO on

Made by `make start-lo` (python3 runs/start_lo.py) on commit fb4807f, with a clean tree, in 74 minutes of wall time and 363 CPU-minutes of ngspice, all runs side by side. The LO is at +1 dBm at 5.76 GHz. The cells are the drawn and extracted iq_core and bias, with their merged netlists. Each figure is the largest collector-emitter voltage of any HBT in the deck over that state, with the instance and the time. Every run is at ngspice's default gmin, as the benches are.

The hold runs are benches/hold_lo.sp in a longer window: the macro runs, the reference is lost at 10 ns with en high, and en falls at 310 ns; the run stops at 610 ns. Skew -3 puts 3 dB of loss on the Q port, +3 on the I port. The settled columns are the last 20 ns of each hold state.

| corner | skew | running | reference lost | power-down | reference lost, settled | power-down, settled |
|---|---|---|---|---|---|---|
| tt | -3 dB | 0.990 V (xdut.xcore.x165, 10.0 ns) | 1.196 V (xdut.xcore.xi_xcbn6, 246.3 ns) | 1.165 V (xdut.xcore.xi_xcbn6, 310.0 ns) | 1.177 V (xdut.xcore.xi_xcbn6, 290.1 ns) | 0.486 V (xdut.xcore.xi_xfold, 590.1 ns) |
| tt | +3 dB | 0.989 V (xdut.xcore.x178, 9.8 ns) | 1.195 V (xdut.xcore.xq_xcbp1, 246.3 ns) | 1.164 V (xdut.xcore.xq_xcbp1, 310.1 ns) | 1.176 V (xdut.xcore.xq_xcbp1, 290.0 ns) | 0.486 V (xdut.xcore.xq_xfold, 590.0 ns) |
| ss_cold | -3 dB | 1.099 V (xdut.xcore.xi_xfol, 5.8 ns) | 1.098 V (xdut.xcore.xi_xfol, 10.1 ns) | 1.046 V (xdut.xcore.xi_xcbn6, 310.0 ns) | 1.073 V (xdut.xcore.xi_xcbn6, 290.1 ns) | 0.621 V (xdut.xcore.xi_xfold, 590.2 ns) |
| ss_cold | +3 dB | 1.099 V (xdut.xcore.xq_xfol, 5.8 ns) | 1.098 V (xdut.xcore.xq_xfol, 10.1 ns) | 1.048 V (xdut.xcore.xq_xcbn1, 310.1 ns) | 1.075 V (xdut.xcore.xq_xcbp1, 290.0 ns) | 0.621 V (xdut.xcore.xq_xfold, 590.0 ns) |
| ss_hot | -3 dB | 0.937 V (xdut.xcore.x165, 10.0 ns) | 1.124 V (xdut.xcore.xi_xcbn6, 309.8 ns) | 1.130 V (xdut.xcore.xi_xcbn6, 338.0 ns) | 1.124 V (xdut.xcore.xi_xcbn6, 309.8 ns) | 0.347 V (xdut.xcore.xi_xfold, 590.0 ns) |
| ss_hot | +3 dB | 0.935 V (xdut.xcore.x178, 9.2 ns) | 1.126 V (xdut.xcore.xq_xcbp1, 310.0 ns) | 1.132 V (xdut.xcore.xq_xcbp1, 338.1 ns) | 1.126 V (xdut.xcore.xq_xcbp1, 310.0 ns) | 0.347 V (xdut.xcore.xq_xfold, 590.0 ns) |
| ff_cold | -3 dB | 1.087 V (xdut.xcore.x191, 9.9 ns) | 1.312 V (xdut.xcore.xi_xcbn6, 253.6 ns) | 1.199 V (xdut.xcore.xi_xcbp3, 326.4 ns) | 1.231 V (xdut.xcore.xi_xcbn6, 290.0 ns) | 0.606 V (xdut.xcore.xi_xfold, 590.1 ns) |
| ff_cold | +3 dB | 1.089 V (xdut.xcore.x178, 9.8 ns) | 1.315 V (xdut.xcore.xq_xcbp1, 253.5 ns) | 1.204 V (xdut.xcore.xq_xcbp1, 326.3 ns) | 1.234 V (xdut.xcore.xq_xcbp1, 290.0 ns) | 0.606 V (xdut.xcore.xq_xfold, 590.0 ns) |
| ff_hot | -3 dB | 1.168 V (xdut.xcore.x165, 10.0 ns) | 1.311 V (xdut.xcore.xi_xcbn6, 265.7 ns) | 1.302 V (xdut.xcore.xi_xcbn6, 310.0 ns) | 1.308 V (xdut.xcore.xi_xcbn6, 290.0 ns) | 0.327 V (xdut.xcore.xi_xfold, 590.1 ns) |
| ff_hot | +3 dB | 1.167 V (xdut.xcore.x178, 9.8 ns) | 1.314 V (xdut.xcore.xq_xcbp1, 265.9 ns) | 1.305 V (xdut.xcore.xq_xcbp1, 310.1 ns) | 1.311 V (xdut.xcore.xq_xcbp1, 290.0 ns) | 0.327 V (xdut.xcore.xq_xfold, 590.0 ns) |

The sag runs are benches/supply_sag.sp with the LO at +1 dBm and 3 dB of loss on the I port, at the bench's states and times: the supply comes up in 1 ns, en pulses low for 5 ns at 300 ns, and from 600 ns the supply sags every 450 ns to 2.1, 1.9, 1.6, 1.2 and 0 V for 200 ns, with 1 ns edges, en high. The step is held at 10 ps, as in the hold bench.

| corner | 1 ns ramp | en glitch | sag to 2.1 V | sag to 1.9 V | sag to 1.6 V | sag to 1.2 V | loss of supply |
|---|---|---|---|---|---|---|---|
| tt | 1.181 V (xdut.xcore.xq_xcbn1, 79.2 ns) | 0.994 V (xdut.xcore.x178, 306.0 ns) | 1.000 V (xdut.xcore.xq_xfol, 601.3 ns) | 1.035 V (xdut.xcore.xi_xfol, 1051.7 ns) | 1.086 V (xdut.xcore.xi_xfol, 1504.5 ns) | 1.167 V (xdut.xcore.xq_xcbp1, 2151.0 ns) | 1.039 V (xdut.xcore.x178, 2657.4 ns) |
| ss_cold | 1.133 V (xdut.xcore.xq_xcbn1, 108.5 ns) | 1.100 V (xdut.xcore.xq_xfol, 305.5 ns) | 1.100 V (xdut.xcore.xq_xfol, 800.1 ns) | 1.103 V (xdut.xcore.xq_xfol, 1251.9 ns) | 1.098 V (xdut.xcore.xq_xfol, 1949.9 ns) | 1.173 V (xdut.xcore.xq_xfol, 2150.6 ns) | 1.098 V (xdut.xcore.xq_xfol, 2849.9 ns) |
| ss_hot | 1.078 V (xdut.xcore.xq_xcbn1, 101.2 ns) | 0.944 V (xdut.xcore.x178, 306.2 ns) | 0.987 V (xdut.xcore.xq_xfol, 601.1 ns) | 0.991 V (xdut.xcore.xi_xfol, 1051.3 ns) | 1.016 V (xdut.xcore.xi_xfol, 1502.8 ns) | 1.096 V (xdut.xcore.xq_xcbp5, 2151.0 ns) | 0.942 V (xdut.xcore.x178, 2850.0 ns) |
| ff_cold | 1.266 V (xdut.xcore.xq_xcbn1, 62.0 ns) | 1.094 V (xdut.xcore.x173, 305.9 ns) | 1.091 V (xdut.xcore.x178, 1044.9 ns) | 1.091 V (xdut.xcore.x178, 1480.3 ns) | 1.154 V (xdut.xcore.xq_xcbp2, 1701.0 ns) | 1.245 V (xdut.xcore.xq_xfol, 2150.3 ns) | 1.188 V (xdut.xcore.x170, 2637.8 ns) |
| ff_hot | 1.316 V (xdut.xcore.x162, 66.2 ns) | 1.171 V (xdut.xcore.x178, 306.4 ns) | 1.170 V (xdut.xcore.x178, 1049.9 ns) | 1.170 V (xdut.xcore.x178, 1499.9 ns) | 1.170 V (xdut.xcore.x178, 1949.9 ns) | 1.278 V (xdut.xcore.xq_xcbp1, 2151.0 ns) | 1.261 V (xdut.xcore.x162, 2641.4 ns) |

The largest is 1.316 V at ff_hot (sags_p3, 1 ns ramp: xdut.xcore.x162, 66.2 ns), against the project's 1.4 V and the specification's 1.5 V.

Not in this record: the 2 and 20 ns supply ramps and en's rising edge at +1 dBm, and any LO level above +1 dBm.

CPU seconds of each run: sags_p3 at tt 2729, sags_p3 at ss_cold 4170, sags_p3 at ss_hot 2677, sags_p3 at ff_cold 4135, sags_p3 at ff_hot 2457, hold_p3 at tt 513, hold_p3 at ss_cold 611, hold_p3 at ss_hot 489, hold_p3 at ff_cold 594, hold_p3 at ff_hot 505, hold_m3 at tt 496, hold_m3 at ss_cold 631, hold_m3 at ss_hot 615, hold_m3 at ff_cold 647, hold_m3 at ff_hot 508.

Run folders: build/signoff/start_lo_sags_p3_tt.sim.start_lo_sags_p3_tt/spec/start_lo_sags_p3_tt/tt, build/signoff/start_lo_sags_p3_ss_cold.sim.start_lo_sags_p3_ss_cold/spec/start_lo_sags_p3_ss_cold/ss_cold, build/signoff/start_lo_sags_p3_ss_hot.sim.start_lo_sags_p3_ss_hot/spec/start_lo_sags_p3_ss_hot/ss_hot, build/signoff/start_lo_sags_p3_ff_cold.sim.start_lo_sags_p3_ff_cold/spec/start_lo_sags_p3_ff_cold/ff_cold, build/signoff/start_lo_sags_p3_ff_hot.sim.start_lo_sags_p3_ff_hot/spec/start_lo_sags_p3_ff_hot/ff_hot, build/signoff/start_lo_hold_p3_tt.sim.start_lo_hold_p3_tt/spec/start_lo_hold_p3_tt/tt, build/signoff/start_lo_hold_p3_ss_cold.sim.start_lo_hold_p3_ss_cold/spec/start_lo_hold_p3_ss_cold/ss_cold, build/signoff/start_lo_hold_p3_ss_hot.sim.start_lo_hold_p3_ss_hot/spec/start_lo_hold_p3_ss_hot/ss_hot, build/signoff/start_lo_hold_p3_ff_cold.sim.start_lo_hold_p3_ff_cold/spec/start_lo_hold_p3_ff_cold/ff_cold, build/signoff/start_lo_hold_p3_ff_hot.sim.start_lo_hold_p3_ff_hot/spec/start_lo_hold_p3_ff_hot/ff_hot, build/signoff/start_lo_hold_m3_tt.sim.start_lo_hold_m3_tt/spec/start_lo_hold_m3_tt/tt, build/signoff/start_lo_hold_m3_ss_cold.sim.start_lo_hold_m3_ss_cold/spec/start_lo_hold_m3_ss_cold/ss_cold, build/signoff/start_lo_hold_m3_ss_hot.sim.start_lo_hold_m3_ss_hot/spec/start_lo_hold_m3_ss_hot/ss_hot, build/signoff/start_lo_hold_m3_ff_cold.sim.start_lo_hold_m3_ff_cold/spec/start_lo_hold_m3_ff_cold/ff_cold, build/signoff/start_lo_hold_m3_ff_hot.sim.start_lo_hold_m3_ff_hot/spec/start_lo_hold_m3_ff_hot/ff_hot.
