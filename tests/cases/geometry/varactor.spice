* varactor
.subckt varactor G W
X0 W G W W sg13_hv_pmos ad=0.85p pd=5.68u as=20.5p ps=150.4u w=2.5u l=1u pre_layout=0
X1 W G W W sg13_hv_pmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=1u pre_layout=0
X2 W G W W sg13_hv_pmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=1u pre_layout=0
X3 W G W W sg13_hv_pmos ad=0.475p pd=2.88u as=0 ps=0 w=2.5u l=1u pre_layout=0
.ends varactor
