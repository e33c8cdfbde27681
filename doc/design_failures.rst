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
