* probe
.subckt probe D G S B
X0 D G S B sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X1 S G D B sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 S G D B sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X3 D G S B sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
Cw0 B D 1.1368e-16
Cw1 B G 1.1516e-15
Cw2 B S 7.1145e-16
Cw3 D G 2.595e-16
Cw4 D S 5.3338e-16
Cw5 G S 3.0198e-16
.ends probe
