* phase injector with a class-AB flipped-voltage-follower output buffer, attempt4: floating class-AB control between the pull-up's and pull-down's gates (Mfn, Mfp) biased from stacked diode replicas, Mpd and Mxd equal, a 162 uA sink at x against 62 uA into y, Cxy 1.35 pF from x to y, pull-up 72 um, Rz about 4.5 kohm with Cc about 380 fF at g2
.subckt phase_injector VDD VSS RFIN INJ CTL
XCin RFIN g1 cap_cmim w=18.2u l=18.2u m=1
XRiso_R1 vb Riso_N1 VSS rppd w=0.5u l=48.955u b=0 m=1
XRiso_R2 Riso_N1 g1 VSS rppd w=0.5u l=48.955u b=0 m=1
XRref_R1 vb Rref_N1 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R2 Rref_N1 Rref_N2 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R3 Rref_N2 Rref_N3 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R4 Rref_N3 Rref_N4 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R5 Rref_N4 Rref_N5 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R6 Rref_N5 Rref_N6 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R7 Rref_N6 Rref_N7 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R8 Rref_N7 Rref_N8 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R9 Rref_N8 Rref_N9 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R10 Rref_N9 Rref_N10 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R11 Rref_N10 Rref_N11 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R12 Rref_N11 Rref_N12 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R13 Rref_N12 Rref_N13 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R14 Rref_N13 Rref_N14 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R15 Rref_N14 Rref_N15 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R16 Rref_N15 Rref_N16 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R17 Rref_N16 Rref_N17 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R18 Rref_N17 Rref_N18 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R19 Rref_N18 Rref_N19 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R20 Rref_N19 Rref_N20 VSS rppd w=1u l=49.77u b=0 m=1
XRref_R21 Rref_N20 VSS VSS rppd w=1u l=49.77u b=0 m=1
XMb vb vb VDD VDD sg13_hv_pmos w=40u l=0.5u ng=8 m=1
XM1 vx g1 VDD VDD sg13_hv_pmos w=40u l=0.5u ng=8 m=1
XMb_M1_MD1 VDD VDD VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XMb_M1_MD2 VDD VDD VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XCF vx VSS cap_cmim w=5.72u l=5.72u m=1
XRF n2 m VSS rppd w=1u l=5.565u b=0 m=1
XMl vx gl n2 VSS sg13_hv_nmos w=40u l=1u ng=40 m=1
XMlr gl gl n2 VSS sg13_hv_nmos w=4u l=1u ng=4 m=1
XMl_Mlr_MD1 n2 n2 n2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMl_Mlr_MD2 n2 n2 n2 VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMlp gl vbp VDD VDD sg13_hv_pmos w=3.2u l=0.5u ng=1 m=1
XRbias_R1 vbp Rbias_N1 VSS rppd w=1u l=45.46u b=0 m=1
XRbias_R2 Rbias_N1 Rbias_N2 VSS rppd w=1u l=45.46u b=0 m=1
XRbias_R3 Rbias_N2 Rbias_N3 VSS rppd w=1u l=45.46u b=0 m=1
XRbias_R4 Rbias_N3 Rbias_N4 VSS rppd w=1u l=45.46u b=0 m=1
XRbias_R5 Rbias_N4 Rbias_N5 VSS rppd w=1u l=45.46u b=0 m=1
XRbias_R6 Rbias_N5 Rbias_N6 VSS rppd w=1u l=45.46u b=0 m=1
XRbias_R7 Rbias_N6 Rbias_N7 VSS rppd w=1u l=45.46u b=0 m=1
XRbias_R8 Rbias_N7 VSS VSS rppd w=1u l=45.46u b=0 m=1
XMr vbp vbp VDD VDD sg13_hv_pmos w=8u l=0.5u ng=2 m=1
XMt tail vbp VDD VDD sg13_hv_pmos w=128u l=0.5u ng=32 m=1
XMr_Mt_MD1 VDD VDD VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMr_Mt_MD2 VDD VDD VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XRv1_R1 VDD Rv1_N1 VSS rppd w=0.5u l=45.015u b=0 m=1
XRv1_R2 Rv1_N1 Rv1_N2 VSS rppd w=0.5u l=45.015u b=0 m=1
XRv1_R3 Rv1_N2 Rv1_N3 VSS rppd w=0.5u l=45.015u b=0 m=1
XRv1_R4 Rv1_N3 Rv1_N4 VSS rppd w=0.5u l=45.015u b=0 m=1
XRv1_R5 Rv1_N4 Rv1_N5 VSS rppd w=0.5u l=45.015u b=0 m=1
XRv1_R6 Rv1_N5 Rv1_N6 VSS rppd w=0.5u l=45.015u b=0 m=1
XRv1_R7 Rv1_N6 Rv1_N7 VSS rppd w=0.5u l=45.015u b=0 m=1
XRv1_R8 Rv1_N7 Rv1_N8 VSS rppd w=0.5u l=45.015u b=0 m=1
XRv1_R9 Rv1_N8 Rv1_N9 VSS rppd w=0.5u l=45.015u b=0 m=1
XRv1_R10 Rv1_N9 vref VSS rppd w=0.5u l=45.015u b=0 m=1
XRv2_R1 vref Rv2_N1 VSS rppd w=0.5u l=48.955u b=0 m=1
XRv2_R2 Rv2_N1 Rv2_N2 VSS rppd w=0.5u l=48.955u b=0 m=1
XRv2_R3 Rv2_N2 Rv2_N3 VSS rppd w=0.5u l=48.955u b=0 m=1
XRv2_R4 Rv2_N3 VSS VSS rppd w=0.5u l=48.955u b=0 m=1
XMp1 d1 vref tail VDD sg13_hv_pmos w=40u l=0.5u ng=8 m=1
XMp2 g2 m tail VDD sg13_hv_pmos w=40u l=0.5u ng=8 m=1
XMp1_Mp2_MD1 tail tail tail VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XMp1_Mp2_MD2 tail tail tail VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XMn1 d1 d1 VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=1
XMn2 g2 d1 VSS VSS sg13_hv_nmos w=40u l=1u ng=8 m=1
XMn1_Mn2_MD1 VSS VSS VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 m=1
XMn1_Mn2_MD2 VSS VSS VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 m=1
XRT_R1 CTL RT_N1 VSS rppd w=2u l=38.42u b=0 m=1
XRT_R2 RT_N1 m VSS rppd w=2u l=38.42u b=0 m=1
XRq m VSS VSS rppd w=2u l=48.095u b=0 m=1
XCV_M1 CTL INJ CTL CTL sg13_hv_pmos w=10u l=1u ng=4 m=1
XCV_M2 CTL INJ CTL CTL sg13_hv_pmos w=10u l=1u ng=4 m=1
XCV_M3 CTL INJ CTL CTL sg13_hv_pmos w=10u l=1u ng=4 m=1
XCV_M4 CTL INJ CTL CTL sg13_hv_pmos w=10u l=1u ng=4 m=1
XCV_M5 CTL INJ CTL CTL sg13_hv_pmos w=10u l=1u ng=4 m=1
XCV_M6 CTL INJ CTL CTL sg13_hv_pmos w=10u l=1u ng=4 m=1
XCbyp CTL VSS cap_cmim w=16.38u l=16.38u m=4
XMf x g2 CTL CTL sg13_hv_pmos w=40u l=0.5u ng=8 m=1
XMxd x x VSS VSS sg13_hv_nmos w=16u l=0.5u ng=4 m=1
XMpd CTL x VSS VSS sg13_hv_nmos w=16u l=0.5u ng=4 m=1
XMpu CTL y VDD VDD sg13_hv_pmos w=72u l=0.5u ng=18 m=1
XMfn y vbn2 x VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=1
XMfp x vbp2 y VDD sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XMyb y vbp VDD VDD sg13_hv_pmos w=20u l=0.5u ng=4 m=1
XMnbf nb vbp VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMnb nb nb VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 m=1
XMs x nb VSS VSS sg13_hv_nmos w=32.5u l=1u ng=13 m=1
XMbn vbn2 vbp VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMnr2 vbn2 vbn2 n1 VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMnr1 n1 n1 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMpr1 p1 p1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMpr2 vbp2 vbp2 p1 VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMbp vbp2 nb VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1 m=1
XCxy x y cap_cmim w=30u l=30u m=1
XRz g2 nz VSS rppd w=0.5u l=8.65u b=0 m=1
XCc nz VSS cap_cmim w=16u l=16u m=1
.ends phase_injector
