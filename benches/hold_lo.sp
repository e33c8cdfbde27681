wasiq hold states with the LO running: reference lost, then power-down

.include ../ip/wasiq.sp
.include ../ip/iq_core.sp
.include ../ip/mixer_core.sp
.include ../ip/bias.sp
.include ../ip/rf_balun.sp
.include ../ip/lo_coupler.sp
.include ../ip/lo_transformer.sp
.include hbt_nodes.inc

.param plo=1
.param lo_skew_db=3
.param lo_amplitude={sqrt(8*50*1e-3*10**(plo/10))}

* supply, enable and reference
* The macro starts running. The reference is lost at 10 ns with en high, and
* en falls at 60 ns with the reference still off. The source's current is
* trimmed to 100 uA at the pin at the operating point, as in the conv bench.
vsupply vdd 0 {vdd}
ven en_drive 0 dc {vdd} pwl(0 {vdd} 60n {vdd} 62n 0)
ren en_drive en 1k
biref_source vdd iref_out i = (100u + v(iref_hold)/200k) * (1 - min(max((time - 10n)/1n, 0), 1))
rref_hold iref_out iref_hold 1g
cref_hold iref_hold 0 1m
rref_source iref_out 0 200k
vref_pin iref_out iref 0

* RF port terminated, no drive
rrf rf 0 50

* LO at 5.76 GHz, ramped in over 5 ns
blo lo_open 0 v = lo_amplitude*sin(2*pi*5.76e9*time)*min(time/5e-9, 1)
rlo lo_open lo 50

xdut rf lo if_i if_q iref en vdd 0 wasiq loss_cpl_db={max(lo_skew_db, 0)} loss_thru_db={max(-lo_skew_db, 0)}

* IF loads
cload_i if_i 0 1p
rload_i if_i 0 5k
cload_q if_q 0 1p
rload_q if_q 0 5k

* ngspice's default gmin (1 pS): the emitter-node sinks, not the simulator's
* conductance to gnd, must discharge what the quads rectify.
* KLU read every figure within 0.1 mV of the default solver at both corners
* and skews, in three quarters of the time.
.options method=gear reltol=1e-4 klu
.nodeset v(xdut.xbias.tmr)={vdd} v(xdut.en_core)={vdd} v(xdut.xbias.holdb)=0
.nodeset v(xdut.xbias.replica)={0.64*vdd} v(xdut.xbias.cas)={0.68*vdd} v(xdut.vlo_i)={0.57*vdd} v(xdut.vlo_q)={0.57*vdd}
* 10 ps is 17 points a LO cycle; the peaks it reads are the rectified levels,
* which move slowly.
.tran 10p 130n 0 10p

.save v(vdd) i(vsupply) v(en) v(xdut.en_core) i(vref_pin) v(if_i) v(if_q)
.save v(xdut.lo_ip) v(xdut.lo_in) v(xdut.lo_qp) v(xdut.lo_qn)

.control
set filetype=binary
run
write hold_lo.raw
.endc

.end
