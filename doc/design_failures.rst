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

IF phase that follows the LO amplitude
--------------------------------------

The schematic converter met the phase row at every corner, but each channel's
IF phase moved with its own LO amplitude: by 22.6 degrees from 180 to 670 mV
at ss_hot, 3.1 degrees between the two quads' amplitudes at -4 dBm with 3 dB
of skew. Under mismatch at the 105 C crossings the phase error reached
3.15 degrees. Quasi-saturation of the quads at low supply was the first
suspect, but moving the center tap 150 mV lower made the phase move more, and
a 2.7 V supply helped by only a tenth (runs/lo_law.md).

Two causes were found by one-variable runs on the quad pair. The 400 ohm base
stoppers were a third of it. The rest is the capacitance on the quads'
emitter nodes, which swing at twice the LO by about half its amplitude and so
take a current at twice the LO out of the quad's tail; 15 fF of wiring there
gave four times the movement of none. The stoppers were removed and the quads'
common mode is now damped by 100 ohm in each center-tap feed. The CB units run
at 1.4 iref, with their degeneration raised to 357 ohm to keep the match, and
the layout keeps each emitter node near 12.5 fF. The movement from 180 to
670 mV at ss_hot fell to 8.3 degrees on the extracted core (runs/lo_law.md).

Two-unit quads at the old current
---------------------------------

Building each quad device from two Nx=1 units halves its emitter resistance,
which cut the I/Q gain difference at -7 dBm by about 0.25 dB at 105 C. At the
CB units' old current of one iref it also added junction capacitance to the
emitter node, and the phase error at ss with res wcs and cap bcs, 105 C,
-4 dBm and 3 dB of loss on the I port rose to 3.60 degrees, past the 3 degree
limit. Raising the CB current to 1.4 iref brought that case to 1.63 degrees
on the schematic with estimated wire loads.

CB current probes lost on the extracted core
--------------------------------------------

The ifbw, ifloop, noise and conv benches read the CB current from a device
probe on one CB unit. In the extracted core the unit is renamed in the flat
netlist, so every bench on the drawn core failed to write its results. The
benches now read the current of the inductor that returns the rfp side to
gnd (the bench's return in the held-switched benches, the balun's shorted end
in conv) and divide it by the twelve CB units on that side. The save list of
HBT terminals names each node of the drawn core both ways, as in the
schematic and as in the extracted netlist.

Conv time step chosen at one LO level
-------------------------------------

The first convergence run covered only -7 dBm LO, where every step up to 6 ps
stayed within 0.05 dB of a 1 ps run, and the bench moved to 6 ps. A CI run
then showed the phase error at +1 dBm growing from about 4 to 6 degrees at
typical. At +1 dBm the Q gain moves by 0.076 dB already at 3 ps, because the
faster LO edges need finer steps. The convergence run now covers -7, -4 and
+1 dBm. On the schematic it chose 2 ps, the largest step within 0.05 dB at
all three. After the repairs of the quad's common mode the run was made again
at tt and ss_hot on the extracted core, and 3 ps stays within 0.02 dB of 1 ps
there, so the bench now uses 3 ps (runs/conv_timestep.md).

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

Two-tone levels fixed in dBm
----------------------------

The first model bench ran its two tones at -30 and -20 dBm. With the model's
intercept near +4 dBm, IM3 at -30 dBm sat 67 dB under the tones, and the
IM3 slope between the two levels read 2.91 to 3.09 dB/dB at tt, close to the
simulator's floor. A circuit with a low intercept would instead have been
driven into compression, which fails the slope check. The bench now predicts
the intercept from the characterised cubic and the RF source's gain to the
emitters, and runs the tones 25 and 17 dB below it. IM3 then sits 34 to
50 dB under the tones, and the slopes read 2.99 to 3.02 dB/dB at the five
corners.

IF gain resistor ten times too long is not a model fault
--------------------------------------------------------

