wasiq conversion gain, I/Q balance, device voltages and power

.include ../ip/wasiq.sp
.include ../ip/iq_core.sp
.include ../ip/mixer_core.sp
.include ../ip/bias.sp
.include ../ip/rf_balun.sp
.include ../ip/lo_coupler.sp
.include ../ip/lo_transformer.sp
.include hbt_nodes.inc

.param plo=-4
.param lo_skew_db=3
.param prf=-40

* open-circuit amplitudes of the 50 ohm sources
.param rf_amplitude={sqrt(8*50*1e-3*10**(prf/10))}
.param lo_amplitude={sqrt(8*50*1e-3*10**(plo/10))}

* supply, enable and reference
* The reference is drawn from vdd, so the supply current already counts it.
vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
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
* The default sparse solver: KLU reaches the same figures in about 60
* percent of the CPU time, but its operating point failed at ff_cold
* (Design failures, "Repeated operating points of the reference trim").
.options method=gear reltol=1e-4 gmin=1e-10
* The operating point starts from the running state: the start-up timer's
* node is otherwise left to the solver, which can fail to find it. The
* replica, cascode and center-tap guesses, near their running levels, keep
* gmin stepping off paths on which it failed at some corners and samples.
.nodeset v(xdut.xbias.tmr)={vdd} v(xdut.en_core)={vdd} v(xdut.xbias.holdb)=0
.nodeset v(xdut.xbias.replica)={0.64*vdd} v(xdut.xbias.cas)={0.68*vdd} v(xdut.vlo_i)={0.57*vdd} v(xdut.vlo_q)={0.57*vdd}
* A 4 ps step holds each channel's gain and the I/Q gain difference within
* 0.05 dB of a 1 ps step at tt and ss_hot (runs/conv_timestep.md).
.tran 4p 55n 0 4p

.save v(rf_open) v(lo_open) v(vdd) i(vsupply) v(if_i) v(if_q) i(vref_pin)
.save v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_qp) v(xdut.lo_qn)
* CB current of the rfp side, which returns through the balun's shorted end
.save i(l.xdut.xbal.lb2)

.control
set filetype=binary
run
write conv.raw
.endc

.end
