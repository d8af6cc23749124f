* Reatio logic as a d_cosim model behind its always-on cells

.subckt reatio_cosim_spice en rail_good fine clk q1 q2 q1b q2b rro1 rro2 stop done vdd_sw vdd vss

* The always-on isolation and gates are the synthesized cells on vdd. Every
* input of the switched-rail logic carries unpowered copies of the kit cells
* that the netlist connects to it, and its wire load, so the core and the
* isolation drive the logic's real pin and wire charge. The logic's own current
* comes from its netlist on kit cells in the logic-current decks.
xports en rail_good fine clk q1 q2 q1b q2b rro1 rro2 stop done ctrl_stop ctrl_done enable ctrl_clk
+ vdd vss reatio_cosim_ports

* the switched-rail logic in Icarus, sampling the nodes directly
ain [enable ctrl_clk fine q1 q2 q1b q2b rro1 rro2] [enable_d ctrl_clk_d fine_d q1_d q2_d q1b_d q2b_d
+ rro1_d rro2_d] reatio_adc
alogic [enable_d ctrl_clk_d fine_d q1_d q2_d q1b_d q2b_d rro1_d rro2_d] [ctrl_stop_d ctrl_done_d]
+ reatio_logic_model
aout [ctrl_stop_d ctrl_done_d] [ctrl_stop ctrl_done] reatio_dac

* Give the input bridge one threshold, because a band between in_low and in_high
* yields an unknown state that Icarus counts as an extra clock edge.
* The bridge passes each edge 1 ns late (XSPICE's default, stated here), the
* same for every input, and the conversion bench allows for it when it finds
* the first reference edge after the domains have armed.
.model reatio_adc adc_bridge(in_low = {0.5 * vdd} in_high = {0.5 * vdd} rise_delay = 1n fall_delay = 1n)
.model reatio_dac dac_bridge(out_low = 0 out_high = {vdd} t_rise = 80p t_fall = 80p)
.model reatio_logic_model d_cosim simulation = "ivlng" sim_args = ["reatio_cosim.vvp"]

.ends

* written by make logic from the synthesized netlists
.include ../../build/logic/reatio_cosim_ports.spice