The IF gain resistor written ten times too long was tried first as the
planted fault that moves a figure of the model. With 11 kohm the IF path no
longer has one pole, and the characterisation stops with the one-pole fit
0.83 dB off the held AC response up to 1 GHz (tt, schematic). The model row
then fails for want of a model, not through a figure. A hand estimate puts the
model's intercept with that fault near -12 dBm, still above the
specification's -20 dBm, because the output stage's cubic grows with the
square of the gain while the input pair's stays. The planted fault is now the
center-tap decoupling placed on the quad side of the feed resistor, which
the model, characterised with the LO forced at the pins, cannot follow. The
quads then oscillate in common mode, the transistor converter loses 5.4 dB
on the weak channel at tt, and model_gain_agreement fails.

Model phase term fixed at one LO amplitude
------------------------------------------

The first model held each channel's IF phase term at its value with 250 mV
of LO at the pins. Its phase error then hardly moved with LO power, and it
read 0.89 degree at ss_hot, -4 dBm, where the extracted core reads 0.25, and
0.89 at +1 dBm against 4.57. Each transistor channel's IF phase moves with
its own LO amplitude, so the two quads' unequal drive is itself a phase
error. The characterisation now fits the phase term of all five LO runs by a
parabola in the amplitude (within 0.04 degree at the five corners), and the
model reads its LO amplitude from a 1 ns mean-square detector. The model's
phase error at -4 dBm is now within 0.21 degree of the extracted core's at
every corner (model bench, last CI run).

Voltage-dependent all-pass in the model
---------------------------------------

The phase term was first a first-order all-pass on the LO whose time
constant followed the LO amplitude. With the time constant a function of a
node voltage in front of ddt(), the converter with the model stopped with
"timestep too small" in its first picosecond at every corner, although a
lone model instance ran. The all-pass now has a fixed time constant, 90
degrees at 5.76 GHz, and the phase term mixes the LO with that quadrature
copy by its cosine and sine, which involves no reactive term that depends
on a voltage.

Base bias released before the mirrors turned off
------------------------------------------------

The first power-down sank the reference and pulled vb down as soon as en fell,
while the cores' mirrors were still released. With their CB current gone and
their mirrors still on, the quad collectors rose to the PMOS diode's
zero-current level while the tails stayed up, and the quads read 1.57 V at
ff_cold for a few ns after en fell (schematic, first start-up deck in a
scratch folder). The cores must be off before their current goes. The
reference is now sunk only once holdb has risen, through two NMOS in series
(one on enb, one on holdb), and vb falls through a weak hold, so the mirrors
are off within a few ns and vb takes tens of ns.

Mirror gates pulled up through the diode connection
---------------------------------------------------

With the reference removed and en still high the quads carry no current and
their collectors sit at the PMOS diode's zero-current level. When en then fell,
the gate pull-up in each core turned on before the diode-connection switch had
opened, lifted d through it, and the quads read 1.51 V at ff_cold. The pull-up
now takes its gate from enl, the enable delayed by two inverters, so the
diode connection is open before the gates rise. The same case reads 1.41 V
after the change (schematic, ff_cold).

Start-up timer released by a slow inverter
------------------------------------------

During a 2 ns supply ramp with en tied high, holdb lagged the supply because
the first inverter after the timer had a weak PMOS (0.5 by 2 um, chosen to
limit the crowbar current while the timer node rises slowly). en_core then
followed the supply for about 10 ns, the cores ran before the taps were up,
and the quads reached 1.94 V at ff_hot. The PMOS of that inverter is now 2 by
0.5 um, so holdb follows the ramp, and the long NMOS alone limits the
crossing current. The timer's delay grew by the higher threshold, which the
timer capacitor absorbs.

Center taps approaching their level through the divider
-------------------------------------------------------

While the taps charge, the NMOS sink pulls the tap node below its divider
level, because the diodes carry no current yet. Once the diodes conduct, each
tap can only follow the tap node, and the tap node moves with the divider's
7 kohm against about 4.4 pF, a 32 ns time constant. That tail, not the tap
current, held the cores' release back to 95 to 115 ns after en rose, with
the base bias still to come. A quarter-value divider is now
switched in parallel until en_core rises. It costs current only during the
wake-up and brings the taps to their level about 25 ns after en rises.

