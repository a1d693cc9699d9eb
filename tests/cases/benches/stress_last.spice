* stress_first as Magic extracts it, with the supply across the last device
.subckt phase_injector VDD VSS RFIN INJ CTL
X0 INJ VSS VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X1 CTL VSS VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u pre_layout=0
X2 VDD net_4_1_2_5 VSS rppd l=2.5u w=0.5u
X3 net_4_1_2_5 CTL VSS rppd l=2.5u w=0.5u
X4 CTL VSS VSS rppd l=5u w=0.5u
X5 VDD VSS cap_cmim l=5u w=5u
Cw0 VSS CTL 1.2e-16
Cw1 VSS net_4_1_2_5 3.1e-17
Cw2 INJ untied_substrate 2.4e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends phase_injector
