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

* supply and reference
vsupply vdd 0 {vdd}
iref_source vdd iref 100u
rref_source vdd iref 200k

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

xbias iref vb vlo_i vlo_q vdd 0 bias
xcore rfp rfn vb lo_ip lo_in lo_qp lo_qn if_i if_q vdd 0 iq_core

* IF loads
cload_i if_i 0 1p
rload_i if_i 0 5k
cload_q if_q 0 1p
rload_q if_q 0 5k

.options method=gear reltol=1e-4
.tran 3p 55n 0 3p

.save v(rf_open) v(loi_open) v(loq_open) v(if_i) v(if_q)
.save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)

.control
set filetype=binary
run
write lo_law.raw
.endc

.end
