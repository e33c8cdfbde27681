* the schematic of named.spice
.subckt half in vdd gnd
xa n in gnd gnd sg13_hv_nmos w=2u l=0.5u ng=2 $ two fingers
.ends half
.subckt top in out vdd gnd
xi in vdd gnd half
xq in vdd gnd half
xtwin1 out vdd vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xtwin2 out vdd vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xwide out in vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xlong mid out gnd gnd sg13_hv_nmos
+ w=1u l=2u ng=1
.ends top
