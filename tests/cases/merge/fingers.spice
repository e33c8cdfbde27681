* two drawn cells, as Magic writes them
.subckt pair a b g vdd gnd
X1 a g b gnd sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X2 b g a gnd sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=3u l=0.5u pre_layout=0
X3 a g b gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 a vdd b gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 a g b vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X6 a g b vdd sg13_hv_pmos ad=0.5p pd=2u as=0.5p ps=2u w=1u l=0.5u pre_layout=0
X7 a b gnd rppd l=2u w=1u b=0
X8 a b gnd rppd l=2u w=1u b=0
X9 a g b gnd npn13g2 nx=1
C0 a b 1.5e-15
C1 a gnd 2e-16
Cw2 a b 1.5e-15
.ends pair
.subckt other a b gnd
X1 a a b gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
X2 a a b gnd sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
C0 a gnd 1e-15
.ends other
