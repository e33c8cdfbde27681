wasiq datasheet
===============

wasiq is a 5.8 GHz I/Q Gilbert downconverter hard macro for IHP SG13G2. It
takes RF at 5.8 GHz and LO at 5.76 GHz, each from 50 ohm, and delivers the
40 MHz IF of the I and Q channels single-ended and DC coupled into a 1 pF,
5 kohm next stage. It runs from 2.3 to 2.7 V over -40 to 105 C and is built
from npn13G2, sg13_hv MOS, rppd and cap_cmim.

A lumped Marchand balun splits the RF into two balanced currents, which
common-base input units hand to an I and a Q bipolar switching quad. A
quarter-wave coupled line and two 2:3 center-tapped transformers make the two
differential LO drives in quadrature. Each quad works into a PMOS mirror
load with a feedback resistor, and an emitter follower drives the IF pin.

The coupled line can deliver up to 3 dB more loss to one quad than to the
other. We do not try to balance it. The LO drive is set inside the window
where both quads are fully switched, so the gain of each channel no longer
depends on its LO amplitude and the imbalance does not reach the IF. At 105 C
the weak quad needs at least 150 mV of differential LO for this. It sees
185 mV at -7 dBm LO with the full 3 dB of extra loss on its port (ss_hot,
extracted, last CI run), and the strong quad sees up to 0.67 V at +1 dBm.

::

  rf --> rf_balun --rfp/rfn--+--> I core: CB units > quad > PMOS mirror, Rf, Cf > follower --> if_i
         (Marchand, C-L-C)   +--> Q core: CB units > quad > PMOS mirror, Rf, Cf > follower --> if_q
                                                      ^ lo_ip/lo_in         ^ lo_qp/lo_qn
                                                      |                     |
  lo --> lo_coupler --cpl--> lo_transformer I (2:3) --+                     |
                   +-thru--> lo_transformer Q (2:3) ------------------------+

  iref --> bias --> vb to the CB bases, vlo_i and vlo_q to the center taps (100 ohm each)

  iq_core = I core + Q core (six CB units per side), drawn

Views
-----

Only the two mixer cores are drawn. The figures below therefore mix three
kinds of netlist, and each figure names the view it comes from.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Contents
     - Form
   * - iq_core
     - Both mixer cores (CB units, quads, PMOS mirror loads, Rf and Cf,
       followers), Q the mirror image of I
     - Drawn, 124.6 um by 117.1 um (14,593 um2). DRC and LVS pass, and it is
       simulated from its extracted netlist (capacitance only).
   * - bias
     - CB base bias from iref, LO center-tap bias from a replica of the load
       diode
     - Schematic
   * - rf_balun, lo_coupler, lo_transformer
     - Lumped Marchand balun, lumped quarter-wave coupled line with loss pads,
       2:3 center-tapped transformers
     - Models with inductor Q of 12 and cap_cmim capacitors, not drawn

A figure called extracted comes from the drawn iq_core with bias as a
schematic and the passives as models. A figure called schematic comes from
the same circuit before it was drawn, with estimated wire loads. The third
view is the Verilog-A model of the mixer core, characterised at each corner
on the extracted core (see Behavioural model below). The passives have no layout, so their
parasitics and coupling are in no figure here.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Port
     - Direction
     - Description
   * - rf
     - in
     - RF input, 50 ohm. DC grounded through the balun.
   * - lo
     - in
     - LO input, 50 ohm, -7 to +1 dBm at 5.76 GHz.
   * - if_i, if_q
     - out
     - Single-ended IF, DC coupled, for a 1 pF and 5 kohm load to gnd. For RF
       above LO, if_q leads if_i by 90 degrees. The DC level is 0.69 V at tt
       and spans 0.35 V (ss_cold) to 1.06 V (ff_hot), moving by at most 8 mV
       over the LO range at one corner. The ripple at twice the LO is 1.3 to
       6.2 mV in amplitude (largest at ff_cold, +1 dBm), against an IF tone of
       about 12 mV at -40 dBm RF.
   * - iref
     - in
     - 100 uA reference current into the pin. The pin is a diode-connected
       npn13G2 with 640 ohm in its emitter, so it sits near one Vbe.
   * - vdd
     - supply
     - 2.3 to 2.7 V.
   * - gnd
     - supply
     - Ground.

The IF level and ripple are the conv bench's if_dc_i_v, if_dc_q_v and
if_ripple_mv over the 30 nominal runs of the last CI run (five corners, LO at
-7, -4 and +1 dBm, 3 dB of loss on either port), extracted.

The phase order matters to the receiver that follows. An inverted Q channel
selects the image at 5.72 GHz in place of 5.8 GHz, so the I/Q phase error is
measured against the signed 90 degrees, and an inverted Q reads about
180 degrees.

The drawn iq_core has the pins ``rfp rfn vb lo_ip lo_in lo_qp lo_qn if_i
if_q vdd gnd``, each labelled on metal in its top cell. The center-tap bias
reaches the quads through the transformer secondaries, so iq_core has no pin
for it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Range
   * - Supply vdd
     - 2.3 to 2.7 V
   * - Temperature
     - -40 to 105 C
   * - RF
     - 5.8 GHz from 50 ohm, -40 dBm in the conversion benches. The match is
       held from 5.6 to 5.9 GHz.
   * - LO
     - 5.76 GHz from 50 ohm, -7 to +1 dBm available power
   * - LO loss skew
     - Up to 3 dB of extra loss on either coupler port. A skew of +3 dB puts
       it on the coupled port (I), -3 dB on the through port (Q).
   * - IF
     - 40 MHz
   * - Load on if_i and if_q
     - 1 pF and 5 kohm to gnd, each
   * - iref
     - 100 uA. The benches draw it from vdd through a source with 200 kohm
       across it, and hold it at 100 uA at every corner and temperature.

