wasiq start-up, enable edges, power-down and loss of the reference, LO off

.include ../ip/wasiq.sp
.include ../ip/iq_core.sp
.include ../ip/mixer_core.sp
.include ../ip/bias.sp
.include ../ip/rf_balun.sp
.include ../ip/lo_coupler.sp
.include ../ip/lo_transformer.sp
.include hbt_nodes.inc

* The supply comes up in 2 ns, with rounded ends, and the enable tied to it
* through 1 kohm. en falls at 300 ns and rises at 600 ns, each edge 2 ns
* long as from a CMOS driver. The reference is removed at 900 ns with en
* high, and en falls again at 1200 ns; the power-down current is read 690 to
* 790 ns later, while the taps still drain. The supply then falls in 20 ns at
* 2000 ns and comes back in 20 ns at 2200 ns, the reference and en with it.
* The DC values are the operating point that the reference is trimmed at.
vsupply vdd 0 dc {vdd} pwl(0 0 0.2n {0.05*vdd} 1.8n {0.95*vdd} 2n {vdd} 2000n {vdd} 2020n 0 2200n 0 2220n {vdd})
ven en_drive 0 dc {vdd} pwl(0 0 0.2n {0.05*vdd} 1.8n {0.95*vdd} 2n {vdd} 300n {vdd} 302n 0 600n 0 602n {vdd} 1200n {vdd} 1202n 0 2200n 0 2220n {vdd})
ren en_drive en 1k

* reference from its own supply, so that vsupply carries the macro alone
.param iref_open=100u
vref_supply ref_supply 0 dc {vdd} pwl(0 0 0.2n {0.05*vdd} 1.8n {0.95*vdd} 2n {vdd})
iref_source ref_supply iref_out dc {iref_open} pwl(0 0 2n {iref_open} 900n {iref_open} 901n 0 2200n 0 2220n {iref_open})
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

* ngspice's default gmin (1 pS): the hold states are held by the circuits,
* not by the simulator's conductance to gnd.
.options method=gear reltol=1e-4
* The operating point starts from the running state: the start-up timer's
* node is otherwise left to the solver, which can fail to find it. The
* replica, cascode and center-tap guesses, near their running levels, keep
* gmin stepping off paths on which it failed at some corners and samples.
.nodeset v(xdut.xbias.tmr)={vdd} v(xdut.en_core)={vdd} v(xdut.xbias.holdb)=0
.nodeset v(xdut.xbias.replica)={0.64*vdd} v(xdut.xbias.cas)={0.68*vdd} v(xdut.vlo_i)={0.57*vdd} v(xdut.vlo_q)={0.57*vdd}
* A 2 ns ceiling on the step read every figure within 4 mV and 0.1 ns of a
* 0.5 ns ceiling at ff_hot, ff_cold and ss_hot, in 60 percent of the CPU time
* (compared once while the step was chosen, not kept as a record).
.tran 20p 2500n 0 2n

