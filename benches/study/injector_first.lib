* rppd length for a value; the head term is off by 1e6 (a unit slip kept as the study ran it)
.func rlen(r, w) {(r - 70e-12/w) * (w + 6n) / 260}
.subckt injector_first VDD VSS RFIN INJ CTL
+ brk=0 units=14 cbyp=3.3p cin=0.5p cf=0.2p rf=2k riso=50k rref=270k rbias=118k
+ rt=10k rq=6.25k ct=40f cc=280f rz=300 cac=1p rb3=25k
+ wd=40u wl=32u wlr=2u wu=4u wpair=20u wload=10u w2=40u nt=12 n3=30
+ rv1=230k rv2=100k rc1=110k rc2=130k
* detector
xcin RFIN g1 cap_cmim w={sqrt(cin/1.5e-3)} l={sqrt(cin/1.5e-3)}
xriso vb g1 VSS rppd w=0.5u l={rlen(riso,0.5u)}
xmb vb vb VDD VDD sg13_hv_pmos w={wd} l=0.5u ng=8
xrref vb VSS VSS rppd w=0.5u l={rlen(rref,0.5u)}
xm1 vx g1 VDD VDD sg13_hv_pmos w={wd} l=0.5u ng=8
xcf vx VSS cap_cmim w={sqrt(cf/1.5e-3)} l={sqrt(cf/1.5e-3)}
xrf vx n2 VSS rppd w=1u l={rlen(rf,1u)}
xml n2 gl m VSS sg13_hv_nmos w={wl} l=0.5u ng=4
xmlr gl gl m VSS sg13_hv_nmos w={wlr} l=0.5u ng=1
xmlp gl vbp VDD VDD sg13_hv_pmos w={wu} l=0.5u ng=1
* bias
xmr vbp vbp VDD VDD sg13_hv_pmos w={2*wu} l=0.5u ng=2
xrb vbp VSS VSS rppd w=0.5u l={rlen(rbias,0.5u)}
xrv1 VDD vref VSS rppd w=0.5u l={rlen(rv1,0.5u)}
xrv2 vref VSS VSS rppd w=0.5u l={rlen(rv2,0.5u)}
* first stage
vbrk mg m dc 0 ac {brk}
xmt tail vbp VDD VDD sg13_hv_pmos w={nt*wu} l=0.5u ng={nt}
xma d1 mg tail VDD sg13_hv_pmos w={wpair} l=0.5u ng=4
xmb2 g2 vref tail VDD sg13_hv_pmos w={wpair} l=0.5u ng=4
xn1 d1 d1 VSS VSS sg13_hv_nmos w={wload} l=1u ng=2
xn2 g2 d1 VSS VSS sg13_hv_nmos w={wload} l=1u ng=2
* output stage
xm2 CTL g2 VSS VSS sg13_hv_nmos w={w2} l=0.5u ng=8
xm3 CTL g3 VDD VDD sg13_hv_pmos w={n3*wu} l=0.5u ng={n3}
xcac g2 g3 cap_cmim w={sqrt(cac/1.5e-3)} l={sqrt(cac/1.5e-3)}
xrb3 vbp g3 VSS rppd w=0.5u l={rlen(rb3,0.5u)}
xcc g2 nz cap_cmim w={sqrt(cc/1.5e-3)} l={sqrt(cc/1.5e-3)}
xrz nz CTL VSS rppd w=2u l={rlen(rz,2u)}
* feedback
xrt CTL m VSS rppd w=0.5u l={rlen(rt,0.5u)}
xct CTL m cap_cmim w={sqrt(ct/1.5e-3)} l={sqrt(ct/1.5e-3)}
xrq m VSS VSS rppd w=0.5u l={rlen(rq,0.5u)}
* clamp
xrc1 VDD vc VSS rppd w=0.5u l={rlen(rc1,0.5u)}
xmcd vc vc vcl VSS sg13_hv_nmos w=2u l=0.5u ng=1
xrc2 vcl VSS VSS rppd w=0.5u l={rlen(rc2,0.5u)}
xmc gl vc CTL VSS sg13_hv_nmos w=2u l=0.5u ng=1
* varactor and bypass
xcv CTL INJ CTL CTL sg13_hv_pmos w=10u l=1u ng=4 m={units}
xcbyp CTL VSS cap_cmim w={sqrt(cbyp/1.5e-3)} l={sqrt(cbyp/1.5e-3)}
.ends injector_first