Sign-off runs the rows at the five corners below, which take process,
supply and temperature to their extremes together. The HBT, rppd and
cap_cmim corners move with the MOS process.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 14 46

   * - Corner
     - Process
     - vdd, V
     - Temp, C
     - rppd, cap_cmim, npn13G2
   * - tt
     - tt
     - 2.5
     - 27
     - typical
   * - ss_cold
     - ss
     - 2.3
     - -40
     - wcs
   * - ss_hot
     - ss
     - 2.3
     - 105
     - wcs
   * - ff_hot
     - ff
     - 2.7
     - 105
     - bcs
   * - ff_cold
     - ff
     - 2.7
     - -40
     - bcs

Six further crossings of these ranges (slow and cold at 2.7 V, fast and hot
at 2.3 V, typical and hot at 2.7 V, and rppd and cap_cmim moved apart at
105 C) are recorded outside CI in runs/crossings.md.

Performance
-----------

Conversion gain is the IF amplitude at the follower output over half the RF
source's open-circuit amplitude. The rows are judged at the worst corner
unless they name one. Limits in the first table are the specification's,
and the second table holds the project's own rows.

The schematic column is the worst figure over the five corners from
``signoff sim`` of every bench on commit c72a407, the repaired circuit before
it was drawn, with estimated wire loads and the 2 ps conv step of that
commit. The extracted column is from ``signoff run signoff/wasiq.toml`` in
the last CI run (``make check`` in a fresh clone), with the 3 ps conv step,
and gives the worst figure with the tt figure in parentheses. That run ended
SIGNOFF PASS. Every row is met at the five corners and the four planted faults
are caught. Stretch rows are printed and gate nothing. The model column comes
from the model bench of the same run, with the model characterised on the
extracted core at each corner and run at -4 dBm LO with the 3 dB loss on the
I port.

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 24 9 10 13 9 18 17

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Model
     - Worst at
     - Run
   * - gain_typical: gain of the weaker channel, -4 dBm LO, tt
     - >= 3 dB
     - not kept
     - 11.83 dB
     - 11.85 dB
     - tt
     - conv and model, c72a407 and CI
   * - gain: gain of each channel, -4 dBm LO
     - >= 3 dB
     - 10.84 dB
     - 10.81 dB (11.83)
     - 10.82 dB (11.85)
     - ff_hot, +3 dB skew
     - conv and model, c72a407 and CI
   * - iq_gain_diff: I/Q gain difference, LO -7 to +1 dBm, 3 dB skew either
       way
     - <= 1 dB
     - 0.57 dB
     - 0.56 dB (0.34)
     - n/a
     - ss_hot, -7 dBm, +3 dB skew
     - conv, c72a407 and CI
   * - iq_gain_diff_mismatch: as above, 10 mismatch samples at tt, -7 and
       +1 dBm
     - <= 1 dB
     - not run
     - 0.52 dB
     - n/a
     - tt, -7 dBm, +3 dB skew, sample 6
     - conv, CI
   * - iq_gain_diff_stretch: I/Q gain difference, stretch
     - <= 0.5 dB
     - 0.57 dB, missed
     - 0.56 dB, missed (0.34)
     - n/a
     - ss_hot, -7 dBm
     - conv, c72a407 and CI
   * - iq_phase: I/Q phase error, -4 dBm LO
     - <= 3 deg
     - 0.68 deg
     - 0.61 deg (0.15)
     - 0.69 deg (0.00)
     - ff_hot, +3 dB skew (model: ss_cold)
     - conv and model, c72a407 and CI
   * - vce_max: largest HBT collector-emitter voltage, LO -7 to +1 dBm
     - <= 1.5 V
     - 1.18 V
     - 1.17 V (1.02)
     - n/a
     - ff_hot, +1 dBm
     - conv, c72a407 and CI
   * - s11: RF input S11, 5.6 to 5.9 GHz
     - <= -7 dB
     - -14.1 dB
     - -13.4 dB (-17.7)
     - n/a
     - ff_cold
     - s11, c72a407 and CI
   * - if_bandwidth: IF -3 dB bandwidth into 1 pF and 5 kohm
     - >= 100 MHz
     - 404 MHz
     - 416 MHz (525)
     - n/a
     - ss_hot
     - ifbw, c72a407 and CI
   * - if_stability: IF path peaking up to 20 GHz, quad held switched
     - <= 1 dB
     - 0.07 dB
     - 0.07 dB (0.05)
     - n/a
     - ff_cold
     - ifloop, c72a407 and CI
   * - power: total power with iref, 2.5 V, 27 C
     - <= 16 mW
     - 11.4 mW
     - 11.4 mW
     - n/a
     - tt only
     - conv, c72a407 and CI
   * - model_gain_agreement: model gain against the transistors, -4 dBm LO
     - <= 1 dB
     - n/a
     - n/a
     - 0.09 dB (0.08)
     - ff_hot
     - model, CI
   * - iip3: input third-order intercept (model)
     - >= -20 dBm
     - n/a
     - 1.45 dBm at ss_cold, 5.14 dBm at tt (runs/linearity.md)
     - 0.85 dBm (3.98)
     - ss_cold
     - model, CI
   * - nf_dsb: DSB noise figure, estimate from .noise (stretch)
     - <= 18 dB
     - 17.2 dB
     - 16.9 dB (15.5)
     - n/a
     - ss_hot
     - noise, c72a407 and CI

