* a drawn cell with a hierarchy, as Magic extracts it: two fingers of xi's xa, one of xq's xa, two
* devices that the schematic has twice, one wider than its schematic device, and one on continuation
* lines in the schematic
.subckt top in out vdd gnd
X1 xi_n in gnd gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u ng=1
X2 gnd in xi_n gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u ng=1
X3 xq_n in gnd gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u ng=1
X4 out vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=1u ng=1
X5 out in vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=3u l=1u ng=1
X6 mid out gnd gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=2u ng=1
.ends top