.save v(vdd) i(vsupply) v(en) v(xdut.en_core) v(iref) i(vref_pin) v(if_i) v(if_q)
* cascode-gate stack, the start-up branch that stays on
.save @q.xdut.xbias.xdcn.qnpn13g2[ic]
* Drain current of the supply-side device of each branch that the start-up and
* power-down circuits add, for the extra power with en high (measure/bias_start.py
* lists them). The cores' devices are named xi.xhup in the schematic and xi_xhup
* in a drawn core's merged netlist; both are saved, and the one that the run's
* netlist holds is read.
.save @n.xdut.xbias.xpcas.nsg13_hv_pmos[ids] @n.xdut.xbias.xptmr.nsg13_hv_pmos[ids] @n.xdut.xbias.xtdis.nsg13_hv_pmos[ids]
.save @n.xdut.xbias.xthp.nsg13_hv_pmos[ids] @n.xdut.xbias.xecp.nsg13_hv_pmos[ids] @n.xdut.xbias.xinvp.nsg13_hv_pmos[ids]
.save @n.xdut.xbias.xenfp.nsg13_hv_pmos[ids] @n.xdut.xbias.xnorp1.nsg13_hv_pmos[ids] @n.xdut.xbias.xdonp.nsg13_hv_pmos[ids]
.save @n.xdut.xbias.xproff.nsg13_hv_pmos[ids] @n.xdut.xbias.xcollh.nsg13_hv_nmos[ids] @n.xdut.xbias.xcollp.nsg13_hv_nmos[ids]
.save @n.xdut.xbias.xcasoff.nsg13_hv_nmos[ids] @n.xdut.xbias.xtmrr.nsg13_hv_nmos[ids] @n.xdut.xbias.xshunt.nsg13_hv_nmos[ids]
.save @n.xdut.xbias.xvbh.nsg13_hv_nmos[ids] @n.xdut.xbias.xcth.nsg13_hv_nmos[ids] @n.xdut.xbias.xcqh.nsg13_hv_nmos[ids]
.save @n.xdut.xbias.xtaph.nsg13_hv_nmos[ids] @n.xdut.xbias.xboostt.nsg13_hv_nmos[ids] @n.xdut.xbias.xboostb.nsg13_hv_nmos[ids]
.save @n.xdut.xbias.xcoffp.nsg13_hv_pmos[ids] @n.xdut.xbias.xvbsw.nsg13_hv_nmos[ids]
.save @n.xdut.xcore.xi.xinvp.nsg13_hv_pmos[ids] @n.xdut.xcore.xi.xlatep.nsg13_hv_pmos[ids] @n.xdut.xcore.xi.xgoff.nsg13_hv_pmos[ids]
.save @n.xdut.xcore.xi.xhup.nsg13_hv_pmos[ids] @n.xdut.xcore.xi.xfup.nsg13_hv_pmos[ids] @n.xdut.xcore.xi.xhd.nsg13_hv_nmos[ids]
.save @n.xdut.xcore.xi.xho.nsg13_hv_nmos[ids] @n.xdut.xcore.xi.xsinkp.nsg13_hv_nmos[ids] @n.xdut.xcore.xi.xsinkn.nsg13_hv_nmos[ids]
.save @n.xdut.xcore.xi.xfcoff.nsg13_hv_nmos[ids] @n.xdut.xcore.xi_xinvp.nsg13_hv_pmos[ids] @n.xdut.xcore.xi_xlatep.nsg13_hv_pmos[ids]
.save @n.xdut.xcore.xi_xgoff.nsg13_hv_pmos[ids] @n.xdut.xcore.xi_xhup.nsg13_hv_pmos[ids] @n.xdut.xcore.xi_xfup.nsg13_hv_pmos[ids]
.save @n.xdut.xcore.xi_xhd.nsg13_hv_nmos[ids] @n.xdut.xcore.xi_xho.nsg13_hv_nmos[ids] @n.xdut.xcore.xi_xsinkp.nsg13_hv_nmos[ids]
.save @n.xdut.xcore.xi_xsinkn.nsg13_hv_nmos[ids] @n.xdut.xcore.xi_xfcoff.nsg13_hv_nmos[ids] @n.xdut.xcore.xq.xinvp.nsg13_hv_pmos[ids]
.save @n.xdut.xcore.xq.xlatep.nsg13_hv_pmos[ids] @n.xdut.xcore.xq.xgoff.nsg13_hv_pmos[ids] @n.xdut.xcore.xq.xhup.nsg13_hv_pmos[ids]
.save @n.xdut.xcore.xq.xfup.nsg13_hv_pmos[ids] @n.xdut.xcore.xq.xhd.nsg13_hv_nmos[ids] @n.xdut.xcore.xq.xho.nsg13_hv_nmos[ids]
.save @n.xdut.xcore.xq.xsinkp.nsg13_hv_nmos[ids] @n.xdut.xcore.xq.xsinkn.nsg13_hv_nmos[ids] @n.xdut.xcore.xq.xfcoff.nsg13_hv_nmos[ids]
.save @n.xdut.xcore.xq_xinvp.nsg13_hv_pmos[ids] @n.xdut.xcore.xq_xlatep.nsg13_hv_pmos[ids] @n.xdut.xcore.xq_xgoff.nsg13_hv_pmos[ids]
.save @n.xdut.xcore.xq_xhup.nsg13_hv_pmos[ids] @n.xdut.xcore.xq_xfup.nsg13_hv_pmos[ids] @n.xdut.xcore.xq_xhd.nsg13_hv_nmos[ids]
.save @n.xdut.xcore.xq_xho.nsg13_hv_nmos[ids] @n.xdut.xcore.xq_xsinkp.nsg13_hv_nmos[ids] @n.xdut.xcore.xq_xsinkn.nsg13_hv_nmos[ids]
.save @n.xdut.xcore.xq_xfcoff.nsg13_hv_nmos[ids]

.control
set filetype=binary
repeat 2
  op
  let iref_trim = @iref_source[dc] + 100u - i(vref_pin)
  alterparam iref_open = $&iref_trim
  reset
end
run
write bias_start.raw
.endc

.end
