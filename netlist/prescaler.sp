* Reatio prescaler

.subckt reatio_prescaler clk en q1 q2 q1b q2b vdd vss

* gate the clock root
xroot clk en clk_gated vdd vss reatio_clkroot

* Johnson pair, then two delay flops for the complements
* Every phase comes from its own flip-flop and driver, so the four domain
* clocks rise on four successive clk edges through identical paths.
xflop1 clk_gated d1 en state1 vdd vss reatio_tspc
xflop2 clk_gated d2 en state2 vdd vss reatio_tspc
xflop3 clk_gated d3 en state3 vdd vss reatio_tspc
xflop4 clk_gated d4 en state4 vdd vss reatio_tspc

* drive the domain clocks
xdriver1 state1 d2 spare1 q1 vdd vss reatio_buf
xdriver2 state2 d3 d1 q2 vdd vss reatio_buf
xdriver3 state3 d4 spare3 q1b vdd vss reatio_buf
xdriver4 state4 tap4 spare4 q2b vdd vss reatio_buf

* load the unused taps as a flip-flop input
xdummy1 spare1 vdd vss reatio_dload
xdummy3 spare3 vdd vss reatio_dload
xdummy4 tap4 vdd vss reatio_dload
xdummy5 spare4 vdd vss reatio_dload

* wire estimates
cw_clk_gated clk_gated vss 4f
cw_state1 state1 vss 0.5f
cw_state2 state2 vss 0.5f
cw_state3 state3 vss 0.5f
cw_state4 state4 vss 0.5f
cw_d1 d1 vss 1f
cw_d2 d2 vss 1f
cw_d3 d3 vss 1f
cw_d4 d4 vss 1f
cw_spare1 spare1 vss 1f
cw_spare3 spare3 vss 1f
cw_tap4 tap4 vss 1f
cw_spare4 spare4 vss 1f

* runs to the logic
cw_q1 q1 vss 2f
cw_q2 q2 vss 2f
cw_q1b q1b vss 2f
cw_q2b q2b vss 2f

.ends reatio_prescaler
