* a width that is no number
.subckt pair a b g vdd gnd
X1 a g b gnd sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2x.u l=0.5u pre_layout=0
.ends pair
