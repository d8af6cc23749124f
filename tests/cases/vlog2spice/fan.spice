.subckt fan a y1 y2 y3 y4 y5 VDD VSS
xd n a VDD VSS sg13g2_inv_1
xe m a VDD VSS sg13g2_inv_1
xf1 y1 n VDD VSS sg13g2_inv_1
xf2 y2 n VDD VSS sg13g2_inv_1
xf3 y3 n VDD VSS sg13g2_inv_1
xf4 y4 n VDD VSS sg13g2_inv_1
xg y5 m VDD VSS sg13g2_inv_1
cw_a a VSS 18f
cw_m m VSS 9f
cw_n n VSS 33f
cw_y1 y1 VSS 9f
cw_y2 y2 VSS 9f
cw_y3 y3 VSS 9f
cw_y4 y4 VSS 9f
cw_y5 y5 VSS 9f
.ends fan
