* twin_capacitor
.subckt twin_capacitor PLUS MINUS B
X0 PLUS MINUS cap_cmim w=5u l=5u m=4
.ends twin_capacitor
