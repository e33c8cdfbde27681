Design failures
===============

Each entry is a failure met while building wasiq, with its cause and fix.

Quad oscillation through the transformer's center tap
-----------------------------------------------------

The first integrated run at typical read 1.29 dB of I/Q gain difference at
-7 dBm LO with 3 dB of skew, against 0.55 dB when the same LO amplitudes were
applied from ideal sources through 350 ohm. The weak channel lost about 2 dB
of gain at 183 mV of LO, and the loss shrank as the LO grew, so the flat-gain
window looked far narrower than the tanh switching law allows.

The cause was a parasitic oscillation. The transformer's secondary halves put
a few nH in series with the quad bases in common mode, and each switching pair
acts as an emitter follower into the capacitance of its emitter node. Both
quads oscillated near 26.5 GHz with about 0.5 V of common mode at the LO pins.
A 2.5 nH common-mode inductor in the ideal-source set-up reproduced it at
13.5 GHz and cost 9.7 dB of gain.

The fix is a base stopper of about 400 ohm (rppd) in series with each quad
base. 170 ohm still oscillated at typical, and 270 ohm was quiet at typical.
With 400 ohm the gain difference at typical fell to 0.43 dB and the I and Q
gains rose to about 12 dB. The conv bench now prints lo_cm_mv, the RMS common
mode at each quad's LO pins once the LO harmonics and their RF sidebands are
fitted out, and the project row lo_common_mode_stability holds it to 20 mV at
every corner and LO level. A stable quad reads below 1 mV. The ifloop bench could not see the
fault, because it holds the quad through 50 ohm bench resistors.

Conv time step chosen at one LO level
-------------------------------------

The first convergence run covered only -7 dBm LO, where every step up to 6 ps
stayed within 0.05 dB of a 1 ps run, and the bench moved to 6 ps. A CI run
then showed the phase error at +1 dBm growing from about 4 to 6 degrees at
typical. At +1 dBm the Q gain moves by 0.076 dB already at 3 ps, because the
faster LO edges need finer steps. The convergence run now covers -7, -4 and
+1 dBm, and the bench uses 2 ps, the largest step within 0.05 dB at all three.

LO transformer tuned on the secondary
-------------------------------------

The planned transformer, tuned by a cap_cmim across a 725 ohm loaded
secondary, met the 0.15 reflection limit but put only about 142 mV on the
weak quad at ss_hot, -7 dBm LO and 3 dB of skew, short of the 150 mV floor.
The tuning was moved to the primary (258 fF shunt and 299 fF in series) and
the secondary load lowered to 580 ohm of rppd, about 560 ohm with the quad.
That gives 1.2 dB more swing, 184 mV at ss_hot in the converter, with a
worst reflection of 0.140, which the row lo_port_reflection now holds.

IF fit disturbed by RF feedthrough
----------------------------------

The first conv measurement fitted only the mean, a slope and the 40 MHz
tone. The 5.8 GHz feedthrough at the IF output leaks partly into the slope
term over a 25 ns window, and from there into the IF tone, which cost
0.43 dB in a synthetic test. The fit now also carries the strong mixing
products (the first three LO harmonics and their 40 MHz sidebands), and the
test tests/test_analysis.py::test_fit_ignores_rf_feedthrough keeps it so.
