* resistor
.subckt resistor PLUS MINUS B
X0 PLUS middle B rppd w=1u l=4.5u b=0 m=1
X1 middle MINUS B rppd w=1u l=4.5u b=0 m=1
.ends resistor
