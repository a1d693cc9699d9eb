* twin_probe
.subckt twin_probe D G S B
X0 S G D B sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X1 D G S B sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 D G S B sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X3 S G D B sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
Cw0 B D 1.1342e-16
Cw1 B G 1.15887e-15
Cw2 B S 7.0509e-16
Cw3 D G 2.6971e-16
Cw4 D S 5.4815e-16
Cw5 G S 3.0576e-16
.ends twin_probe
