.subckt outer_ports p q r t u VDD VSS
xload_q_n VSS q VSS VSS sg13_lv_nmos w=0.74u l=130.00n ng=1 m=1
xload_q_p VSS q VSS VSS sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
xload_p_n VSS p VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=1 m=1
xload_u_n VSS u VSS VSS sg13_lv_nmos w=0.74u l=130.00n ng=1 m=1
xload_p_p VSS p VSS VSS sg13_lv_pmos w=2.24u l=130.00n ng=1 m=1
xload_u_p VSS u VSS VSS sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
xkeep r t VDD VSS sg13g2_inv_1
xdrive u q VDD VSS sg13g2_inv_1
cw_p p VSS 9f
cw_q q VSS 18f
cw_r r VSS 9f
cw_t t VSS 9f
cw_u u VSS 9f
cw_core_a p VSS 18f
cw_core_b u VSS 9f
.ends outer_ports
