* cells of the flattener case
.subckt pair in out vdd gnd gain=1
XQ1 c1 in tail gnd npn13G2 Nx=1
xq2 out
+ bias tail gnd npn13G2_5t Nx=1
xload vdd c1 gnd rppd w=1u l=2u b=0
xtail tail gnd vglobal tailcell
.ends pair

.subckt tailcell t gnd ctl
xq3 t ctl local gnd npn13G2 Nx=4
rdeg local gnd 50
.ends tailcell
