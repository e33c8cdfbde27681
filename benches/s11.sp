wasiq RF input match with the LO port quiet

.include ../ip/wasiq.sp
.include ../ip/iq_core.sp
.include ../ip/mixer_core.sp
.include ../ip/bias.sp
.include ../ip/rf_balun.sp
.include ../ip/lo_coupler.sp
.include ../ip/lo_transformer.sp

.param lo_skew_db=3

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

* RF port, s11 = 2 v(rf)/v(rf_open) - 1
vrf rf_open 0 dc 0 ac 1
rrf rf_open rf 50

* LO port terminated, no drive
vlo lo_open 0 dc 0
rlo lo_open lo 50

xdut rf lo if_i if_q iref en vdd 0 wasiq loss_cpl_db={max(lo_skew_db, 0)} loss_thru_db={max(-lo_skew_db, 0)}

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
.nodeset v(xdut.xbias.tmr)={vdd} v(xdut.en_core)={vdd} v(xdut.xbias.holdb)=0
.nodeset v(xdut.xbias.replica)={0.64*vdd} v(xdut.xbias.cas)={0.68*vdd} v(xdut.vlo_i)={0.57*vdd} v(xdut.vlo_q)={0.57*vdd}
.save v(rf) v(rf_open) i(vref_pin)

.control
set filetype=binary
ac lin 51 5.5g 6.0g
write s11.raw
.endc

.end
