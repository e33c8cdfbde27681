* Base bias and LO center-tap bias from the reference current, with start-up order and power-down

.subckt bias iref en vb vlo_i vlo_q en_core vdd gnd

* reference unit
* The CB units copy it at 1.4 times its current: iref drops 66 mV on 660 ohm
* here, a unit's 140 uA drops 50 mV on 357 ohm, and the unit's Vbe is higher
* by Vt ln 1.4.
xref iref iref degref gnd npn13G2 Nx=1 $ same device as a CB unit
xrref degref gnd gnd rppd w=2u l=5.1u b=0 $ 660 ohm, trimmed for 140 uA a unit at tt

* CB base
* vb is held at gnd until the center taps are up, because CB current with the
* mirrors still off would saturate the quads and load the taps. The hold is
* weak so that vb falls only after the mirrors have turned off.
xvbp iref en_core vb gnd sg13_hv_nmos w=20u l=0.5u ng=4 as=4.25e-12 ad=3.4e-12 ps=27.7e-6 pd=20.7e-6 $ 1 mV at the CB base current
xvbh vb holdb gnd gnd sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

* current into the load replica
xcopy coll iref degcopy gnd npn13G2 Nx=1 $ one iref for the replica
xrcopy degcopy gnd gnd rppd w=2u l=5.1u b=0 $ as xrref, so the copy carries iref
xncas replica cas coll gnd sg13_hv_nmos w=20u l=0.5u ng=4 as=4.2e-12 ad=3.8e-12 ps=26e-6 pd=24e-6 $ copy's Vce at most 2 Vbe less a threshold
* coll is held by a path of its own in both hold states: with the reference
* lost the cascode passes about 1 uA into xcollh, so coll sits one cascode Vgs
* under cas; with en low cas is pulled to gnd and xcollp holds coll at gnd.
xcollh coll cas gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ about 1 uA with cas up
xcollp coll enb gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ with en low

* cascode gate, one Vbe and one Vsg
* A threshold in the stack follows the cascode's own, so the copy keeps
* 0.4 V or more at 105 C and at most 1.2 V at -40 C.
xpcas cas enb vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ a few uA
xdcp casm casm cas cas sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xdcn casm casm gnd gnd npn13G2 Nx=1
xcasoff cas enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 $ cascode off with en low

* load replica and divider
* The replica runs near the load diode's current density, so the tap sits
* at about 0.43 of the load's diode node over supply and corner.
xprep replica replica vdd vdd sg13_hv_pmos w=50u l=0.5u ng=8 as=11.4e-12 ad=9.5e-12 ps=66.1e-6 pd=53e-6 $ quarter of xpd
xrtop replica divm gnd rppd w=1u l=64u b=0 $ with xrbot, tap at 0.43 of the replica
xrbot tap divb gnd rppd w=1u l=50u b=0 $ about 13 kohm
xdivt divm don tap gnd sg13_hv_nmos w=40u l=0.5u ng=8 as=7.65e-12 ad=6.8e-12 ps=49.7e-6 pd=40.7e-6 $ 30 ohm, 0.1 percent of the divider
xdivb divb don gnd gnd sg13_hv_nmos w=40u l=0.5u ng=8 as=7.65e-12 ad=6.8e-12 ps=49.7e-6 pd=40.7e-6
* The taps' decoupling is split between gnd and vdd in the taps' static
* ratio to the supply, about 0.57, so that a fast supply step moves each tap
* with the quad collectors, which follow vdd through the mirrors. A sag of any
* depth that returns in 1 ns then finds the taps already near their level.
xctapg tap gnd cap_cmim w=13.2u l=13.2u $ 0.26 pF of the tap's 0.6 pF
xctapv tap vdd cap_cmim w=15.25u l=15.25u $ 0.34 pF

* divider boost while the taps charge
* A divider of about a quarter the value in parallel until en_core rises.
* Without it the taps approach their level with the divider's 7 kohm against
* 4.4 pF, about 32 ns. Its ratio is higher because its current lowers the
* replica, so that the taps stand near their final level when the cores start.
xrtopw replica divmw gnd rppd w=1u l=8u b=0
xboostt divmw holdb divm gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=2.55e-12 ad=1.7e-12 ps=15.7e-6 pd=10.7e-6
xrbotw tap divbw gnd rppd w=1u l=20.5u b=0
xboostb divbw holdb divb gnd sg13_hv_nmos w=10u l=0.5u ng=2 as=2.55e-12 ad=1.7e-12 ps=15.7e-6 pd=10.7e-6

* diode currents and their return from the tap
* The NMOS sink takes the two diode currents back out of the tap, so the
* divider ratio alone sets the tap.
xpsi ct_i replica vdd vdd sg13_hv_pmos w=12.5u l=0.5u ng=2 as=4.25e-12 ad=2.38e-12 ps=26.4e-6 pd=13.3e-6 $ about 35 uA
xpsq ct_q replica vdd vdd sg13_hv_pmos w=12.5u l=0.5u ng=2 as=4.25e-12 ad=2.38e-12 ps=26.4e-6 pd=13.3e-6 $ as xpsi
xpsn nref replica vdd vdd sg13_hv_pmos w=12.5u l=0.5u ng=2 as=4.25e-12 ad=2.38e-12 ps=26.4e-6 pd=13.3e-6 $ as xpsi
xnref nref nref gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=2.1e-12 ad=1.9e-12 ps=14e-6 pd=12e-6 $ long channel for matching
xnsink tap nref gnd gnd sg13_hv_nmos w=20u l=1u ng=4 as=4.2e-12 ad=3.8e-12 ps=28e-6 pd=24e-6 $ twice xnref, both diode currents