Cascode gate of two Vbe starves the copy when hot
-------------------------------------------------

The first NMOS cascode in place of the copy's drop resistor took its gate
from two stacked diodes. At ss_hot that gate sat at 1.21 V, the copy's
collector at 0.30 V, and the copy saturated. It drew extra base current from
the reference node, and the CB units fell to 115 uA, 1.15 times the reference
against 1.40 at tt. One of the two diodes is now a diode-connected sg13_hv
PMOS, whose threshold tracks the cascode's own, and the copy keeps 0.4 V or
more at every corner.

Convergence at the corner of a 2 ns ramp
----------------------------------------

The start-up bench stopped with "timestep too small" at the end of the 2 ns
supply ramp at ff_cold, in the follower of the I core, as the ramp's corner
met the cores' first response. The ramp now has rounded ends (5 and 95
percent of the supply 0.2 ns from each end), as a regulator's output has.

Core enable rising with a 2 ns supply ramp
------------------------------------------

With both cores drawn and extracted, the start-up bench read 1.56 V on the
quads of both channels at ff_hot, 0.9 ns after the end of the 2 ns supply
ramp (bias_vce in the bias sign-off, first CI run of this release). holdb
still lagged the ramp by about 1 V, so en_core's inverter let en_core rise to
0.76 V. The cores' own enable inverters, loaded by the wide diode switch and
the long holds, then lagged too: the mirror gates were neither pulled up nor
cut from the diode node, the mirrors ran with no tail current, and d and o
rose to about 1.6 V over tails near 0.08 V. One run for each change on the
ff_hot deck: the holdb PMOS at 8 um gave 1.44 V, with en_core's NMOS at 4 um
as well 1.36 V, at 12 or 8 um no better than 1.34 V; each core's enable PMOS
at 8 um alone gave 1.25 V. The 8 and 4 um pair went into the second CI run,
where the operating point then failed at four of the ten mismatch samples
at ss_hot and at tt in the AC benches; with en_core's NMOS back at 1 um
every one of those samples converged. The holdb PMOS is now 8 um and
en_core's NMOS 1 um, and the quads read 1.44 V at ff_hot (CI run on commit
5b36c7b). The cores' inverters were left, because the change
would have meant drawing iq_core again.

Enable edge of 1 ns at ss_hot
-----------------------------

The start-up bench stopped with "timestep too small" 13 ns after en fell at
ss_hot, in the Q core's follower, whose collector is pulled down while its
base is still high (last CI run before this change). An enable edge of 2 ns,
as from a CMOS driver through the bench's 1 kohm, runs at every corner; so
did a tighter abstol with the 1 ns edge. The bench uses 2 ns edges.

Simulation time of the drawn bias
---------------------------------

With bias drawn, every MOS finger is its own PSP instance: 188 MOS in the
converter against 83 before, and a conv run took 97 s against 46 s on one
thread at tt. CI took 88 minutes. KLU, in place of ngspice's default sparse
solver, takes the transient to the same time points, iterations and figures
(tt, -4 dBm, all printed digits equal) in 66 s, and the start-up bench from
about 180 s to 27 s. But KLU's operating point failed at six of the ten
mismatch samples at tt, at the model's 100 mV switching run at ss_hot, in
the AC benches and in the start-up bench at ff_hot, and a 1 Tohm shunt on
every node mended only some of these. Every bench is back on the default
solver. The conv step went from 3 to 4 ps,
inside the 0.05 dB that it is chosen by (runs/conv_timestep.md). The model
bench also ran its five switching runs one after the other; they and its
two two-tone runs now run side by side, 135 s of wall time a corner against
357 s.

Operating point at mismatch samples
-----------------------------------

