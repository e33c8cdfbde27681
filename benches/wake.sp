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
* reference is drawn from vdd and trimmed below for exactly 100 uA at the
* pin, at the operating point that the sources' DC values give.
vsupply vdd 0 {vdd}
ven en_drive 0 dc {vdd} pwl(0 0 10n 0 11n {vdd})
ren en_drive en 1k
iref_source vdd iref_out dc 100u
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
.options method=gear reltol=1e-4 gmin=1e-10
* The operating point starts from the running state: the start-up timer's
* node is otherwise left to the solver, which can fail to find it. The
* replica, cascode and center-tap guesses, near their running levels, keep
* gmin stepping off paths on which it failed at some corners and samples.
.nodeset v(xdut.xbias.tmr)={vdd} v(xdut.en_core)={vdd} v(xdut.xbias.holdb)=0
.nodeset v(xdut.xbias.replica)={0.64*vdd} v(xdut.xbias.cas)={0.68*vdd} v(xdut.vlo_i)={0.57*vdd} v(xdut.vlo_q)={0.57*vdd}
* A 6 ps step holds each gain within 0.02 dB of a 3 ps step, far inside the 0.5 dB
* that the wake-up time is judged against.
.tran 6p 240n 0 6p

.save v(rf_open) v(en) v(xdut.en_core) v(if_i) v(if_q) i(vref_pin)

.control
set filetype=binary
repeat 2
  op
  let iref_trim = @iref_source[dc] + 100u - i(vref_pin)
  alter @iref_source[dc] = $&iref_trim
end
run
write wake.raw
.endc

.end
