* a finger without its width
.subckt pair a b g vdd gnd
X1 a g b gnd sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X2 b g a gnd sg13_hv_nmos ad=3p pd=8u as=4p ps=10u l=0.5u pre_layout=0
.ends pair
