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

The drawn converter (iq_core drawn and extracted, the model and the
datasheet) was reviewed a third time, by reading and by runs its benches did
not make: supply ramps, the reference removed, mismatch at the crossed 105 C
corners and the LO port loaded with the core's characterised admittance.
Those findings are V1 to V8. The plan for the start-up, power-down and drawn
LO network was then read against them, which gave S1 to S5. V3, V6, S4 and
S5 concern the LO network and stand open until it is drawn; they are listed
in signoff/pending.

The power-down landing was reviewed a fourth time, which gave X1 to X8, and
the plan that answers them gave T1 to T4. X1, X2, X3, X5, X6, T1, T2, T3
and T4 have rows below. X4 (an absolute maximum LO level from a record), X7
(the state that power-up reaches against the operating-point guesses) and X8
(ratio devices from equal units) stand open in signoff/pending.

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
     - Row iq_gain_diff_mismatch (10 samples) in CI. runs/mismatch_30_tt.md
       gives an I/Q gain sigma of 0.10 dB over 30 samples at typical on the
       extracted core, and runs/mismatch_30_ss_hot.md 0.11 dB at ss_hot.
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
       secondary_load, caught by model_gain_agreement (V7). CI.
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
       mirror diode, which follows the quads' common-mode current. The
       datasheet must state it, and as V5 found, the receiver cannot reject
       it as common mode.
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

   * - V1
     - The conv bench with its supply ramped from 0 in 2 or 20 ns: every quad
       HBT sits at 2.17 V (tt) to 2.42 V (ff_hot) for about 45 ns, because vb
       turns the CB units on in a few ns while each center tap charges 1.9 pF
       from 35 uA.
     - serious
     - The order is center taps before the quad collectors (S2). A start-up
       timer in bias holds the cores' enable, en_core, until the taps are up;
       until then the mirrors are off and d and o follow the taps through the
       quads' base-collector junctions. vb is held too, and a boost divider
       brings the taps to their level in about 25 ns.
     - bias_start at every corner, in CI twice: the locked row bias_vce in
       signoff/bias.toml and the own row start_up_vce in signoff/wasiq.toml
       (supply ramps of 2 and 20 ns, LO off; 1.44 V worst, ff_hot, at the end of the 2 ns ramp, CI run on commit 5b36c7b). With the LO at +1 dBm
       the ramps are recorded in runs/start_lo.md (make start-lo, 1.36 V worst at ff_hot at the end of the 2 ns ramp, on commit 402a47a, before en_core's NMOS went back to 1 um; not run again).
   * - V2
     - The reference removed at -4 dBm LO: the macro still draws 3.7 to
       5.8 mW, the IF outputs sit at 1.2 to 1.6 V, and an HBT reaches 1.71 V
       (tt) to 2.01 V (ff_hot). Removing the reference was the only way to
       turn the macro off.
     - serious
     - An en pin. With en low, bias sinks the reference, turns the replica,
       divider and tap currents off, and holds vb and the taps, and each core
       opens its mirror, holds d and o, and cuts the follower's collector
       (S1). With en high and the reference removed the macro stays safe,
       but draws current; the datasheet says so.
     - Own rows power_down_current (at most 10 uA with en low and the
       reference off) and wake_up (at most 200 ns) at every corner, and
       bias_start's removal of the reference with en high, all in CI
       (0.53 to 1.02 uA, 106 to 152 ns, and 0.95 to 1.94 mA with the reference removed and en high, no HBT above 1.5 V; CI run on commit 5b36c7b).
   * - V4
     - Each bench's 200 kohm across its 100 uA source added
       (vdd - V(iref))/200 kohm, so the reference ran at 106.8 to 109.7 uA
       and the CB units at 1.30 times the current an integrator's 100 uA
       would give.
     - minor
     - The 200 kohm now returns to gnd and every bench and the model's
       characterisation trim the source at the corner's operating point for
       exactly 100 uA at the pin. The reference and copy units were retrimmed
       (660 ohm, 5.1 um of rppd) for 140 uA a CB unit at tt.
     - Own row reference_current (99.9 to 100.1 uA) at every corner in CI
       (99.9995 to 100.0000 uA over the 20 conv runs that carry it, CI run on commit 5b36c7b). runs/reference_range.md (make reference-range) runs every
       row at 90 and 110 uA at the five corners (commit 5b36c7b, without mismatch samples: every row it measured is met at both levels, but 8 to 9 of the 30 conv runs a level timed out beside the CI run, so iq_gain_diff, vce_max and lo_common_mode_stability are not measured there).
   * - V5
     - The datasheet said the receiver could reject the blocker beat as I/Q
       common mode. A low-IF receiver forms I + jQ, so a beat equal and in
       phase on I and Q puts half its power in the wanted sideband.
     - minor
     - The sentence is withdrawn. The datasheet states the in-band
       interference, 3 dB below the beat referred to the input on either
       channel.
     - Datasheet, from runs/blockers.md (commit 92113b7, bias as a schematic): with two -25 dBm blockers the beat referred to the input is -72.1 dBm at tt and -64.9 dBm at ff_hot on the worse channel, so the in-band interference is about -75 and -68 dBm.
   * - V7
     - CI took 36 minutes against its 30 minute aim, 14 of them the reruns of
       center_tap_decap, whose oscillating quads slow every transistor conv
       run to about 6 minutes.
     - minor
     - center_tap_decap is replaced by secondary_load: the LO transformer's
       secondary load written from one end of the secondary to gnd. The
       model takes no bias from its LO pins, so it keeps its gain while the
       transistors lose their quad bias; no run slows down, and it is rerun
       on the model row at tt alone (model_gain_agreement_typical). Drawing
       bias doubled the MOS instances of a conv run; the model bench now
       runs its block and two-tone runs side by side and the conv step is
       4 ps (runs/conv_timestep.md). KLU was tried and dropped for its
       operating point (Design failures, "Simulation time of the drawn
       bias"), and again on the merged netlists, where it failed every
       nominal conv run at ff_cold. CI takes 26.5 minutes on 8 cores in the
       CI run on commit 61bc8a0 (T3): met.
     - Planted fault secondary_load, caught by model_gain_agreement_typical
       in CI (52 dB at tt; the three circuit faults' reruns took 582 s side by side in the CI run on commit 5b36c7b). CI's wall time is in the README.
   * - V8
     - Stale statements: R2 cited a record that does not exist under that
       name (and 0.13 dB, now 0.10), the design failures named a 2 ps conv
       step and a 10 degree phase movement, the datasheet said both quads are
       fully switched at -7 dBm, and the README called the CB array a mirror
       image.
     - minor
     - R2 names runs/mismatch_30_tt.md and its 0.10 dB. The design failures
       give the 3 ps step and 8.3 degrees. The datasheet says the weak quad's
       gain still rises by 0.59 dB from 180 to 260 mV at ss_hot. The README
       says the Q units of the CB array are flipped, not mirrored.
     - Reading; no run needed.
   * - S1
     - en low in bias alone at 2.7 V: the PMOS mirror, Rf and the follower
       bias themselves (1.5 to 2.2 mA), and with the IF pulled to 0 V the
       follower's emitter-collector sees 2.3 to 2.5 V.
     - serious
     - Each mixer core takes en: the diode connection of its mirror opens
       (a 60 um PMOS and 30 um NMOS switch) and the gates are pulled to vdd,
       weak holds take d and o to gnd, and a series PMOS above the follower's
       collector diode opens while an NMOS pulls the diode's emitter down. On
       wake-up the follower's switch turns on about 10 ns after the mirror,
       once o has risen, and it turns off at once. iq_core is drawn again
       with these devices.
     - bias_start and power_down_current as for V1 and V2. The IF outputs
       read under 1 uV (0.24 to 0.64 uV over the corners, bias_start) in power-down.
   * - S2
     - A 2 ns ramp to 2.7 V at ff_hot with vb held back: the quad collectors
       follow vdd through the PMOS diode while each emitter node floats near
       its base, so the quads start at 2.2 to 2.4 V until the tap reaches
       about 0.85 V.
     - serious
     - The quad collectors are held until the taps are up (V1). A strong hold
       on d and o would clamp the taps at one base-collector drop, so the
       holds carry about 1 uA and d and o rise with the taps. The timer's
       current copies the tap current and its capacitor is a fraction of the
       taps', so its delay follows their charge time over corner. The tap
       decoupling stays returned to gnd.
     - bias_start as for V1, and wake_up. lo_common_mode_stability at every
       corner in CI (2.2 mV worst, ff_cold at +1 dBm, CI run on commit 5b36c7b).
   * - S3
     - The bias copy's Vce is the replica voltage less its current times
       8.44 kohm, so with vb held, en low or the reference absent it reads
       1.7 V (tt) to 2.0 V (ff_hot).
     - serious
     - An sg13_hv NMOS cascode replaces the drop resistor. Its gate is one
       Vbe and one PMOS Vsg, at most 1.5 V plus a threshold in every state,
       and it is off with en low. The replica and divider are switched by en.
     - bias_vce in signoff/bias.toml covers xcopy with the extracted bias.
       The copy is the worst HBT of the whole start-up run at ff_cold,
       1.41 V when en falls with the reference off (CI run on commit 5b36c7b).
   * - X1
     - With the reference lost and en high, the bias copy's collector (coll)
       was held by leakage alone: at ff_cold and ngspice's default gmin it
       drifted to 1.18 V and was still rising, and reached 1.415 V when en
       then fell.
     - serious
     - xcollh, a 0.5/20 um NMOS from coll to gnd gated by the cascode's
       gate, passes about 1 uA while cas is up, so with the reference lost
       coll sits one cascode Vgs under cas; with en low xcasoff takes cas to
       gnd and xcollp, gated by enb, holds coll at gnd. bias_start,
       supply_sag and hold_lo run at ngspice's default gmin, so every hold
       state rests on the circuits.
     - bias_start (start_up_vce, at most 1.4 V) and hold_lo (hold_lo_vce)
       in signoff/bias.toml at the default gmin: 1.39 V (ff_cold) and 1.29 V (ff_hot, +3 dB skew, power-down),
       CI run on commit 18c63e5: met.
   * - X2
     - Start-up was safe by the ratio of two RC charge times: 1.44 V at
       ff_hot after a 2 ns ramp, and a 1 ns ramp was not run.
     - serious
     - The cores are held off by states that follow the supply at any ramp
       rate: holdb is coupled to vdd by 0.2 pF (xcholdb), and each core's
       enb by its own 0.2 pF (xcenb), so en_core and the cores' enables stay
       low through the ramp. The timer trips near one NMOS threshold (xthn
       4 um against xthp 1 um). The taps' decoupling is split between gnd
       and vdd in their static ratio, so the taps rise with the supply.
     - supply_sag ramps the supply in 1 ns and bias_start in 2 and 20 ns,
       each with the row at 1.4 V: the 1 ns ramp reads 1.37 V (ff_cold), the whole
       of bias_start 1.39 V (ff_cold) (CI run on commit 18c63e5): met.
   * - X3
     - A supply dip with en high did not reset the timer: with the LO at
       +1 dBm at ff_hot a quad reached 1.81 V after a 30 ns dip to 60
       percent, and 2.02 V when the supply came back in 2 ns after 100 ns
       off.
     - serious
     - The taps follow fast supply steps in their static ratio (each tap's
       capacitor split to gnd and vdd, about 0.57 of it to vdd), so a sag of
       any depth that returns in 1 ns finds the taps near their level when
       the collectors return. The timer, tripping near one threshold, stays
       run out through any sag that keeps tmr above it, and when the supply
       falls below tmr, xtdis and xptmr's drain diode discharge it, so a
       loss of supply restarts the cores in order. en is filtered (a 0.5/2
       um PMOS into enb's capacitance) so that a 5 ns glitch does not reach
       the timer.
     - supply_sag (supply_sag_vce, at most 1.4 V): sags to 2.1, 1.9, 1.6,
       1.2 and 0 V for 200 ns with 1 ns returns and a 5 ns en glitch, LO
       off, at every corner: 1.37 V worst (ff_cold, in the 1 ns ramp), and 1.24 V over the sags themselves (ff_cold, the sag to 1.2 V) (CI run on commit 18c63e5): met. With the LO at +1 dBm,
       runs/start_lo.md (make start-lo): 1.32 V worst over the sags and ramp (ff_hot, the 1 ns ramp), 1.28 V over the sags themselves (ff_hot, the sag to 1.2 V), at the five corners, commit fb4807f.
   * - X5
     - The power-down figures were read 290 ns after en fell, while the
       taps still drained, and the bench called that state settled.
     - minor
     - en falls a second time at 1200 ns, with the reference off, and the
       power-down current is read 690 to 790 ns after it. The row's text
       says that the current still falls there, and the bench prints how
       much it moved over the 100 ns before (pd_current_drift_ua), so the
       figure reads high of the settled one.
     - bias_start, power_down_current: 0.63 uA worst (ss_hot), with 0.38 uA more in the
       100 ns before (CI run on commit 18c63e5): met.
   * - X6
     - extra_power was read from the cascode-gate stack alone, not from all
       that the start-up and power-down circuits add.
     - minor
     - extra_power is the supply times the sum of the drain currents of the
       supply-side device of every branch that the start-up and power-down
       circuits add: each gate's PMOS, every hold, switch and pull-up, and
       the stack's PMOS. The merged netlists name each MOS after its
       schematic device (layout/merge_fingers.py), so the bench probes the
       same names on the schematic and on the drawn cells, and the
       measurement fails when a device is missing from the run's netlist.
       It is read 190 to 290 ns after power-up, while the timer still
       charges (about 6 uA), so it reads high of the settled figure.
     - bias_start, extra_power: 0.041 mW worst (ff_cold), 0.034 mW at tt, against 0.008 to 0.022 mW for the stack alone (CI run on commit 18c63e5): met. Tests in
       tests/test_bias_start.py and tests/test_merge_fingers.py.
   * - T1
     - A sag that stays above a brown-out level breaks the rule on its
       return: at ff_hot a sag to 1.9 V for 100 ns with a 2 ns return gave
       1.51 V, because the taps follow the sag through the divider in about
       32 ns and need about 19 ns to come back.
     - serious
     - As X3: the taps follow fast supply steps in their static ratio; no
       brown-out level is used.
     - supply_sag at every corner, sags to 2.1 and 1.9 V among them: the sags to 2.1 and 1.9 V read at most 1.11 V (ff_hot), and every sag at most 1.24 V (ff_cold, 1.2 V)
       (CI run on commit 18c63e5): met.
   * - T2
     - With the LO running and no CB current, the quads rectify the LO onto
       their emitter nodes, which only gmin discharged: 1.346 V at ff_hot in
       power-down at 0.1 nS, near 1.50 V at 1 pS.
     - serious
     - Each quad emitter node has a sink, a 0.5/25 um NMOS on tailp and
       tailn, gated by a node (hold) that a 0.5/50 um PMOS raises while vb
       is down and a 1/1 um NMOS on vb holds low while the CB units run. The
       sinks are on in both hold states and off while the macro runs: sinks
       that were always on moved the I/Q phase error from 0.22 to 0.96
       degrees at tt (Design failures, "Emitter-node sinks that moved the I/Q phase").
     - hold_lo (hold_lo_vce, at most 1.4 V) at ff_cold and ff_hot, +1 dBm,
       3 dB of loss on either port, default gmin: 1.29 V (ff_hot, +3 dB skew, power-down), and the last 20
       ns of power-down 0.69 to 0.73 V (CI run on commit 18c63e5): met.
   * - T3
     - The plan's own run costs exceed its CI budget: 367 to 412
       CPU-minutes (120 conv runs at 100 s, 5 wake runs at 9 to 18 minutes,
       10 bias_start runs at 5 minutes, 6 model runs at 12 minutes), and
       about 140 minutes on a 2-core machine even with conv halved.
     - serious
     - bias_start runs once, in signoff/bias.toml, with its own rows; the
       three configurations run side by side; the wake rows come first
       among the project's own; `.ci/run` prints its wall and CPU time.
       Every drawn cell signs off on its merged netlist
       (layout/merge_fingers.py: parallel MOS fingers merged, each HBT's
       thermal node given a starting guess, which mended the operating
       points that failed at ss_hot). The reference trim is one operating
       point; wake runs at 10 ps and reltol 1e-3, the model's switching and
       two-tone runs at 6 ps, each chosen by a recorded convergence run.
       conv stays on the default solver: KLU failed every nominal conv run
       at ff_cold on the merged netlists. Met; the aim of 150 CPU-minutes
       and 20 minutes is not.
     - runs/extraction_merge.md, runs/wake_timestep.md and
       runs/model_timestep.md, each made by its make target; tests of the
       merge in tests/test_merge_fingers.py. CI on commit 61bc8a0: 1589 s
       of wall time and 174.5 CPU-minutes on 8 cores, about 87 minutes on
       2 cores, all three configurations SIGNOFF PASS. With the three
       hold-state benches added (bias_start, supply_sag and hold_lo in
       signoff/bias.toml), CI on commit 18c63e5: 1558 s and 164.7
       CPU-minutes, about 82 minutes on 2 cores, all three SIGNOFF PASS;
       on commit 817a7aa, alone on the machine, 1350 s and 150.1
       CPU-minutes.
   * - T4
     - The hold states with the LO on at every corner and both skews are
       too costly for CI: at least 20 runs of about 15 CPU-minutes.
     - minor
     - hold_lo runs in CI at ff_cold and ff_hot, where the voltages are
       highest, in a 130 ns window: 50 ns with the reference lost and 70 ns
       of power-down, in which the power-down hold settles. The reference
       lost state still rises when en falls at 60 ns; the five corners, both
       skews and a 600 ns window (300 ns in each hold state), and the sags
       with the LO on, are the record made by `make start-lo`.
     - runs/start_lo.md (make start-lo, commit fb4807f): at the five corners with both skews the reference-lost state reads at most 1.315 V (ff_cold, +3 dB, 254 ns in) and 1.31 V over its last 20 ns at ff_hot, power-down at most 1.305 V (ff_hot, as en falls) and 0.33 to 0.62 V over its last 20 ns, and the sags with the LO on at most 1.316 V (ff_hot, the 1 ns ramp): every state under 1.4 V, made.
   * - en pulse
     - A 15 ns en low pulse restarted the cores before the taps: a quad at
       1.76 V (ff_hot, +1 dBm).
     - serious
     - Timer held empty while the cores are off and vb is up.
     - Rows en_pulse_vce, en_pulse_lo_vce, CI: met.