.. list-table:: Own rows
   :header-rows: 1
   :widths: 24 9 10 13 9 18 17

   * - Row
     - Limit
     - Schematic
     - Extracted
     - Model
     - Worst at
     - Run
   * - lo_common_mode_stability: RMS common mode at the quad LO pins apart
       from the LO products
     - <= 20 mV
     - 1.4 mV
     - 3.3 mV (2.5)
     - n/a
     - ff_cold, +1 dBm
     - conv, c72a407 and CI
   * - iq_gain_diff_mismatch_hot: I/Q gain difference, 10 mismatch samples
       at ss_hot, -7 dBm
     - <= 1 dB
     - not run
     - 0.76 dB
     - n/a
     - ss_hot, +3 dB skew, sample 6
     - conv, CI
   * - iq_phase_mismatch_hot: I/Q phase error, 10 mismatch samples at
       ss_hot, -4 dBm
     - <= 3 deg
     - not run
     - 1.02 deg
     - n/a
     - ss_hot, -3 dB skew, sample 8
     - conv, CI
   * - lo_port_reflection: reflection at each LO transformer primary,
       5.76 GHz
     - <= 0.15
     - 0.140
     - 0.140 (0.028)
     - n/a
     - ss_hot
     - lo_match, c72a407 and CI
   * - if_bandwidth of iq_core alone, extracted
     - >= 100 MHz
     - n/a
     - 416 MHz
     - n/a
     - ss_hot
     - ifbw, CI (signoff/iq_core.toml)

The schematic run kept only the worst figure of each bench's rows, so the
typical-only gain row has no schematic figure of its own. It can be no lower
than the gain row's 10.84 dB. The lo_match bench checks the transformer model
alone, so its two figures differ only in the run, not in the view. The
iq_core sign-off in the same CI run ends SIGNOFF PASS. DRC and LVS pass, and
its planted layout fault (q_lo_pins) is caught.

Runs outside CI
~~~~~~~~~~~~~~~

Two kinds of record, both on the extracted core, widen the corners and the
sample count.

The crossing runs judge every row that holds at every corner at the six
crossings named under operating conditions (runs/crossings.md). No binding
row is missed there.

.. list-table:: Worst figures at the crossings, extracted (runs/crossings.md)
   :header-rows: 1
   :widths: 40 20 40

   * - Row
     - Worst
     - At
   * - gain, -4 dBm LO
     - 10.03 dB
     - ss, res bcs, cap wcs, 105 C, -3 dB skew
   * - iq_gain_diff (and its stretch row, missed)
     - 0.66 dB
     - ss, res bcs, cap wcs, 105 C, -7 dBm
   * - iq_phase, -4 dBm LO
     - 1.60 deg
     - ss, res wcs, cap bcs, 105 C, +3 dB skew
   * - vce_max
     - 1.18 V
     - ff, res wcs, cap bcs, 105 C, +1 dBm
   * - s11
     - -15.1 dB
     - ff, 2.3 V, 105 C
   * - if_bandwidth
     - 462 MHz
     - ss, 2.7 V, -40 C
   * - nf_dsb (estimate)
     - 16.9 dB
     - ss, res wcs, cap bcs, 105 C
   * - lo_common_mode_stability
     - 3.2 mV
     - ss, 2.7 V, -40 C, +1 dBm
   * - lo_port_reflection
     - 0.135
     - ss, 2.7 V, -40 C

The 30-sample mismatch records run conv at -7 dBm LO with the 3 dB loss on
the I port, where the gain difference is largest.

.. list-table:: Mismatch over 30 samples, extracted
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner and record
     - I/Q gain sigma
     - I/Q gain, worst
     - Phase error, worst
     - CB unit current sigma
   * - tt, runs/mismatch_30_tt.md
     - 0.10 dB
     - 0.52 dB
     - 0.82 deg
     - 3.9 uA
   * - ss_hot, runs/mismatch_30_ss_hot.md
     - 0.11 dB
     - 0.77 dB
     - 1.27 deg
     - 3.7 uA

In both records the I channel, with less LO, is the weaker in every sample.
Mismatch at the crossings was not run.

Behavioural model
-----------------

model/wasiq_core.va is a Verilog-A model of one mixer core, with the ports
of mixer_core (``rfp rfn vb lop lon if vdd gnd``). OpenVAF compiles it in the
build (``make model``, build/model/wasiq_core.osdi), and two instances in
place of xi and xq make iq_core_model. It is continuous in time. Its
equations are

