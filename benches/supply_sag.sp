wasiq supply sags and loss with en high, a 1 ns supply ramp and an en glitch, LO off

.include ../ip/wasiq.sp
.include ../ip/iq_core.sp
.include ../ip/mixer_core.sp
.include ../ip/bias.sp
.include ../ip/rf_balun.sp
.include ../ip/lo_coupler.sp
.include ../ip/lo_transformer.sp
.include hbt_nodes.inc

* The supply comes up in 1 ns, with rounded ends. en follows the supply
* through 1 kohm, as from a CMOS gate on the same supply, except for a 5 ns
* glitch to gnd at 300 ns. From 600 ns the supply sags every 450 ns, to
* 2.1, 1.9, 1.6, 1.2 and 0 V, each for 200 ns, falling and returning in 1 ns;
* the 249 ns after each return let the macro restart before the next sag.
.param s1=2.1 s2=1.9 s3=1.6 s4=1.2 s5=0
vsupply vdd 0 dc {vdd} pwl(0 0 0.1n {0.05*vdd} 0.9n {0.95*vdd} 1n {vdd}
+ 600n {vdd} 601n {s1} 800n {s1} 801n {vdd}
+ 1050n {vdd} 1051n {s2} 1250n {s2} 1251n {vdd}
+ 1500n {vdd} 1501n {s3} 1700n {s3} 1701n {vdd}
+ 1950n {vdd} 1951n {s4} 2150n {s4} 2151n {vdd}
+ 2400n {vdd} 2401n {s5} 2600n {s5} 2601n {vdd})
ven en_drive 0 dc {vdd} pwl(0 0 0.1n {0.05*vdd} 0.9n {0.95*vdd} 1n {vdd}
+ 300n {vdd} 301n 0 305n 0 306n {vdd}
+ 600n {vdd} 601n {s1} 800n {s1} 801n {vdd}
+ 1050n {vdd} 1051n {s2} 1250n {s2} 1251n {vdd}
+ 1500n {vdd} 1501n {s3} 1700n {s3} 1701n {vdd}
+ 1950n {vdd} 1951n {s4} 2150n {s4} 2151n {vdd}
+ 2400n {vdd} 2401n {s5} 2600n {s5} 2601n {vdd})
ren en_drive en 1k

* reference from its own supply, which stays up through the sags; trimmed
* to 100 uA at the pin at the operating point, as in the start-up bench
.param iref_open=100u
vref_supply ref_supply 0 dc {vdd} pwl(0 0 0.1n {0.05*vdd} 0.9n {0.95*vdd} 1n {vdd})
iref_source ref_supply iref_out dc {iref_open} pwl(0 0 1n {iref_open})
rref_source iref_out 0 200k
vref_pin iref_out iref 0

* RF and LO ports terminated, no drive
rrf rf 0 50
rlo lo 0 50

xdut rf lo if_i if_q iref en vdd 0 wasiq

* IF loads
cload_i if_i 0 1p
rload_i if_i 0 5k
cload_q if_q 0 1p
rload_q if_q 0 5k

* ngspice's default gmin (1 pS): the sags pass through the hold states, whose
* nodes the circuits must hold, not the simulator.
.options method=gear reltol=1e-4
* The operating point starts from the running state, as in the start-up bench.
.nodeset v(xdut.xbias.tmr)={vdd} v(xdut.en_core)={vdd} v(xdut.xbias.holdb)=0
.nodeset v(xdut.xbias.replica)={0.64*vdd} v(xdut.xbias.cas)={0.68*vdd} v(xdut.vlo_i)={0.57*vdd} v(xdut.vlo_q)={0.57*vdd}
* A 1 ns ceiling on the step: at 2 ns the ff_cold run stopped on a time step too
* small as the supply came back from 1.2 V, and 0.5 ns reads within 1 mV of 1 ns.
.tran 20p 2850n 0 1n

.save v(vdd) i(vsupply) v(en) v(xdut.en_core) v(iref) i(vref_pin) v(if_i) v(if_q)

.control
set filetype=binary
repeat 2
  op
  let iref_trim = @iref_source[dc] + 100u - i(vref_pin)
  alterparam iref_open = $&iref_trim
  reset
end
run
write supply_sag.raw
.endc

.end