With bias drawn, the operating point failed (gmin and source stepping, then
the transient start, all failed with NaN on every node) at three to six of
the ten mismatch samples at ss_hot or tt, and in the AC benches at tt after
the reference trim moved the source to 104 uA; which samples failed moved
with the solver and with small changes to the drawn bias. Guesses for the
replica, cascode gate and center taps at their running levels mended the AC
benches. A gmin of 0.1 nS in place of 1 pS mended every failing sample and
the model's switching run at ss_hot, and it is used in every transient bench
and in the model's characterisation.

CB reference fault on a schematic no longer simulated
-----------------------------------------------------

The planted fault cb_reference wrote the reference device in ip/bias.sp with
ten emitters. Once bias was drawn, the converter runs on bias's extracted
netlist, which the patch did not touch, so the fault changed nothing and was
not caught (CI run on commit d25fe83). The kit draws npn13G2 as a fixed
one-emitter cell, so the fault is now the reference degeneration written and
drawn 0.5 um long in place of 5.1 um, rebuilt with `make layout`, and
iq_phase catches it (8.1 degrees at ss_cold, CI run on commit 5b36c7b).

Merged fingers that lost their gate count
-----------------------------------------

The first merged netlists wrote each group of parallel fingers as one device
with the summed width and ng = 1. The kit's PSP model takes each finger's
width as w / ng, and with it the gate resistance, so the PMOS mirror's six
12.5 um fingers became one 75 um finger with 36 times their gate resistance.
At ss_hot the held IF response fell by 2.2 dB at 1 GHz and 0.15 dB at 200 MHz,
and the model bench stopped because one pole no longer fitted it (1.18 dB up
to 1 GHz). The merged device now carries ng equal to its number of fingers,
and the held response at 1 GHz is within 0.22 dB of the split netlist and
within 0.01 dB at 200 MHz.

Merged netlists that failed the operating point at ss_hot
---------------------------------------------------------

With both drawn cells signed off on their merged netlists, a whole `make check`
on the working tree before commit 1a390f7 took 1338 s of wall time and
9014 s of user and 81 s of system CPU time on 8 cores, against about 4200 s
of wall time for CI on split netlists. Every row was met except the two
mismatch rows at ss_hot. Mismatch samples 2, 5, 6, 7 and 8 at ss_hot failed
their operating point at both LO levels and both skews (20 of the 40 runs),
and the if_pole_cap fault's ifbw run at ss_hot failed it too, so that fault
was not caught. The nominal ss_hot runs and every tt sample converged.

Merging reorders the matrix and changes the mismatch draw of every device,
since the draws follow the instance list. The failing samples converged on
the split netlists, and with the merged iq_core and Magic's bias four of six
tried samples still failed, so the merged core is the part that matters.
Each failure ends with gmin stepping, source stepping and the transient
start all failing at a quad device. A 1 Tohm shunt on every node, gmin of
0.01, 0.03, 0.3 and 1 nS, more gmin or source steps, more iterations,
guesses for the quad tails and the mirror nodes, a guess or a clamp at the
iref pin, the shorted dummies left out, and a transient start of 0.3 to
1 us each left between two and six of the six samples failing. A transient
start with the supplies ramped converged on all six, but to a state with no
current at the iref pin, which is not the running state. On the merged
netlist the model's held DC sweep, which starts at -60 mV, also failed its
first point and left a guess that failed the analyses after it; sweeping
outward from zero mended that, but the change was withdrawn with the merged
netlists.

The cause was the kit's HBT self-heating. Every failing log begins with
ngspice's "The temperature limiting function received NaN": from the
solver's default guess a Newton step sends an HBT's thermal node, which
carries its temperature rise, to NaN, and the NaN then spoils gmin
stepping, source stepping and the transient start alike. The same sample
at ss_hot converged in one second with selft=0 on every HBT (not a fix: it
drops a physical effect from the sign-off), and in four seconds with a
nodeset of zero rise on each HBT's thermal node, self-heating on. Which
samples failed followed the draws of the HBT areas (10 percent sigma in the
kit): with the MOS draws removed, sample 2 still failed, and with the HBT
or the resistor draws removed it converged. Merging moves every later draw,
so other samples met the NaN.

