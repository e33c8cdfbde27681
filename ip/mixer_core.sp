* Gilbert mixer core: common-base input, quad, PMOS mirror load, IF follower

.subckt mixer_core rfp rfn vb lop lon if vdd gnd

* common-base input units
* Each side is built from six separately drawn Nx=1 units with their own rppd
* degeneration, so the I/Q current split rests on resistor matching rather
* than on the 10 percent area spread of a single device.
xcbp1 ep vb degp1 gnd npn13G2 Nx=1 $ unit at about 100 uA, one iref
xrcbp1 degp1 rfp gnd rppd w=2u l=1.75u b=0 $ 270 ohm, six units give 100 ohm per device
xcbp2 ep vb degp2 gnd npn13G2 Nx=1
xrcbp2 degp2 rfp gnd rppd w=2u l=1.75u b=0
xcbp3 ep vb degp3 gnd npn13G2 Nx=1
xrcbp3 degp3 rfp gnd rppd w=2u l=1.75u b=0
xcbp4 ep vb degp4 gnd npn13G2 Nx=1
xrcbp4 degp4 rfp gnd rppd w=2u l=1.75u b=0
xcbp5 ep vb degp5 gnd npn13G2 Nx=1
xrcbp5 degp5 rfp gnd rppd w=2u l=1.75u b=0
xcbp6 ep vb degp6 gnd npn13G2 Nx=1
xrcbp6 degp6 rfp gnd rppd w=2u l=1.75u b=0
xcbn1 en vb degn1 gnd npn13G2 Nx=1 $ as xcbp1
xrcbn1 degn1 rfn gnd rppd w=2u l=1.75u b=0 $ as xrcbp1
xcbn2 en vb degn2 gnd npn13G2 Nx=1
xrcbn2 degn2 rfn gnd rppd w=2u l=1.75u b=0
xcbn3 en vb degn3 gnd npn13G2 Nx=1
xrcbn3 degn3 rfn gnd rppd w=2u l=1.75u b=0
xcbn4 en vb degn4 gnd npn13G2 Nx=1
xrcbn4 degn4 rfn gnd rppd w=2u l=1.75u b=0
xcbn5 en vb degn5 gnd npn13G2 Nx=1
xrcbn5 degn5 rfn gnd rppd w=2u l=1.75u b=0
xcbn6 en vb degn6 gnd npn13G2 Nx=1
xrcbn6 degn6 rfn gnd rppd w=2u l=1.75u b=0
xcvb vb gnd cap_cmim w=36u l=36u $ 1.9 pF, 14 ohm at 5.8 GHz

* switching quad
xsw1 o bp1 ep gnd npn13G2 Nx=1 $ smallest device, least LO load
xsw2 d bn2 ep gnd npn13G2 Nx=1
xsw3 d bp3 en gnd npn13G2 Nx=1
xsw4 o bn4 en gnd npn13G2 Nx=1

* base stoppers, about 400 ohm each
* The transformer's center tap leaves the quad bases on a few nH in common
* mode, and the quad then oscillates near 26 GHz as a follower into the
* emitter node capacitance. 170 ohm still oscillated at typical.
xrb1 lop bp1 gnd rppd w=1u l=1.3u b=0 $ 400 ohm
xrb2 lon bn2 gnd rppd w=1u l=1.3u b=0
xrb3 lop bp3 gnd rppd w=1u l=1.3u b=0
xrb4 lon bn4 gnd rppd w=1u l=1.3u b=0

* mirror load and feedback resistor
xpd d d vdd vdd sg13_hv_pmos w=200u l=0.5u ng=16 as=42e-12 ad=38e-12 ps=232e-6 pd=206e-6 $ Vsg 0.80 to 1.02 V at 0.5 mA
xpo o d vdd vdd sg13_hv_pmos w=200u l=0.5u ng=16 as=42e-12 ad=38e-12 ps=232e-6 pd=206e-6 $ copy of xpd
xrf o d gnd rppd w=2u l=8.25u b=0 $ 1.1 kohm sets about 12 dB
xcf o d cap_cmim w=11.5u l=11.5u $ 200 fF, IF pole near 500 MHz

* output follower
* The diode in the collector keeps the follower's Vce at one Vsg, well
* below the 1.5 V limit at 2.7 V supply. The pull-down is a resistor
* because a current sink would saturate at the 0.4 V output of the cold
* slow corner.
xfold vdd vdd fc gnd npn13G2 Nx=1 $ drops one Vbe for the follower
xfol fc o if gnd npn13G2 Nx=1 $ 0.5 mA into 1 pF and 5 kohm
xrpd if gnd gnd rppd w=1u l=10u b=0 $ 2.6 kohm, 0.3 mA at typical

* wiring estimates, not extracted
xwire_lop lop gnd cparasitic c=20f
xwire_lon lon gnd cparasitic c=20f
xwire_rfp rfp gnd cparasitic c=30f
xwire_rfn rfn gnd cparasitic c=30f
xwire_ep ep gnd cparasitic c=15f
xwire_en en gnd cparasitic c=15f
xwire_d d gnd cparasitic c=15f
xwire_o o gnd cparasitic c=15f
xwire_if if gnd cparasitic c=20f

.ends mixer_core
