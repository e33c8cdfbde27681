wasiq quad pair against LO amplitude, each transformer driven from its own fixed source

.include ../ip/iq_core.sp
.include ../ip/mixer_core.sp
.include ../ip/bias.sp
.include ../ip/rf_balun.sp
.include ../ip/lo_transformer.sp

* available LO power at each transformer primary, less the skew on one side
.param plo=-10
.param lo_skew_db=0
.param prf=-40

.param rf_amplitude={sqrt(8*50*1e-3*10**(prf/10))}
.param lo_i_amplitude={sqrt(8*50*1e-3*10**((plo-max(lo_skew_db, 0))/10))}
.param lo_q_amplitude={sqrt(8*50*1e-3*10**((plo-max(-lo_skew_db, 0))/10))}

* supply, enable and reference, set for exactly 100 uA at the pin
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

* RF at 5.8 GHz through the balun
vrf rf_open 0 dc 0 sin(0 {rf_amplitude} 5.8g)
rrf rf_open rf 50
xbal rf rfp rfn 0 rf_balun

* LO sources, Q lagging I by 90 degrees, ramped in over 5 ns
* Each source sees only its own transformer, so the coupler's loss and
* reflections are out of the picture and the amplitude is set directly.
bloi loi_open 0 v = lo_i_amplitude*sin(2*pi*5.76e9*time)*min(time/5e-9, 1)
bloq loq_open 0 v = -lo_q_amplitude*cos(2*pi*5.76e9*time)*min(time/5e-9, 1)
rloi loi_open loi 50
rloq loq_open loq 50
xtri loi lo_ip lo_in vlo_i 0 lo_transformer
xtrq loq lo_qp lo_qn vlo_q 0 lo_transformer

xbias iref en vb vlo_i vlo_q en_core vdd 0 bias
xcore rfp rfn vb lo_ip lo_in lo_qp lo_qn if_i if_q en_core vdd 0 iq_core

* IF loads
cload_i if_i 0 1p
rload_i if_i 0 5k
cload_q if_q 0 1p
rload_q if_q 0 5k

.options method=gear reltol=1e-4
* The operating point starts from the running state: the start-up timer's
* node is otherwise left to the solver, which can fail to find it. The
* replica, cascode and center-tap guesses, near their running levels, keep
* gmin stepping off paths on which it failed at some corners and samples.
.nodeset v(xbias.tmr)={vdd} v(en_core)={vdd} v(xbias.holdb)=0
.nodeset v(xbias.replica)={0.64*vdd} v(xbias.cas)={0.68*vdd} v(vlo_i)={0.57*vdd} v(vlo_q)={0.57*vdd}
.tran 3p 55n 0 3p

.save v(rf_open) v(loi_open) v(loq_open) v(if_i) v(if_q) i(vref_pin)
.save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)

.control
set filetype=binary
run
write lo_law.raw
.endc

.end