* center-tap diodes
xdi ct_i ct_i tap gnd npn13G2 Nx=1 $ adds one Vbe above the tap
xdq ct_q ct_q tap gnd npn13G2 Nx=1
xcvig ct_i gnd cap_cmim w=23.6u l=23.6u $ 0.82 pF of 1.9 pF to gnd
xcviv ct_i vdd cap_cmim w=27.1u l=27.1u $ 1.08 pF to vdd, 0.57 of the total
xcvqg ct_q gnd cap_cmim w=23.6u l=23.6u
xcvqv ct_q vdd cap_cmim w=27.1u l=27.1u

* center-tap feed
* The secondaries put a few nH in series with the quad bases in common mode,
* and the quads oscillate as followers into their emitter nodes, with 200 to
* 280 mV at the LO pins, when the tap is decoupled straight to gnd. 25 ohm was already quiet at
* ff_cold, tt and ss_cold, so 100 ohm leaves a factor of four.
xrcti ct_i vlo_i gnd rppd w=2u l=0.5u b=0 $ 100 ohm
xrctq ct_q vlo_q gnd rppd w=2u l=0.5u b=0

* start-up timer
* It releases the cores once the taps are up. Its current is a copy of the
* tap current and its capacitor a fraction of theirs, so the delay follows the
* taps' charge time over corner, about 1.5 times it. It trips at one NMOS
* threshold above gnd, not one PMOS threshold below vdd: once run out it stays
* run out through a supply sag to any level that keeps tmr above a threshold,
* so a sag's return cannot restart the cores with the taps drained. When the
* supply falls below tmr, xtdis and xptmr's drain diode discharge it.
xptmr tmr replica vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=4 as=0.66e-12 ad=0.48e-12 ps=5.87e-6 pd=4.02e-6 $ a fifth of xpsi
xctmr tmr gnd cap_cmim w=25.5u l=25.5u $ 0.95 pF, twice the cap of a trip at vdd less a threshold
xtmrr tmr enb gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ empties the timer within a 5 ns en pulse
xtdis gnd vdd tmr vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 $ tmr follows a falling supply down

* timer held empty while vb is up
* Once the cores are off, vb takes some 40 ns to fall, and until then the CB
* units draw the taps down through the saturated quads. So with the cores off
* the timer is held empty until vb is down, and counts the taps' whole charge
* time from there, whatever an en pulse left in it. coff rises only once
* en_core is under one threshold, where xvbp no longer holds vb up, so that
* the operating point has no solution with the timer held part way.
xcoffp coff en_core vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ weak, trips near one NMOS threshold
xcoffn coff en_core gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xvbsw tmr coff vbs gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xvbs vbs vb gnd gnd sg13_hv_nmos w=40u l=0.5u ng=8 as=7.65e-12 ad=6.8e-12 ps=49.7e-6 pd=40.7e-6 $ wide: lets go at 2.5 uA a CB unit at ss_hot, 0.1 uA elsewhere

* core enable
* The strong NMOS sets the timer's trip near one threshold. holdb follows a
* supply ramp of any speed through its capacitor to vdd, and each core's enb
* through its own, so the cores stay off at power-up whatever the ramp rate.
* en_core's NMOS stays at 1 um: at 4 um the operating point failed at ss_hot
* mismatch samples.
xthp holdb tmr vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 $ weak against xthn
xthn holdb tmr gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ trips near one threshold
xcholdb holdb vdd cap_cmim w=11.7u l=11.7u $ 0.2 pF, holdb follows a fast supply ramp
xecp en_core holdb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xecn en_core holdb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

* power-down
* With en low the reference is sunk to gnd, the replica and divider are off
* and the taps discharge through holds. enb rises slowly through a weak PMOS,
* so an en pulse of 5 ns does not reach the timer; it falls at once when en
* rises. The replica, the divider and the tap holds switch on don, the OR of
* en and en_core: at power-down they wait until the cores are off, so the
* quad bases do not fall under running mirrors, and at wake-up they start
* with en.
xinvp enb en vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ slow rise, rejects an en pulse of 5 ns
xinvn enb en gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xenfp enf enb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ en after the filter
xenfn enf enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xnorp1 norm enf vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ doff = neither en nor en_core
xnorp2 doff en_core norm vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xnorn1 doff enf gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xnorn2 doff en_core gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xdonp don doff vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xdonn don doff gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xshunt iref enb shunt gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ pin near 0.2 V at 100 uA
xshuntb shunt holdb gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ only once the cores are off
xproff replica don vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xcth ct_i doff gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ taps down within about 300 ns
xcqh ct_q doff gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
xtaph tap doff gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

.ends bias
