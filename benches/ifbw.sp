wasiq IF bandwidth with the quad held switched

.include ../ip/iq_core.sp
.include ../ip/mixer_core.sp
.include ../ip/bias.sp

.param lo_offset=0.4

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

xbias iref en vb vlo_i vlo_q en_core vdd 0 bias
xcore rfp rfn vb lo_ip lo_in lo_qp lo_qn if_i if_q en_core vdd 0 iq_core

* quad held switched by a DC offset around the LO bias
vhold_ip hold_ip vlo_i dc {lo_offset/2}
vhold_in hold_in vlo_i dc {-lo_offset/2}
vhold_qp hold_qp vlo_q dc {lo_offset/2}
vhold_qn hold_qn vlo_q dc {-lo_offset/2}
rhold_ip hold_ip lo_ip 50
rhold_in hold_in lo_in 50
rhold_qp hold_qp lo_qp 50
rhold_qn hold_qn lo_qn 50

* CB emitters returned to ground, driven AC coupled from 50 ohm
* The returns carry the balun's 2.4 ohm of DC resistance, so the CB units
* run at the current they have in the converter.
lreturn_p rfp return_p 1m
lreturn_n rfn return_n 1m
rreturn_p return_p 0 2.4
rreturn_n return_n 0 2.4
vdrive drive_p drive_n dc 0 ac 1
rdrive_p drive_p couple_p 25 noisy=0
rdrive_n drive_n couple_n 25 noisy=0
rdrive_dc drive_n 0 1g noisy=0
ccouple_p couple_p rfp 1u
ccouple_n couple_n rfn 1u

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
.save v(if_i) v(if_q) v(drive_p) v(drive_n) i(lreturn_p) i(vref_pin)

.control
set filetype=binary
op
write ifbw_op.raw
ac dec 20 1meg 10g
write ifbw.raw
.endc

.end
