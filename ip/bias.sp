* Base bias and LO center-tap bias from the reference current

.subckt bias iref vb vlo_i vlo_q vdd gnd

* reference unit
* The CB units copy it at 1.4 times its current: iref drops 64 mV on 640 ohm
* here, a unit's 140 uA drops 50 mV on 357 ohm, and the unit's Vbe is higher
* by Vt ln 1.4.
xref iref iref degref gnd npn13G2 Nx=1 $ same device as a CB unit
xrref degref gnd gnd rppd w=2u l=4.65u b=0 $ 640 ohm
xrvb iref vb gnd rppd w=1u l=1.8u b=0 $ 500 ohm, a few mV of base current drop
xcvb vb gnd cap_cmim w=30u l=30u $ 1.35 pF

* current into the load replica
* The series resistor drops about 0.7 V, so the copy sees at most 1.2 V
* collector-emitter at 2.7 V supply.
xcopy coll vb degcopy gnd npn13G2 Nx=1 $ one iref for the replica
xrcopy degcopy gnd gnd rppd w=2u l=4.65u b=0 $ as xrref, so the copy carries iref
xrdrop replica coll gnd rppd w=1u l=30u b=0 $ 7.8 kohm

* load replica and divider
* The replica runs near the load diode's current density, so the tap sits
* at about 0.43 of the load's diode node over supply and corner.
xprep replica replica vdd vdd sg13_hv_pmos w=50u l=0.5u ng=4 as=10.5e-12 ad=9.5e-12 ps=58e-6 pd=52e-6 $ quarter of xpd
xrtop replica tap gnd rppd w=1u l=64u b=0 $ with xrbot, tap at 0.43 of the replica
xrbot tap gnd gnd rppd w=1u l=50u b=0 $ about 13 kohm
xctap tap gnd cap_cmim w=20u l=20u $ 0.6 pF

* diode currents and their return from the tap
* The NMOS sink takes the two diode currents back out of the tap, so the
* divider ratio alone sets the tap.
xpsi ct_i replica vdd vdd sg13_hv_pmos w=12.5u l=0.5u ng=1 as=4.25e-12 ad=4.25e-12 ps=26.7e-6 pd=26.7e-6 $ about 35 uA
xpsq ct_q replica vdd vdd sg13_hv_pmos w=12.5u l=0.5u ng=1 as=4.25e-12 ad=4.25e-12 ps=26.7e-6 pd=26.7e-6 $ as xpsi
xpsn nref replica vdd vdd sg13_hv_pmos w=12.5u l=0.5u ng=1 as=4.25e-12 ad=4.25e-12 ps=26.7e-6 pd=26.7e-6 $ as xpsi
xnref nref nref gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=2.1e-12 ad=1.9e-12 ps=14e-6 pd=12e-6 $ long channel for matching
xnsink tap nref gnd gnd sg13_hv_nmos w=20u l=1u ng=4 as=4.2e-12 ad=3.8e-12 ps=28e-6 pd=24e-6 $ twice xnref, both diode currents

* center-tap diodes
xdi ct_i ct_i tap gnd npn13G2 Nx=1 $ adds one Vbe above the tap
xdq ct_q ct_q tap gnd npn13G2 Nx=1
xcvi ct_i gnd cap_cmim w=36u l=36u $ 1.9 pF
xcvq ct_q gnd cap_cmim w=36u l=36u

* center-tap feed
* The secondaries put a few nH in series with the quad bases in common mode,
* and the quads oscillate as followers into their emitter nodes, with 200 to
* 280 mV at the LO pins, when the tap is decoupled straight to gnd. 25 ohm was already quiet at
* ff_cold, tt and ss_cold, so 100 ohm leaves a factor of four.
xrcti ct_i vlo_i gnd rppd w=2u l=0.5u b=0 $ 100 ohm
xrctq ct_q vlo_q gnd rppd w=2u l=0.5u b=0

.ends bias
