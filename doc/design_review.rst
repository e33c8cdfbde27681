Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification, the locked rows and the plan. They worked by reading and hand
calculation. Each finding below was shown with a failing case, and each is
covered by a test or a run. A second reading of the plan added P1.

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
       cap moved apart are not run yet (signoff/pending).
   * - R4
     - An unloaded 2:3 secondary with k = 0.75 steps up by 1.125, leaving the
       weak quad at 110 to 145 mV at ss_hot, -7 dBm LO.
     - serious
     - The tuned, loaded transformer works as an impedance transformer to
       about 700 ohm differential at the quad.
     - conv prints lo_amp_i_mv and lo_amp_q_mv at every corner. The weak
       quad sees 183 mV at ss_hot, -7 dBm (README). The transformer drives
       about 560 ohm differential, not 700, to reach it.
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
       limit the current fall to about a quarter, so the gain falls by only
       6 to 8 dB and stays above 3 dB (3.5 dB at ff_hot). The fault is
       aimed at vce_max instead, because the bias replica branch loses its
       drop and xcopy reaches 1.83 V at ff_hot.
     - Planted fault cb_reference, caught by vce_max. CI. Its move of the
       model's IIP3 and gain waits for the model (signoff/pending).
   * - R7
     - The CPU budget left out the faults and the model's two-tone run, so
       CI would land near 30 to 35 minutes.
     - minor
     - Tones at 5.800 and 5.810 GHz (100 ns window), the largest conv step
       within 0.05 dB of a 1 ps run, and a budget with the faults.
     - runs/conv_timestep.md picks the step; a conv run takes 20 to 23 CPU
       seconds, and the whole CI run took under 8 minutes of wall time on 8
       cores (README).
   * - R8
     - The five corners never move res, cap and hbt in opposite directions,
       where the phase error's resistor and capacitor terms add.
     - minor
     - Crossing runs at 105 C with res, cap and hbt crossed, for iq_phase
       and iq_gain_diff.
     - Not run yet; it belongs to the corner release.
   * - R9
     - Core-alone benches driving the CB emitters from 50 ohm carry the CB
       DC in the source and halve the CB current.
     - minor
     - A bench inductor returns the emitters to gnd and the 50 ohm drive is
       AC coupled.
     - ifbw and conv both print cb_current_ua. With the bench returns given
       the balun's 2.4 ohm they agree within 0.3 percent at tt and ff_cold.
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
       planted layout fault on the Q LO pins is to be caught by iq_phase as
       well as LVS, not built yet.