.. code-block:: text

   A         = LO amplitude, from V(lop, lon)^2 through a 1 ns low-pass, held within 100 to 700 mV
   phi       = phase + phase_slope (A - 0.25 V) + phase_curve (A - 0.25 V)^2
   v_lo      = cos(phi) V(lop, lon) + sin(phi) AP(V(lop, lon))     AP: all-pass, 90 degrees at 5.76 GHz
   i_rf      = g1 V(rfp, rfn) + g3 V(rfp, rfn)^3
   i_if      = rf_gain i_rf tanh(v_lo / (2 n Vt))
   V(load)   = rt i_if / (1 + s / (2 pi fpole))
   I(if)     = (V(if) - vdc - V(load)) / rout
   I(rfp), I(rfn) = gin V + cin dV/dt each, I(lop, lon) = glo V + clo dV/dt, I(vdd) = idd

The input pair turns the differential emitter voltage into a current with a
linear and a cubic term, the quad multiplies that current by tanh of the LO
voltage, and the load returns the IF through one pole with its DC level and
output resistance. The LO reaching the tanh is shifted by phi, the channel's
IF phase term, which follows the LO amplitude as each transistor channel's IF
phase does (runs/lo_law.md). The model has no even-order term, no common mode
at the LO pins and no noise.

model/characterise.py takes every parameter from block simulations of the
drawn core (extracted) and bias at the corner being run. The emitters are
driven differentially from ideal sources that also return the CB current.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block simulation
   * - g1, g3, rt, vdc, rout
     - DC sweep of the emitter drive with the quad held switched by a
       0.4 V offset. g1 is the slope of the input pair's current. The whole
       path's cubic is referred to the input, so it carries the load and
       follower too. The sweep spans 60 mV and is narrowed, down to 7.5 mV,
       until a fifth-order fit leaves at most 1e-4 of the span. rout comes
       from a current step at the IF pin, and rt and vdc are taken back to
       the open-circuit values behind rout.
   * - fpole
     - AC response of the held path, one pole fitted up to 1 GHz (at most
       0.5 dB off).
   * - n, rf_gain
     - Gain from the emitters to the IF against LO amplitude, with each quad
       driven from fixed sources of 100 to 700 mV differential riding on its
       own center-tap bias. The tanh law must fit within 0.25 dB.
   * - phase, phase_slope, phase_curve
     - The IF phase of the same runs, less the model's own pole and output
       phase, fitted by a parabola in the LO amplitude (within 0.3 degree).
   * - glo, clo, gin, cin, idd
     - The same runs at 250 mV, the pin amplitude near -4 dBm LO.

The fitted values at tt, from the last CI run, are g1 = 10.6 mA/V,
g3 = -0.037 A/V^3, n = 1.48 (I and Q), rf_gain = 0.98, a phase term of
-4.4 degrees at 250 mV that bends by -10.6 degrees/V^2 about it, rt =
517 ohm, fpole = 520 MHz, vdc = 0.694 V, rout = 94 ohm, gin = 10.5 mS with
cin = 12 fF per emitter pin, and clo = 15 fF across the LO pins. n is 1.35 at
ff_hot and 1.69 at ss_cold.

The model bench (``model`` in signoff/wasiq.toml) runs the characterisation
at every corner, then the converter with the model in place of both mixer
cores (passives and bias as they are) and the transistor converter, both at
-4 dBm LO with the 3 dB loss on the I port. It prints the worse channel's
gain difference between the two as model.gain_error_db. IIP3 comes from a
two-tone run of the model converter at 5.800 and 5.810 GHz, fitted from 30 to
130 ns. The bench first predicts the intercept from g3 and the RF source's
gain to the emitters, runs the tones 25 and 17 dB below it, and checks that
IM3 grows by 2.5 to 3.5 dB per dB (it reads 2.99 to 3.02).

.. list-table:: Model against the transistors (last CI run, extracted core)
   :header-rows: 1
   :widths: 14 14 14 14 14 15 15

   * - Corner
     - Gain I, model / transistors
     - Gain Q, model / transistors
     - gain_error_db
     - IIP3, model
     - Phase error, model / transistors
     - n (I)
   * - tt
     - 11.85 / 11.83 dB
     - 12.05 / 11.97 dB
     - 0.08 dB
     - 3.98 dBm
     - 0.00 / 0.15 deg
     - 1.48
   * - ss_cold
     - 12.47 / 12.48 dB
     - 12.62 / 12.58 dB
     - 0.05 dB
     - 0.85 dBm
     - 0.69 / 0.48 deg
     - 1.69
   * - ss_hot
     - 11.38 / 11.40 dB
     - 11.70 / 11.62 dB
     - 0.08 dB
     - 2.48 dBm
     - 0.17 / 0.24 deg
     - 1.43
   * - ff_cold
     - 11.85 / 11.82 dB
     - 11.98 / 11.92 dB
     - 0.06 dB
     - 4.99 dBm
     - 0.41 / 0.55 deg
     - 1.46
   * - ff_hot
     - 10.82 / 10.81 dB
     - 11.13 / 11.04 dB
     - 0.09 dB
     - 4.15 dBm
     - 0.51 / 0.61 deg
     - 1.35

The model follows the gain within 0.09 dB at every corner, and its phase
error within 0.21 degree of the transistors' at -4 dBm. IIP3 is lowest at
ss_cold. There the whole path's cubic is almost four times the input pair's
own (-0.077 against -0.020 A/V^3), so the load and the follower, at the
0.35 V IF level of that corner, set it, and the held sweep was narrowed to
30 mV to fit.

