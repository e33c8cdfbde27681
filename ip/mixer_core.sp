* Gilbert mixer core: common-base input, quad, PMOS mirror load, IF follower

.subckt mixer_core rfp rfn vb lop lon if en vdd gnd

* common-base input units
* Each side is built from six separately drawn Nx=1 units with their own rppd
* degeneration, so the I/Q current split rests on resistor matching rather
* than on the 10 percent area spread of a single device. The units run at
* 1.4 iref because the capacitance on the quad's emitter node turns LO
* amplitude into IF phase, and the effect falls steeply with the quad's
* current. The degeneration holds the input match at that current.
xcbp1 tailp vb degp1 gnd npn13G2 Nx=1 $ unit at about 1.4 iref
xrcbp1 degp1 rfp gnd rppd w=2u l=2.48u b=0 $ 357 ohm, six units with their re give 95 ohm
xcbp2 tailp vb degp2 gnd npn13G2 Nx=1
xrcbp2 degp2 rfp gnd rppd w=2u l=2.48u b=0
xcbp3 tailp vb degp3 gnd npn13G2 Nx=1
xrcbp3 degp3 rfp gnd rppd w=2u l=2.48u b=0
xcbp4 tailp vb degp4 gnd npn13G2 Nx=1
xrcbp4 degp4 rfp gnd rppd w=2u l=2.48u b=0
xcbp5 tailp vb degp5 gnd npn13G2 Nx=1
xrcbp5 degp5 rfp gnd rppd w=2u l=2.48u b=0
xcbp6 tailp vb degp6 gnd npn13G2 Nx=1
xrcbp6 degp6 rfp gnd rppd w=2u l=2.48u b=0
xcbn1 tailn vb degn1 gnd npn13G2 Nx=1 $ as xcbp1
xrcbn1 degn1 rfn gnd rppd w=2u l=2.48u b=0 $ as xrcbp1
xcbn2 tailn vb degn2 gnd npn13G2 Nx=1
xrcbn2 degn2 rfn gnd rppd w=2u l=2.48u b=0
xcbn3 tailn vb degn3 gnd npn13G2 Nx=1
xrcbn3 degn3 rfn gnd rppd w=2u l=2.48u b=0
xcbn4 tailn vb degn4 gnd npn13G2 Nx=1
xrcbn4 degn4 rfn gnd rppd w=2u l=2.48u b=0
xcbn5 tailn vb degn5 gnd npn13G2 Nx=1
xrcbn5 degn5 rfn gnd rppd w=2u l=2.48u b=0
xcbn6 tailn vb degn6 gnd npn13G2 Nx=1
xrcbn6 degn6 rfn gnd rppd w=2u l=2.48u b=0
xcvb vb gnd cap_cmim w=36u l=36u $ 1.9 pF, 14 ohm at 5.8 GHz

* switching quad
* Each device is two Nx=1 units in parallel. The halved emitter resistance
* sharpens switching at low LO, which sets the I/Q gain difference at
* -7 dBm and 105 C. The bases take the transformer secondaries directly: a
* series resistor here ties the channel's IF phase to its LO amplitude, so
* the quads' common mode is damped in the center-tap feed instead.
xsw1a o lop tailp gnd npn13G2 Nx=1
xsw1b o lop tailp gnd npn13G2 Nx=1
xsw2a d lon tailp gnd npn13G2 Nx=1
xsw2b d lon tailp gnd npn13G2 Nx=1
xsw3a d lop tailn gnd npn13G2 Nx=1
xsw3b d lop tailn gnd npn13G2 Nx=1
xsw4a o lon tailn gnd npn13G2 Nx=1
xsw4b o lon tailn gnd npn13G2 Nx=1

* mirror load and feedback resistor
xpd d g vdd vdd sg13_hv_pmos w=200u l=0.5u ng=16 as=42e-12 ad=38e-12 ps=232e-6 pd=206e-6 $ Vsg near 0.98 V at 0.85 mA, typical
xpo o g vdd vdd sg13_hv_pmos w=200u l=0.5u ng=16 as=42e-12 ad=38e-12 ps=232e-6 pd=206e-6 $ copy of xpd
xrf o d gnd rppd w=2u l=8.25u b=0 $ 1.1 kohm sets about 12 dB
xcf o d cap_cmim w=11.5u l=11.5u $ 200 fF, IF pole near 500 MHz

* output follower
* The diode in the collector keeps the follower's Vce at one Vsg, well
* below the 1.5 V limit at 2.7 V supply. The pull-down is a resistor
* because a current sink would saturate at the 0.35 V output of the cold
* slow corner.
xfsw fa fsw vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 as=5.1e-12 ad=3.4e-12 ps=30.7e-6 pd=20.7e-6 $ 60 mV at 0.4 mA
xfold fa fa fc gnd npn13G2 Nx=1 $ drops one Vbe for the follower
xfol fc o if gnd npn13G2 Nx=1 $ 0.4 mA into 1 pF and 5 kohm
xrpd if gnd gnd rppd w=1u l=10u b=0 $ 2.6 kohm, 0.3 mA at typical

* power-down
* With en low the mirror gates go to vdd and the diode connection opens, so
* d and o fall to gnd through the holds and the quads see no voltage. The
* gates are pulled up only after the diode connection has opened, or the
* pull-up would lift d through it while the quads carry no current. The
* switch is wide because its resistance with the 0.9 pF of mirror gates adds
* a pole to the IF path, about 370 MHz at ss_cold at a third of this width. The
* holds are weak because the quad bases pull d and o up through the
* base-collector diodes while the center taps charge: a strong hold would
* clamp the taps at one diode drop.
xinvp enb en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xinvn enb en gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xlatep enl enb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ enl, en delayed by two stages
xlaten enl enb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xdsp g enb d vdd sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4e-12 ad=11.4e-12 ps=82.9e-6 pd=62.3e-6 $ diode connection, high d
xdsn g en d gnd sg13_hv_nmos w=30u l=0.5u ng=6 as=7.2e-12 ad=5.7e-12 ps=42.9e-6 pd=32.3e-6 $ diode connection, low d
xgoff g enl vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xhd d enb gnd gnd sg13_hv_nmos w=0.5u l=50u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ about 1 uA
xho o enb gnd gnd sg13_hv_nmos w=0.5u l=50u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6
* enb follows a supply ramp of any speed through its capacitor to vdd, so the
* mirror stays off at power-up while the inverter's 2 um PMOS charges its load.
xcenb enb vdd cap_cmim w=11.7u l=11.7u $ 0.2 pF

* emitter-node sinks
* With no CB current (power-down, reference lost) the quads' base-emitter
* junctions rectify the LO onto their emitter nodes, which nothing else
* discharges. About 2 uA each holds them one Vbe under the bases. The sinks
* are on only while vb is down: their gate capacitance on the emitter nodes
* moved the running I/Q phase error from 0.2 to 1 degree at tt.
xhup hold gnd vdd vdd sg13_hv_pmos w=0.5u l=50u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ about 1 uA
xhdn hold vb gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 $ hold low while vb runs the CB units
xsinkp tailp hold gnd gnd sg13_hv_nmos w=0.5u l=25u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ about 2 uA
xsinkn tailn hold gnd gnd sg13_hv_nmos w=0.5u l=25u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6

* follower switch
* It turns on some 10 ns after the mirror, once o has risen, and off at once,
* so that the follower never sees its collector up while its base is down.
xfup fsw en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6
xfdn fsw en gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17e-12 ad=0.17e-12 ps=1.68e-6 pd=1.68e-6 $ slow turn-on
xfcoff fc fsw gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6

.ends mixer_core
