* lna_ota, extracted by Magic, lines cut from the OTA extraction
.subckt lna_ota gn_p gn_n gp_p gp_n outp outn vbp vgn ibias vdd vss
X26 tail_n__a_n9082_51643t80 gn_n__label10xt10 o1p__a_n7570_66869t22 vss__label8xt261 sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=5u pre_layout=0
X186 tail_n__a_n9082_51643t85 gn_n__label10xt14 o1p__a_n7570_66869t20 vss__label8xt257 sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=5u pre_layout=0
Rw1344 gn_p gn_p__label9xn6 107.599
Rw1345 gn_p gn_p__label9xn14 138.494
Rw1346 gn_p__label9xn6 gn_p__label9xt12 36.2508
Cw0 gn_n__label10xn9 gn_p__label9xn9 5.35905e-15
Cw1 gn_n__label10xn9 o1n__a_n7938_36383n48 3.2725e-17
Cw2 gn_n__label10xn9 o1p__a_n7570_66869n48 2.70023e-15
Cw3 gn_n__label10xn9 tail_n__a_n9082_51643n40 1.45721e-15
Cw4 gn_n__label10xn9 tail_p__w_n3684_71263t0 3.33365e-16
Cw5 gn_n__label10xn9 vss 1.47523e-14
Cw6 gn_n__label10xt12 gn_p__label9xt12 5.35905e-15
.ends lna_ota