A slip that the model cannot follow is planted as center_tap_decap: the
center-tap decoupling capacitors in bias written on the quad side of the
100 ohm feed. The quads then oscillate in common mode, the transistor
converter loses 5.4 dB on the weak channel at tt and 7.6 dB at ff_cold, and
model_gain_agreement fails. The CB reference fault moves the model's gain
with the transistors' and its IIP3 by -3.2 dB at tt (runs/cb_reference_model.md).

Receiver design notes
---------------------

I/Q phase error over the LO range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification holds the phase error at -4 dBm LO only, where the worst
extracted figure is 0.61 degree. Across the LO range it grows toward the top,
because each channel's IF phase still moves with its own LO amplitude, and
unequal drive turns that into phase error. At +1 dBm with 3 dB of skew the
phase error reaches 4.6 degrees at ss_hot (extracted, last CI run), which is
above the 3 degree limit that applies at -4 dBm. A receiver that calibrates
I/Q phase at one LO level should calibrate at the level it will use.

.. list-table:: Phase error against LO power, 3 dB loss on the I port, extracted, 3 ps step (runs/conv_timestep.md)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - -7 dBm
     - -4 dBm
     - +1 dBm
   * - tt
     - 0.13 deg
     - 0.16 deg
     - 1.54 deg
   * - ss_hot
     - 0.58 deg
     - 0.25 deg
     - 4.57 deg

At +1 dBm the 3 ps step reads about 0.3 degree more than a 1 ps step (4.29
degrees at ss_hot), so these figures lean to the pessimistic side. The
lo_law bench drives each quad from its own source and sweeps its LO
amplitude alone (runs/lo_law.md). On the extracted core each channel's IF
phase moves by 8.3 degrees from 180 to 670 mV at ss_hot and by 3.1 degrees
at ss_cold. Between the two quads' amplitudes at -4 dBm with 3 dB of skew
(260 and 380 mV) it moves by 1.18 degrees.

The model sweep of runs/lo_sweep.md covers every corner from -10 to +4 dBm in
1 dB steps, with the model characterised on the extracted core. Its phase
error stays below 1.8 degrees over the whole range except at ss_hot, where it
reaches 2.66 degrees at +1 dBm with the loss on the I port. The model reads
low at the top of the range, because its parabola in the LO amplitude does
not quite follow the steepening phase law. At +1 dBm it gives 2.66 degrees at
ss_hot where the extracted core gives 4.57, and 1.13 against 1.54 degrees at
tt. At -10 and -4 dBm it is within 0.2 degree of the extracted core.

Across the ISM band, with the LO from 5.685 to 5.835 GHz and RF 40 MHz above
(runs/ism_band.md, model), the phase error at -4 dBm stays at or below
1.05 degrees (ss_cold, 5.835 GHz) and the I/Q gain difference over -7 to
+1 dBm at or below 0.67 dB (ss_hot, -7 dBm). The extracted core at the top of
the band agrees with the model within 0.10 dB on the gain difference and
0.47 degree on the phase error. The coupled line and the transformers are
models tuned at 5.76 GHz, so the band edges test their quadrature as much as
the core.

Second-order products from blockers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two in-band blockers beat onto the IF. With tones at 5.82 and 5.86 GHz a
40 MHz beat appears on if_i and if_q, equal and in phase. The single-ended,
DC-coupled output follows the mirror diode, and the diode follows the quads'
common-mode current, so the rectified RF envelope reaches the IF. Nothing in
the circuit rejects it. The beat is common to both channels while the wanted
signal is in quadrature, so the receiver can reject it as common mode between
I and Q. No row holds it.

On the extracted core (runs/blockers.md), the worse channel's IIP2 with
-25 dBm per blocker is +22.1 dBm at tt and +14.9 dBm at ff_hot, and the beat
grows by 1.95 to 2.14 dB per dB up to -15 dBm. At -25 dBm the beat is 0.3 mV
at tt and 0.6 mV at ff_hot, equal on the two channels within 1 dB and in
phase within 1.2 degrees, and the IF DC falls by 0.24 and 0.58 mV. The
design review found about +11 dBm at tt and +7.7 dBm at ff_hot (finding W5)
on the schematic converter before its repair, with base stoppers and the CB
units at iref. The other corners and mismatch were not run, and the model has
no even-order term, so it cannot show the beat.

Input compression and IIP3
~~~~~~~~~~~~~~~~~~~~~~~~~~

The IIP3 row is held on the model, whose worst figure is 0.85 dBm at ss_cold
and 3.98 dBm at tt (model bench, last CI run), 20.8 dB above the
specification's -20 dBm. runs/linearity.md sweeps the LO from -10 to +4 dBm
on the model at tt and ss_cold, the corner of the lowest model IIP3, and
checks IIP3 and the input 1 dB compression point on the extracted core at
-4 dBm. Both are referred to the RF source's available power per tone.

.. list-table:: Linearity at -4 dBm LO, 3 dB loss on the I port (runs/linearity.md)
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Corner
     - IIP3, model
     - IIP3, extracted
     - P1dB I / Q, model
     - P1dB I / Q, extracted
   * - tt
     - 3.98 dBm
     - 5.14 dBm
     - -5.45 / -5.55 dBm
     - -5.31 / -5.63 dBm
   * - ss_cold
     - 0.85 dBm
     - 1.45 dBm
     - -8.65 / -8.65 dBm
     - -9.54 / -9.72 dBm

