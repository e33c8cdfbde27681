* Gilbert mixer core: common-base input, quad, PMOS mirror load, IF follower

.subckt mixer_core rfp rfn vb lop lon if vdd gnd

* common-base input units
* Each side is built from six separately drawn Nx=1 units with their own rppd
* degeneration, so the I/Q current split rests on resistor matching rather
* than on the 10 percent area spread of a single device. The units run at
* 1.4 iref because the capacitance on the quad's emitter node turns LO
* amplitude into IF phase, and the effect falls steeply with the quad's
* current. The degeneration holds the input match at that current.
xcbp1 ep vb degp1 gnd npn13G2 Nx=1 $ unit at about 1.4 iref
xrcbp1 degp1 rfp gnd rppd w=2u l=2.48u b=0 $ 357 ohm, six units with their re give 95 ohm
xcbp2 ep vb degp2 gnd npn13G2 Nx=1
xrcbp2 degp2 rfp gnd rppd w=2u l=2.48u b=0
xcbp3 ep vb degp3 gnd npn13G2 Nx=1
xrcbp3 degp3 rfp gnd rppd w=2u l=2.48u b=0
xcbp4 ep vb degp4 gnd npn13G2 Nx=1
xrcbp4 degp4 rfp gnd rppd w=2u l=2.48u b=0
xcbp5 ep vb degp5 gnd npn13G2 Nx=1
xrcbp5 degp5 rfp gnd rppd w=2u l=2.48u b=0
xcbp6 ep vb degp6 gnd npn13G2 Nx=1
xrcbp6 degp6 rfp gnd rppd w=2u l=2.48u b=0
xcbn1 en vb degn1 gnd npn13G2 Nx=1 $ as xcbp1
xrcbn1 degn1 rfn gnd rppd w=2u l=2.48u b=0 $ as xrcbp1
xcbn2 en vb degn2 gnd npn13G2 Nx=1
xrcbn2 degn2 rfn gnd rppd w=2u l=2.48u b=0
xcbn3 en vb degn3 gnd npn13G2 Nx=1
xrcbn3 degn3 rfn gnd rppd w=2u l=2.48u b=0
xcbn4 en vb degn4 gnd npn13G2 Nx=1
xrcbn4 degn4 rfn gnd rppd w=2u l=2.48u b=0
xcbn5 en vb degn5 gnd npn13G2 Nx=1
xrcbn5 degn5 rfn gnd rppd w=2u l=2.48u b=0
xcbn6 en vb degn6 gnd npn13G2 Nx=1
xrcbn6 degn6 rfn gnd rppd w=2u l=2.48u b=0
xcvb vb gnd cap_cmim w=36u l=36u $ 1.9 pF, 14 ohm at 5.8 GHz

* switching quad
* Each device is two Nx=1 units in parallel. The halved emitter resistance
* sharpens switching at low LO, which sets the I/Q gain difference at
* -7 dBm and 105 C. The bases take the transformer secondaries directly: a
* series resistor here ties the channel's IF phase to its LO amplitude, so
* the quads' common mode is damped in the center-tap feed instead.
xsw1a o lop ep gnd npn13G2 Nx=1
xsw1b o lop ep gnd npn13G2 Nx=1
xsw2a d lon ep gnd npn13G2 Nx=1
xsw2b d lon ep gnd npn13G2 Nx=1
xsw3a d lop en gnd npn13G2 Nx=1
xsw3b d lop en gnd npn13G2 Nx=1
xsw4a o lon en gnd npn13G2 Nx=1
xsw4b o lon en gnd npn13G2 Nx=1

* mirror load and feedback resistor
xpd d d vdd vdd sg13_hv_pmos w=200u l=0.5u ng=16 as=42e-12 ad=38e-12 ps=232e-6 pd=206e-6 $ Vsg near 0.98 V at 0.85 mA, typical
xpo o d vdd vdd sg13_hv_pmos w=200u l=0.5u ng=16 as=42e-12 ad=38e-12 ps=232e-6 pd=206e-6 $ copy of xpd
xrf o d gnd rppd w=2u l=8.25u b=0 $ 1.1 kohm sets about 12 dB
xcf o d cap_cmim w=11.5u l=11.5u $ 200 fF, IF pole near 500 MHz

* output follower
* The diode in the collector keeps the follower's Vce at one Vsg, well
* below the 1.5 V limit at 2.7 V supply. The pull-down is a resistor
* because a current sink would saturate at the 0.35 V output of the cold
* slow corner.
xfold vdd vdd fc gnd npn13G2 Nx=1 $ drops one Vbe for the follower
xfol fc o if gnd npn13G2 Nx=1 $ 0.4 mA into 1 pF and 5 kohm
xrpd if gnd gnd rppd w=1u l=10u b=0 $ 2.6 kohm, 0.3 mA at typical

.ends mixer_core
