.subckt u_load u VSS
xload_u_n VSS u VSS VSS sg13_lv_nmos w=0.74u l=130.00n ng=1 m=1
xload_u_p VSS u VSS VSS sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
cw_core_b u VSS 9f
cw_u u VSS 9f
.ends u_load