The model is 0.6 to 1.2 dB pessimistic on IIP3. On compression it agrees
within 0.1 dB at tt and is about 1 dB optimistic at ss_cold, where the
extracted core also shows products above the third order: its IM3 grows by
3.8 dB per dB between -24 and -16 dBm per tone, so its IIP3 there was taken
from a pair 10 dB lower. Over the LO range the model's IIP3 and compression
point move by less than 0.2 dB, because its only nonlinearity is the input
pair's cubic ahead of the switches. No run shows how the transistors'
linearity moves with LO power. The conversion benches run at -40 dBm RF,
where the IF tone is about 12 mV.

Noise figure
~~~~~~~~~~~~

The DSB noise figure is an estimate. ngspice has no periodic noise analysis,
and its devices are silent in transient, so the noise of the switching
converter cannot be simulated directly. The noise bench runs ``.noise`` at
40 MHz on iq_core and bias with each quad held switched by a DC offset, and
the CB emitters driven differentially from 50 ohm through noiseless
resistors. The noise figure of that held-switched amplifier, taken from its
input-referred noise against 50 ohm, has 3.9 dB (pi^2/4) added for
switching. That puts it 3 dB above the DSB figure of an ideal switch, to
allow for the quads' own switching noise.

The estimate is 16.9 dB worst at ss_hot and 15.5 dB at tt (extracted, last
CI run), against the specification's stretch limit of 18 dB, and 17.2 dB worst
on the schematic (c72a407). The balun is not in the noise bench, so its loss
is not counted. Its own AC check reads about 1.1 dB of loss at the crossing
corners (runs/crossings.md), and a passive loss ahead of the converter adds
to the noise figure.

Power
~~~~~

The converter takes 11.4 mW at 2.5 V and 27 C on typical devices, about
4.6 mA, with the 100 uA reference counted once. The conv bench gives the
same figure on the schematic (c72a407) and extracted (last CI run). Power is
recorded at tt only. Most of it is carried by the 24 CB units, which run at
1.4 iref each.

Edges of the LO window
~~~~~~~~~~~~~~~~~~~~~~

Sign-off holds the window at -7, -4 and +1 dBm, with 3 dB of skew on either
port, at the five corners. Inside it the I/Q gain difference stays at or
below 0.56 dB (extracted). The lower edge is set by the weak quad's swing at
105 C. At the top, the strong channel's gain fell by 0.37 dB from -4 to
+1 dBm at ss_cold on the schematic before the repair (Design review, finding
W3), mostly through the base stoppers and the emitter-node current described
under porting, not through headroom.

.. list-table:: I/Q gain difference against LO power, 3 dB loss on the I port, extracted, 3 ps step (runs/conv_timestep.md)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - -7 dBm
     - -4 dBm
     - +1 dBm
   * - tt
     - 0.34 dB
     - 0.15 dB
     - 0.01 dB
   * - ss_hot
     - 0.56 dB
     - 0.22 dB
     - 0.07 dB

The lo_law record shows the same edges against LO amplitude at one quad
(runs/lo_law.md, extracted). At ss_hot the gain rises by 0.59 dB from 180 to
260 mV, which is why the I/Q difference is largest at -7 dBm. At ss_cold the
gain falls by only 0.06 dB above 380 mV.

The model sweep over -10 to +4 dBm at every corner (runs/lo_sweep.md) places
the edges. The I/Q gain difference stays within 1 dB with the loss on either
port over the whole sweep at tt, ss_cold and ff_cold. At ss_hot it crosses
1 dB at -9.0 dBm and at ff_hot at -9.2 dBm, so the lower edge lies about 2 dB
below the specified -7 dBm at the hot corners. The extracted core at -10 dBm
reads 1.21 dB at ss_hot and 1.14 dB at ff_hot, within 0.02 dB of the model.
No corner shows an upper edge up to +4 dBm. The model reads the gain
difference 0.03 to 0.10 dB above the extracted core inside the specified
range, so these edges lean to the safe side.

Porting from the 0.35 um SiGe original
--------------------------------------

wasiq ports the I/Q downconverter of *5.7 GHz Gilbert I/Q Downconverter
Integrated With a Passive LO Quadrature Generator and an RF Marchand Balun*
(J.-S. Syu, C. Meng, Y.-C. Yen, IEEE Microwave and Wireless Components
Letters, 2008), built in a 0.35 um SiGe BiCMOS process. wasiq keeps its
central idea, the LO drive set where the flat-gain regions of both quads
overlap. The original's figures below are its measurements (sections Circuit
Design and Measurement Performance), and wasiq's are simulations.

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - Figure
     - Original, measured
     - wasiq, simulated
   * - RF, LO, IF
     - 5.7 GHz, 5.665 GHz, 35 MHz
     - 5.8 GHz, 5.76 GHz, 40 MHz
   * - Supply and temperature
     - 2.5 V, no range given
     - 2.3 to 2.7 V, -40 to 105 C
   * - Power
     - 3.875 mW at 2.5 V
     - 11.4 mW at 2.5 V, 27 C (tt, extracted)
   * - Conversion gain
     - 7 dB
     - 10.81 dB worst, 11.83 dB at tt (extracted)
   * - I/Q gain difference
     - within 1 dB for LO from -7 to +1 dBm, amplitude error below 0.3 dB
     - 0.56 dB worst for LO from -7 to +1 dBm (extracted)
   * - I/Q phase error
     - average below 2 degrees
     - 0.61 degree worst at -4 dBm, 4.6 degrees at +1 dBm and ss_hot
       (extracted)
   * - IF bandwidth
     - 120 MHz
     - 416 MHz worst (extracted)
   * - RF match
     - return loss better than 10 dB from 4 to 7 GHz
     - S11 of -13.4 dB worst from 5.6 to 5.9 GHz (extracted)
   * - Input 1 dB compression
     - -26 dBm
     - -5.6 dBm at tt, -9.7 dBm at ss_cold (extracted, -4 dBm LO)
   * - IIP3
     - -18 dBm
     - 0.85 dBm worst at ss_cold, 3.98 dBm at tt (model), 5.14 dBm at tt
       (extracted)
   * - DSB noise figure
     - 20 dB
     - 16.9 dB worst, estimate from .noise (extracted)
   * - Size
     - 1 mm by 1 mm die, mostly passives
     - iq_core 124.6 um by 117.1 um, passives not drawn

