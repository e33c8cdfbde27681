# en low pulses with the LO on

Made by `make en-pulse-lo` (python3 runs/en_pulse_lo.py) on commit 257ce3d, with a clean tree, in 10 minutes of wall time and 68 CPU-minutes, all runs side by side. Each run is benches/en_pulse.sp with the LO at +1 dBm at 5.76 GHz and 3 dB of loss on the I port: the macro runs from its operating point, en goes low at 20 ns for the width given, between the half-supply points of its 1 ns edges, and the run stops 200 ns later. The cells are the drawn and extracted iq_core and bias, with their merged netlists, at ngspice's default gmin and a 10 ps step. Each figure is the largest collector-emitter voltage of any HBT over the run, and the time from en's return until en_core is back above half the supply (0 where the pulse did not turn the cores off).

| en low | tt | ff_hot |
|---|---|---|
| 10 ns | 1.009 V, cores stayed on | 1.186 V, cores stayed on |
| 12.5 ns | 1.012 V, cores stayed on | 1.187 V, cores stayed on |
| 15 ns | 1.122 V, back after 116 ns | 1.277 V, back after 110 ns |
| 17.5 ns | 1.069 V, back after 106 ns | 1.272 V, back after 105 ns |
| 20 ns | 1.107 V, back after 102 ns | 1.325 V, back after 93 ns |
| 30 ns | 1.123 V, back after 85 ns | 1.325 V, back after 79 ns |
| 60 ns | 1.123 V, back after 64 ns | 1.325 V, back after 55 ns |

The largest is 1.325 V, at ff_hot with 30 ns low, against the project's 1.4 V and the specification's 1.5 V. CI holds the 15 ns pulse at ff_hot (row en_pulse_lo_vce).
