Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification, the locked rows and the plan. They worked by reading and hand
calculation. Each finding below was shown with a failing case, and each is
covered by a test or a run. A second reading of the plan added P1.

The converter as first built on the schematic was reviewed again, by reading
its netlists and by runs that its own benches did not make (crossings,
mismatch at 105 C, finer time steps, two-tone and blocker runs). Those
findings are W1 to W7 at the end of the table.

The status column says what stands today. "CI" means the check runs on every
landing; "recorded" means a run outside CI whose result is kept under runs/.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - A straight-line detrend over exactly one IF period removes 61 percent
       of the 40 MHz component that is odd about the window center, so a
       perfect I/Q pair in sine phase reads 8.1 dB of gain difference.
     - serious
     - The conv measurement fits mean, slope, cosine and sine at 40 MHz
       jointly by least squares.
     - Unit tests on synthetic I and Q sines at 0, 45 and 90 degrees with a
       ramp and an offset (tests/test_conv.py). CI.
   * - R2
     - One npn13G2 instance per CB device gives an I/Q gain sigma of 0.88 dB
       from the kit's 10 percent area mismatch, which fails the 1 dB
       mismatch row in almost every seed set.
     - serious
     - Each CB device is built from separately written degenerated unit
       instances.
     - Row iq_gain_diff_mismatch (10 samples) in CI. runs/mismatch_30.md
       gives an I/Q gain sigma of 0.13 dB over 30 samples at typical.
   * - R3
     - With open transformer secondaries the LO reaches the coupler's
       isolated-port termination, whose rppd spread turns into 1.3 to 4.3
       degrees of phase error at ss_hot and ff_cold.
     - serious
     - Each transformer is tuned with cap_cmim and loaded with rppd, so its
       primary presents 50 ohm with a reflection of at most 0.15.
     - Row iq_phase at every corner in CI, and the project row
       lo_port_reflection (0.140 at ss_hot). The crossing runs with res and
       cap moved apart are recorded in runs/crossings.md.
   * - R4
     - An unloaded 2:3 secondary with k = 0.75 steps up by 1.125, leaving the
       weak quad at 110 to 145 mV at ss_hot, -7 dBm LO.
     - serious
     - The tuned, loaded transformer works as an impedance transformer to
       about 700 ohm differential at the quad.
     - conv prints lo_amp_i_mv and lo_amp_q_mv at every corner; the weak
       quad's amplitude at ss_hot, -7 dBm is in the README. The transformer
       drives about 560 ohm differential, not 700, to reach it.
   * - R5
     - A fault on the CB base decoupling cannot move S11, because the bases
       of a CB pair form a virtual ground.
     - serious
     - The first circuit fault writes the IF pole capacitor ten times too
       large, which fails if_bandwidth.
     - Planted fault if_pole_cap, caught by if_bandwidth (71 MHz at tt
       with it applied). CI.
   * - R6
     - A CB reference with ten times its emitter count moves IIP3 only from
       about -3 to -12 dBm, short of the -20 dBm row.
     - serious
     - That fault was to be aimed at the gain row. The degenerated CB units
       limit the current fall, so the gain stays above 3 dB. It fails
       vce_max, because the bias replica branch loses its drop (xcopy
       reaches 1.67 V at ff_hot), and iq_phase, because the starved quads'
       IF phase follows the LO amplitude steeply (6.2 degrees at tt). It is
       aimed at iq_phase, which reruns ten conv runs against vce_max's
       thirty.
     - Planted fault cb_reference, caught by iq_phase. CI. The model bench
       on the faulted circuit (runs/cb_reference_model.md, recorded) moves
       the model's IIP3 by -3.2 dB at tt (4.0 to 0.8 dBm) and its gain with
       the transistors' (-1.8 dB on I), so model_gain_agreement still holds
       (0.18 dB). At ss_hot the faulted core's IF phase moves by 44 degrees
       over the LO range, the model's phase law cannot follow it, and the
       model bench stops. The circuit fault that moves a model figure is
       center_tap_decap, caught by model_gain_agreement. CI.
   * - R7
     - The CPU budget left out the faults and the model's two-tone run, so
       CI would land near 30 to 35 minutes.
     - minor
     - Tones at 5.800 and 5.810 GHz (100 ns window), the largest conv step
       within 0.05 dB of a 1 ps run, and a budget with the faults.
     - runs/conv_timestep.md picks the step at tt and ss_hot; a conv run
       takes 40 to 55 CPU seconds, and the model bench about 255 CPU
       seconds a corner. CI's wall time is in the README.
   * - R8
     - The five corners never move res, cap and hbt in opposite directions,
       where the phase error's resistor and capacitor terms add.
     - minor
     - Crossing runs at 105 C with res, cap and hbt crossed, for iq_phase
       and iq_gain_diff.
     - runs/crossings.md (make crossings): ss, ff and tt at the supply and
       temperature crossings, and res and cap moved apart at 105 C.
   * - R9
     - Core-alone benches driving the CB emitters from 50 ohm carry the CB
       DC in the source and halve the CB current.
     - minor
     - A bench inductor returns the emitters to gnd and the 50 ohm drive is
       AC coupled.
     - ifbw and conv both print cb_current_ua, read from the inductor that
       returns the rfp side to gnd. With the bench returns given the balun's
       2.4 ohm they agree within 0.3 percent at tt (README).
   * - R10
     - npn13G2 with Nx = 1 has 28.5 ohm of emitter resistance, so the CB
       input is about 64 ohm per side, not 50 ohm.
     - minor
     - Unit size, count and degeneration are chosen with the real emitter
       resistance included.
     - Row s11 in CI.
   * - R11
     - mixer_core had a vlo port with nothing to connect to.
     - minor
     - The center-tap bias reaches the quads through the transformers only.
     - Netlist; no run needed.
   * - P1
     - The I/Q phase order was undefined, so an inverted Q channel (swapped
       LO pins or a reversed winding) read 0 degrees of phase error and
       passed every row while the receiver would select the image.
     - serious
     - The port table states that if_q leads if_i by 90 degrees for RF above
       LO, and phase_err_deg is the wrapped deviation from that signed
       angle.
     - Unit test with an inverted Q (reads 180 degrees). A schematic run at
       tt, -4 dBm, with the Q core's LO pins swapped read an I/Q phase of
       -90.6 degrees, a phase error of 179 degrees that fails iq_phase. The
       planted layout fault q_lo_pins, which swaps the Q core's LO wiring in
       layout/iq_core.py, is caught by lvs in CI.
   * - W1
     - ss with res bcs, cap wcs, hbt wcs, 2.3 V, 105 C, -7 dBm LO, 3 dB
       loss on the Q port: the worst of 10 mismatch samples reads 1.111 dB
       of I/Q gain difference (0.849 nominal). The weak quad sees 171 mV.
     - serious
     - Each quad device is two Nx=1 units, whose halved emitter resistance
       sharpens switching at low LO, and the CB units run at 1.4 iref so
       that the added junctions cost no phase (W2). The transformer's swing
       spread is left as it is: with a matched primary the secondary swing
       follows the square root of its rppd load, and the primary's
       reflection already reaches 0.140 of its 0.15 at ss_hot.
     - Row iq_gain_diff_mismatch_hot (10 samples at ss_hot, -7 dBm) in CI.
       runs/crossings.md holds the crossing nominally, and
       runs/mismatch_30_ss_hot.md has 30 samples at ss_hot. Mismatch at the
       crossing itself was not run again.
   * - W2
     - ss with res wcs, cap bcs, hbt wcs, 2.3 V, 105 C, -4 dBm LO, 3 dB
       loss on the I port: 2.51 degrees of phase error nominal, and 3.15
       and 3.09 degrees in 2 of 10 mismatch samples.
     - serious
     - One-variable runs on the quad pair showed two causes: the 400 ohm
       base stoppers, and the capacitance on the quads' emitter nodes,
       which their swing at twice the LO turns into a modulation of the
       quad's tail. The stoppers are gone, the quads' common mode is damped
       by 100 ohm in each center-tap feed, the CB units run at 1.4 iref,
       and the layout keeps each emitter node near 12.5 fF.
     - Row iq_phase_mismatch_hot (10 samples at ss_hot, -4 dBm) and
       lo_common_mode_stability at every corner in CI. runs/lo_law.md has
       each channel's gain and phase against LO amplitude at ss_hot and
       ss_cold before and after, and the one-variable runs.
   * - W3
     - ss_cold, +1 dBm LO, 3 dB skew: the quads' bases sit above their
       collectors, and the strong channel loses 0.37 dB from -4 to
       +1 dBm.
     - serious
     - The forward bias was not the cause: moving the center tap 150 mV
       lower made the fall slightly larger. Half of it was the base
       stoppers and most of the rest the emitter-node current of W2. After
       the repair the fall above 380 mV of LO at ss_cold is 0.06 dB. No
       row is added, since iq_gain_diff at +1 dBm holds it at every corner.
     - runs/lo_law.md, and row iq_gain_diff in CI.
   * - W4
     - ss_hot, +1 dBm, 3 dB skew: the gain difference read 0.087 dB at the
       2 ps step and 0.154 dB at 1 ps.
     - minor
     - The convergence run covers tt and ss_hot at -7, -4 and +1 dBm, and
       the step is chosen from both.
     - runs/conv_timestep.md: on the repaired, extracted converter 3 ps
       stays within 0.02 dB of 1 ps everywhere; a conv run takes 40 to
       55 CPU seconds.
   * - W5
     - Two blockers at 5.82 and 5.86 GHz, -25 dBm each, beat onto both IF
       outputs in common mode (IIP2 about +11 dBm at tt, +7.7 dBm at
       ff_hot).
     - minor
     - None in the circuit. The single-ended, DC-coupled output follows the
       mirror diode, and the receiver can reject the beat as common mode
       between I and Q. The datasheet must state it.
     - No row. The datasheet states it, with the IIP2 of the extracted
       core from runs/blockers.md (recorded): +22.1 dBm at tt and
       +14.9 dBm at ff_hot on the worse channel, the beat equal on both
       channels within 1 dB.
   * - W6
     - The IF output's DC level and its ripple at twice the LO were not
       stated, though the next stage must accept them.
     - minor
     - conv prints if_dc_i_v, if_dc_q_v and if_ripple_mv.
     - The README's port table gives both from the last CI run, over the
       five corners and the LO range.
   * - W7
     - The IF DC still moves by up to 0.5 mV between 5 to 30 ns and 30 to
       55 ns, and a two-tone window starting at 20 ns moved IM3 by 1.2 dB.
     - minor
     - Every transient bench fits from 30 ns on.
     - lo_law uses the conv window of 30 to 55 ns (measure/conv.py), and
       the model bench's two-tone window is 30 to 130 ns (measure/ip3.py
       fails an earlier start). The model's block runs force the LO at the
       pins from their own operating point and fit from 10 ns, 0.006 dB
       and 0.02 degree from a 30 to 55 ns fit at tt.