The changes below are listed from the RF input to the IF output, after the
two that shape all of them.

Process and breakdown
~~~~~~~~~~~~~~~~~~~~~

The original uses SiGe HBTs with 0.3 um by 1.9 um emitters in the input
stage and the quads. wasiq uses npn13G2 units with one emitter (Nx=1)
throughout, sg13_hv MOS, rppd and cap_cmim. npn13G2 breaks down near 1.6 V,
so no HBT may see more than 1.5 V collector-emitter at any corner or LO
level. The follower's collector therefore takes a diode, the copy device in
bias that feeds the load replica has 7.8 kohm in series so that it sees at
most 1.2 V at 2.7 V, and the branches that span the supply use sg13_hv MOS.

Shown by: benches/conv.sp, row vce_max (1.17 V worst, extracted, ff_hot at
+1 dBm). The planted fault cb_reference takes the copy device to 1.67 V at
ff_hot, which fails that row (CI catches the same fault by its phase error).

Supply and temperature range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The paper reports the original at a single 2.5 V supply and gives no
temperature range. wasiq runs from 2.3 to 2.7 V over -40 to 105 C. The
diode node of the load moves with supply and with the PMOS Vsg, so the LO
center-tap bias follows a replica of that diode rather than a fixed voltage,
and the IF DC level spans 0.35 to 1.06 V. The weak quad's LO swing is least
at 105 C and low supply, which is why the mismatch rows are repeated at
ss_hot.

Shown by: every bench at the five corners in CI, the own rows
iq_gain_diff_mismatch_hot and iq_phase_mismatch_hot, and runs/crossings.md.

Input stage and match
~~~~~~~~~~~~~~~~~~~~~

The original drives four common-base HBTs, one per side of each channel,
from the balun outputs, with the balun's shorted ends as their DC
return. The paper chose common base for its bandwidth and its easy broadband
match. wasiq keeps the common-base stage and the DC return through the
balun, but builds each side of each channel from six separately drawn Nx=1
units, each with 357 ohm of rppd in its emitter, at 1.4 iref per unit
(141.1 uA at tt, extracted).

The kit draws npn13G2 area with a 10 percent sigma per instance whatever its
emitter count, and the I and Q input devices share each balun output. With
one device per side the RF current would split between I and Q in their area
ratio, for an I/Q gain sigma of 0.88 dB (Design review, finding R2). With
degenerated units the split rests on rppd matching, and the sigma is 0.10 dB
at tt and 0.11 dB at ss_hot over 30 samples. The units run at 1.4 iref
because the capacitance on the quads' emitter nodes turns LO amplitude into
IF phase, and that effect falls steeply with the quad's current. The
degeneration was raised with the current to keep the match, with the
28.5 ohm emitter resistance of an Nx=1 unit included. Six units in parallel
give about 95 ohm per side of one channel, and I and Q share each balun
output.

The balun keeps the original's lumped C-L-C Marchand form, retuned to
5.8 GHz. In wasiq its open input line would leave the rf pad floating at DC,
so a choke grounds the pad and its susceptance is taken out of the input
capacitor.

Shown by: benches/s11.sp, row s11 (-13.4 dB worst, extracted, ff_cold).
benches/conv.sp, rows iq_gain_diff_mismatch and iq_gain_diff_mismatch_hot,
and runs/mismatch_30_tt.md and runs/mismatch_30_ss_hot.md for the split.
benches/balun.sp checks the balun model alone.

LO network and its loading
~~~~~~~~~~~~~~~~~~~~~~~~~~

The original makes its quadrature LO with an interleaved, transformer-type
quarter-wave coupled line and two 2:3 center-tapped transformers, and its
coupling port has about 3 dB more loss than its through port. The paper
notes that the lumped coupled line of its balun could serve the LO too, at
some cost in bandwidth. wasiq's coupled line is such a lumped model, with
50 ohm of rppd on the isolated port and loss pads that put 0 to 3 dB on
either port.