layout/merge_fingers.py now writes that nodeset, one per HBT, inside each
subcircuit of the merged netlist, and every configuration signs off on the
merged netlists. With it all ten mismatch samples at ss_hot converged at
-7 dBm, and an operating-point deck converged at all fifty samples of the
five corners.

KLayout runs that raced
-----------------------

In the CI run on commit 1a390f7 the if_pole_cap fault's build failed with
FileNotFoundError on /tmp/bondpad_code_pre.py, a file that the kit's PCell
library writes and reads back each time KLayout loads it. With the three
configurations running side by side, the fault copies of the converter and
of iq_core ran `make layout` at the same time, and one KLayout removed the
file while another read it. A failed fault build is no catch, so the
converter's sign-off failed although every row was met. The layout target
now runs each KLayout under flock on one lock file in /tmp, so the drawings
of every copy run one at a time.

Repeated operating points of the reference trim
-----------------------------------------------

With the thermal guesses in, the first `make check` on merged netlists
failed the IF bandwidth and noise runs at ff_cold: the trim's first two
operating points converged, and the third, with the source moved by a few
nA, failed (NaN again, then every fallback). Each operating point starts
again from the guesses, and whether Newton's path reaches the solution
changes with such small moves. The benches now need one operating point:
the reference source gives 100 uA plus what its own 200 kohm takes at the
operating point, through a hold of 1 Gohm into 1 mF that keeps that current
fixed in the transient and AC runs, so the source is still a fixed current
beside its 200 kohm. The failing ff_cold runs then converged, as did the
operating point at all fifty mismatch samples of the five corners. KLU
still failed one of the fifty (ff_cold, sample 3). The conv bench alone was
put on KLU, since its mismatch runs are at tt and ss_hot, where KLU
converged at every sample, and it ran in 34 CPU seconds against 58 with
the same figures; but in the CI run on commit 334ae55 all six nominal conv
runs at ff_cold, and the model bench's transistor run there, failed their
operating point on KLU, and cb_reference could catch nothing. conv is back
on the default solver, on which those runs converge. The start-up bench
keeps its trim by reset, whose repeated operating points have not failed.


A 1 ns supply ramp that lifted the quad collectors
--------------------------------------------------

A 1 ns supply ramp at ff_hot put 1.55 V across a quad, against 1.43 V for the
2 ns ramp. Each core's enb is driven by a 2 um PMOS into the 60 um mirror
switch and the holds, so it lags the supply; the switch then closes the
mirror's diode connection and the mirror lifts d and o to vdd less one Vsg
while the taps are still at gnd. A 0.2 pF capacitor from each core's enb to
vdd, and one from holdb to vdd in bias, make both follow a ramp of any speed;
the 1 ns ramp then reads 1.29 V at ff_hot (scratch runs on the extracted
cells, supply_sag bench). A capacitor from en_core to gnd was tried beside
them and dropped: it slowed en_core's fall at power-down, and the quads read
1.44 V as the cores turned off.

A hold on the copy's collector that coupled the ramp in
-------------------------------------------------------

The first hold on coll was a 0.5 by 50 um NMOS with its gate on vdd, about
1 uA. Its 25 um2 of gate coupled a 1 ns supply ramp into coll, which reached
1.76 V, and the copy read 1.69 V. The hold is now two 0.5 by 20 um NMOS with
their gates on cas (reference lost) and enb (power-down), and cas itself is
pulled to gnd with en low, so the cascode is off in power-down.

Supply sags that restarted the cores with the taps drained
----------------------------------------------------------

