rc reference case
vin in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 5n 20n)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
ac lin 5 1meg 1g
write rc_ac_binary.raw v(out) v(in)
set filetype=ascii
write rc_ac_ascii.raw v(out) v(in)
tran 1n 6n 0 1n
set filetype=binary
write rc_tran_binary.raw v(out) i(vin)
set filetype=ascii
write rc_tran_ascii.raw v(out) i(vin)
set filetype=binary
write rc_both.raw ac1.v(out) tran1.v(out)
.endc
.end