An unloaded 2:3 secondary with a coupling of 0.75 steps up by only 1.125,
which left the weak quad at 110 to 145 mV (Design review, finding R4). An
unterminated secondary also reflects the LO into the isolated-port
termination, whose rppd spread then shows up as 1.3 to 4.3 degrees of phase
error (finding R3). Each wasiq transformer is therefore tuned on its primary
(258 fF shunt and 299 fF in series) and loaded with 580 ohm of rppd across
its secondary, about 560 ohm with the quad. It works as an impedance
transformer from 50 ohm, and the weak quad sees 185 mV at ss_hot, -7 dBm,
with 3 dB of skew. Tuning across the secondary instead gave only about
142 mV (Design failures, section "LO transformer tuned on the secondary").

Shown by: benches/lo_match.sp, own row lo_port_reflection (0.140 worst at
ss_hot, limit 0.15), benches/coupler.sp for the coupler model, and the LO
amplitudes that benches/conv.sp prints at every corner (lo_amp_i_mv and
lo_amp_q_mv).

Quad bias and base stoppers
~~~~~~~~~~~~~~~~~~~~~~~~~~~

As in the original, each quad takes its LO bias at the transformer's
secondary center tap. In wasiq that bias comes from a replica of the load's
PMOS diode in bias, divided down and raised by one Vbe, and reaches each
center tap through 100 ohm of rppd. Each quad device is two Nx=1 units in
parallel, whose halved emitter resistance sharpens switching at low LO and
cut the I/Q gain difference at -7 dBm by about 0.25 dB at 105 C.

The secondary halves put a few nH in series with the quad bases in common
mode, and the first integrated quads oscillated near 26.5 GHz with about
0.5 V of common mode at the LO pins. The first fix, a 400 ohm base stopper on
each quad base, stopped the oscillation but tied each channel's IF phase to
its LO amplitude. The stoppers were removed, and the quads' common mode is
now damped by the 100 ohm in each center-tap feed. 25 ohm was already quiet
at ff_cold, tt and ss_cold, so 100 ohm leaves a factor of four. The layout also keeps each quad emitter
node near 12.5 fF. The channel's phase movement from 180 to 670 mV of LO at
ss_hot fell from 22.6 to 8.3 degrees (Design failures, sections "Quad
oscillation through the transformer's center tap" and "IF phase that follows
the LO amplitude").

Shown by: benches/conv.sp, own row lo_common_mode_stability (3.3 mV worst,
extracted, ff_cold at +1 dBm, where an oscillation reads hundreds of mV),
and benches/lo_law.sp with runs/lo_law.md for the phase law before and after
the repair and the one-variable runs that found its cause.

Load
~~~~

The original uses a PMOS current-mirror load in each channel to turn the
quad's differential output into a single-ended one. wasiq keeps it, as two
sg13_hv PMOS of 200 um by 0.5 um, and adds Rf, 1.1 kohm of rppd from the
output to the diode node, with Cf, 200 fF of cap_cmim, across it. Rf sets the
IF gain (about 12 dB at tt) and holds the output's DC level at the diode
node. Cf places the IF pole near 500 MHz to filter LO leakage while keeping
the bandwidth well above 100 MHz.

Shown by: benches/ifbw.sp, row if_bandwidth (416 MHz worst, extracted,
ss_hot), and benches/ifloop.sp, row if_stability (0.07 dB of peaking up to
20 GHz). The planted fault if_pole_cap writes Cf ten times too large and is
caught by if_bandwidth.

Output follower
~~~~~~~~~~~~~~~

The original has a common-collector buffer at each IF port for on-wafer
measurement. wasiq's follower is an npn13G2 with a diode-connected npn13G2
in its collector, so its collector-emitter voltage stays near one PMOS Vsg,
well under 1.5 V at 2.7 V. It pulls down through 2.6 kohm of rppd (about
0.3 mA at tt), because a current sink would saturate at the 0.35 V output of
ss_cold. It drives the 1 pF and 5 kohm next stage directly.

Shown by: benches/conv.sp (row vce_max, and the IF level and ripple in the
port table) and benches/ifbw.sp, both with the 1 pF and 5 kohm load on each
output.

Plots
-----

.. image:: plots/gain_vs_lo.png

Gain of each channel and the I/Q gain difference against LO power from -10
to +4 dBm at each corner with the loss on the I port, from the model runs of
runs/lo_sweep.md, with the extracted-core points at -10 dBm as markers.

.. image:: plots/phase_vs_lo.png

I/Q phase error against LO power at each corner with the loss on either
port, from the model runs of runs/lo_sweep.md. The markers are the extracted
core, from the sign-off conv runs at -7, -4 and +1 dBm of the last CI run and
the record's runs at -10 dBm. Above about +2 dBm the strong quad passes
700 mV, where the model holds its phase term, so the fall of the curves there
belongs to the model. At +1 dBm the model reads low, most at ss_hot.

.. image:: plots/if_response.png

IF response of the ifbw bench at each corner on the extracted core, with the
quad held switched, drawn from the last CI run.

.. image:: plots/two_tone.png

Tone and IM3 output of each channel against the input power per tone, from
the model bench's two two-tone runs at tt in the last CI run, with the lines
of slope 1 and 3 that meet at the intercept.

.. image:: plots/s11.png

RF input S11 from 5.5 to 6.0 GHz at each corner, from the s11 bench of the
last CI run on the extracted core.

.. image:: plots/iq_core_layout.png

The drawn iq_core, with the CB units of both channels in one array on the
axis and the Q core the mirror image of the I core, from the GDS that the
last build drew.

Logic
-----

wasiq has no logic, so it has no RTL, no logic testbench and no digital
flow.
