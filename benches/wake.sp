wasiq wake-up: conversion gain after the enable's rising edge

.include ../ip/wasiq.sp
.include ../ip/iq_core.sp
.include ../ip/mixer_core.sp
.include ../ip/bias.sp
.include ../ip/rf_balun.sp
.include ../ip/lo_coupler.sp
.include ../ip/lo_transformer.sp

.param plo=-4
.param lo_skew_db=3
.param prf=-40

* open-circuit amplitudes of the 50 ohm sources
.param rf_amplitude={sqrt(8*50*1e-3*10**(prf/10))}
.param lo_amplitude={sqrt(8*50*1e-3*10**(plo/10))}

* supply, enable and reference
* The macro sits in power-down until en rises at 10 ns with a 1 ns edge. The
* reference is drawn from vdd and set for exactly 100 uA at the pin at the
* operating point that the sources' DC values give.
vsupply vdd 0 {vdd}
ven en_drive 0 dc {vdd} pwl(0 0 10n 0 11n {vdd})
ren en_drive en 1k
* The source's current is 100 uA plus what its own 200 kohm takes at the
* operating point, so the pin takes exactly 100 uA there. The hold, 1 Gohm
* into 1 mF (1e6 s), keeps that current fixed through the transient and AC
* runs, where the source is a fixed current beside its 200 kohm, as one
* trimmed at the operating point is. This needs one operating point: a trim
* by repeated operating points failed at the second or third of them at some
* corners and mismatch samples.
biref_source vdd iref_out i = 100u + v(iref_hold)/200k
rref_hold iref_out iref_hold 1g
cref_hold iref_hold 0 1m
rref_source iref_out 0 200k
vref_pin iref_out iref 0

* RF at 5.8 GHz
vrf rf_open 0 dc 0 sin(0 {rf_amplitude} 5.8g)
rrf rf_open rf 50

* LO at 5.76 GHz, ramped in over 5 ns
blo lo_open 0 v = lo_amplitude*sin(2*pi*5.76e9*time)*min(time/5e-9, 1)
rlo lo_open lo 50

xdut rf lo if_i if_q iref en vdd 0 wasiq loss_cpl_db={max(lo_skew_db, 0)} loss_thru_db={max(-lo_skew_db, 0)}

* IF loads
cload_i if_i 0 1p
rload_i if_i 0 5k
cload_q if_q 0 1p
rload_q if_q 0 5k

* gmin of 0.1 nS, against the default 1 pS, lets the operating point
* converge at every corner and mismatch sample; it adds at most a few nA.
* reltol of 1e-3 here, against 1e-4 in the other benches, lets the solver
* take longer steps: the wake-up time stays within 2 ns of a 3 ps run at
* 1e-4 at tt, ss_hot and ff_cold (runs/wake_timestep.md), in about 40
* percent of its CPU time. The final gains then read 0.2 to 0.4 dB low;
* this bench judges only the time to come within 0.5 dB of them.
.options method=gear reltol=1e-3 gmin=1e-10
* The operating point starts from the running state: the start-up timer's
* node is otherwise left to the solver, which can fail to find it. The
* replica, cascode and center-tap guesses, near their running levels, keep
* gmin stepping off paths on which it failed at some corners and samples.
.nodeset v(xdut.xbias.tmr)={vdd} v(xdut.en_core)={vdd} v(xdut.xbias.holdb)=0
.nodeset v(xdut.xbias.replica)={0.64*vdd} v(xdut.xbias.cas)={0.68*vdd} v(xdut.vlo_i)={0.57*vdd} v(xdut.vlo_q)={0.57*vdd}
* The taps come down to their level for about 100 ns after the cores start,
* so the run goes on to 280 ns for the settled check.
.tran 10p 280n 0 10p

.save v(rf_open) v(en) v(xdut.en_core) v(if_i) v(if_q) i(vref_pin)

.control
set filetype=binary
run
write wake.raw
.endc

.end
