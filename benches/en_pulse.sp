wasiq en low pulses from the filter's width to a power-down, LO off or at plo

.include ../ip/wasiq.sp
.include ../ip/iq_core.sp
.include ../ip/mixer_core.sp
.include ../ip/bias.sp
.include ../ip/rf_balun.sp
.include ../ip/lo_coupler.sp
.include ../ip/lo_transformer.sp
.include hbt_nodes.inc

.param lo_on=0
.param plo=1
.param lo_skew_db=3
.param lo_amplitude={lo_on*sqrt(8*50*1e-3*10**(plo/10))}

* en pulses
* The macro starts running. From 20 ns, en goes low once in each 300 ns slot,
* for 15, 17.5, 12.5, 20, 10, 30 and 60 ns between the half-supply points of
* its 1 ns edges, as from a CMOS driver through 1 kohm. With the LO on, each
* nanosecond costs some 50 times more, so one pulse of lo_width_ns runs, in a
* slot of 200 ns.
.param lo_width_ns=15
.param lo_width={lo_width_ns*1n}
.param slot={lo_on > 0 ? 200n : 300n}
.param w1={lo_on > 0 ? lo_width : 15n}
.param w2=17.5n w3=12.5n w4=20n w5=10n w6=30n w7=60n
.param t1=20n t2={t1+slot} t3={t1+2*slot} t4={t1+3*slot} t5={t1+4*slot} t6={t1+5*slot} t7={t1+6*slot}
.param slots={lo_on > 0 ? 1 : 7}
vsupply vdd 0 {vdd}
ven en_drive 0 dc {vdd} pwl(0 {vdd}
+ {t1} {vdd} {t1+1n} 0 {t1+w1} 0 {t1+w1+1n} {vdd}
+ {t2} {vdd} {t2+1n} 0 {t2+w2} 0 {t2+w2+1n} {vdd}
+ {t3} {vdd} {t3+1n} 0 {t3+w3} 0 {t3+w3+1n} {vdd}
+ {t4} {vdd} {t4+1n} 0 {t4+w4} 0 {t4+w4+1n} {vdd}
+ {t5} {vdd} {t5+1n} 0 {t5+w5} 0 {t5+w5+1n} {vdd}
+ {t6} {vdd} {t6+1n} 0 {t6+w6} 0 {t6+w6+1n} {vdd}
+ {t7} {vdd} {t7+1n} 0 {t7+w7} 0 {t7+w7+1n} {vdd})
ren en_drive en 1k

* reference trimmed to 100 uA at the pin at the operating point
.param iref_open=100u
iref_source vdd iref_out {iref_open}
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

* ngspice's default gmin (1 pS), as in the other hold-state benches. KLU read
* every figure within 0.1 mV of the default solver at the five corners, in a
* third of the time at ff_cold and three fifths with the LO on.
.options method=gear reltol=1e-4 klu
.nodeset v(xdut.xbias.tmr)={vdd} v(xdut.en_core)={vdd} v(xdut.xbias.holdb)=0
.nodeset v(xdut.xbias.replica)={0.64*vdd} v(xdut.xbias.cas)={0.68*vdd} v(xdut.vlo_i)={0.57*vdd} v(xdut.vlo_q)={0.57*vdd}
* 10 ps with the LO on, as in hold_lo; 2 ns with it off, as in supply_sag
.param tmax={lo_on > 0 ? 10p : 2n}
.param tstop={t1+slots*slot}
.tran 20p {tstop} 0 {tmax}

.save v(vdd) i(vsupply) v(en) v(lo) v(xdut.en_core) i(vref_pin) v(if_i) v(if_q)
.save v(xdut.vb) v(xdut.vlo_i) v(xdut.vlo_q) v(xdut.xbias.tmr) v(xdut.xbias.holdb)

.control
set filetype=binary
repeat 2
  op
  let iref_trim = @iref_source[dc] + 100u - i(vref_pin)
  alterparam iref_open = $&iref_trim
  reset
end
run
write en_pulse.raw
.endc

.end
