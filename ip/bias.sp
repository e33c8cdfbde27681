* Base bias and LO center-tap bias from the reference current

.subckt bias iref vb vlo_i vlo_q vdd gnd

* reference unit, a copy of one common-base unit
xref iref iref degref gnd npn13G2 Nx=1 $ copy of one CB unit
xrref degref gnd gnd rppd w=2u l=1.75u b=0 $ as the CB unit's degeneration
xrvb iref vb gnd rppd w=1u l=1.8u b=0 $ 500 ohm, a few mV of base current drop
xcvb vb gnd cap_cmim w=30u l=30u $ 1.35 pF

* current into the load replica
* The series resistor drops about 0.7 V, so the copy sees at most 1.2 V
* collector-emitter at 2.7 V supply.
xcopy coll vb degcopy gnd npn13G2 Nx=1 $ one iref for the replica
xrcopy degcopy gnd gnd rppd w=2u l=1.75u b=0 $ as the CB unit's degeneration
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
xpsi vlo_i replica vdd vdd sg13_hv_pmos w=12.5u l=0.5u ng=1 as=4.25e-12 ad=4.25e-12 ps=26.7e-6 pd=26.7e-6 $ about 35 uA
xpsq vlo_q replica vdd vdd sg13_hv_pmos w=12.5u l=0.5u ng=1 as=4.25e-12 ad=4.25e-12 ps=26.7e-6 pd=26.7e-6 $ as xpsi
xpsn nref replica vdd vdd sg13_hv_pmos w=12.5u l=0.5u ng=1 as=4.25e-12 ad=4.25e-12 ps=26.7e-6 pd=26.7e-6 $ as xpsi
xnref nref nref gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=2.1e-12 ad=1.9e-12 ps=14e-6 pd=12e-6 $ long channel for matching
xnsink tap nref gnd gnd sg13_hv_nmos w=20u l=1u ng=4 as=4.2e-12 ad=3.8e-12 ps=28e-6 pd=24e-6 $ twice xnref, both diode currents

* center-tap diodes
xdi vlo_i vlo_i tap gnd npn13G2 Nx=1 $ adds one Vbe above the tap
xdq vlo_q vlo_q tap gnd npn13G2 Nx=1
xcvi vlo_i gnd cap_cmim w=36u l=36u $ 1.9 pF
xcvq vlo_q gnd cap_cmim w=36u l=36u

.ends bias