Sags to 1.6 and 1.2 V for 200 ns with 1 ns returns put 1.61 and 1.70 V
across a quad at ff_hot, and a full loss 1.99 V. Two faults added up. The
taps follow a sag through the divider and return at 35 uA into 1.9 pF while
the collectors return with vdd. And the timer, charged to the sagged supply,
sat more than one PMOS threshold under the returning vdd, so its inverter
briefly raised holdb: the cores turned off while vb was still up, the CB
current drained the taps through the saturated quads, and the timer, already
half charged, released the cores again about 20 ns later with the taps near
1 V. The taps' decoupling is now split between gnd and vdd in their static
ratio (0.57), so the taps follow a fast supply step, and the timer trips at
one NMOS threshold above gnd (a weak PMOS against a strong NMOS) with twice
its capacitor, so a sag that leaves tmr above a threshold does not restart
it. Every sag then reads 1.11 V at ff_hot.

An en glitch that restarted the cores early
-------------------------------------------

With the timer tripping near one threshold, a 5 ns en pulse read 1.52 V:
the pulse emptied the timer, holdb rose only after en had returned, and
the cores turned off with vb still up, which drained the taps; the timer
then ran out before the taps were back. enb in bias now rises through a
0.5 by 2 um PMOS, so a 5 ns pulse does not reach the timer, and it falls
at once when en rises, so wake-up is not delayed. The glitch reads 1.12 V.

Taps that fell under running mirrors at power-down
--------------------------------------------------

With stronger tap holds, power-down read 1.45 to 1.52 V at ff_hot: en
switched off the divider and the replica at once, while the cores turned off
only after the timer, holdb and en_core had followed, so the quad bases fell
while the mirrors still held d and o up. The divider, the replica switch and
the tap holds now switch on don, the OR of en (after its filter) and en_core:
at power-down they wait until the cores are off, and at wake-up they start
with en. Power-down then reads 1.33 V from running and 1.38 V from the
reference-lost state.

Emitter-node sinks that moved the I/Q phase
-------------------------------------------

The first emitter-node sinks, 0.5 by 25 um NMOS with their gates on vdd,
held the hold states but moved the running I/Q phase error at -4 dBm from
0.22 to 0.96 degree at tt and to 2.0 degrees at ff_cold with +1 dBm and the
loss on the Q port, and cost 0.1 dB of gain. Their gate sits over an
inverted channel tied to the emitter node, about 14 fF each, and capacitance
on that node turns LO amplitude into IF phase. The sinks now take their
gate from a node that is high only while vb is down (a 1 uA pull-up against
an NMOS on vb), which covers both hold states, and they are off while the
core runs: the phase error is back to 0.23 degree at tt. A
reference-loss detector in bias that would have turned the cores off was
tried first; sensed from the replica it never fired, because the replica
also feeds the divider, and sensed from the iref node the cores stayed off
after en rose at ff_cold, which was not traced further.

Records that lost the merged netlists
-------------------------------------

The first run of the five-corner record of the hold states and sags with
the LO on failed at once at every corner: the record scripts build their
sign-off file from signoff/wasiq.toml's library, cells, models and spice
tables, but not its vars table, which names the merged netlists that every
configuration signs off on, so signoff found no file for iq_core. Its next
try failed the check that the cells are the extracted core, which read only
the one comment line above iq_core, where signoff now writes its own. The
record scripts now keep the vars table, and the check reads every comment
line just above the subcircuit.

An en pulse that restarted the cores before the taps
----------------------------------------------------

An en low pulse of 14 to 17.5 ns, too long for the en filter and too short
for a full power-down, took a Q quad to 1.76 V at ff_hot with the LO at
+1 dBm (1.61 V with it off). The pulse only partly emptied the timer, and
the cores turned off after en had returned. vb then stayed up for some
40 ns, and the CB units drew the taps from 1.47 to 0.87 V through the
saturated quads, while the timer ran out from its residual charge. The
mirrors took the quad collectors up with the taps still low. The timer is
now held empty while the cores are off and vb is up, by a stack on tmr
gated by vb and by coff, so it counts the taps' whole charge time from the
moment vb is down. The first form of that stack was gated by holdb, which
gave the operating point a second solution, with the timer half charged and
vb part way up, and the benches started there at ss_hot and ff_hot. coff is
an inverter on en_core that rises only once en_core is under one threshold,
where xvbp can no longer hold vb up, so no steady state holds the timer.
