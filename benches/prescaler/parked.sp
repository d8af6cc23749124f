Reatio prescaler and power switch parked

* The compared ring comes from the sign-off netlist, drawn and extracted.
.include netlist/prescaler.sp
.include netlist/power_switch.sp
.include benches/prescaler/domain_load.inc

* supply with one ammeter for each block
vsupply supply 0 {vdd}
rsupply supply vdd 1
vprescaler vdd vdd_prescaler 0
vswitch vdd vdd_switch 0
vcro vdd vdd_cro 0

* enable for 80 ns, then low
ven en_source 0 pulse(0 {vdd} 2n 100p 100p 78n 1)
xen en en_source vdd 0 sg13g2_buf_1

* The compared ring clocks the prescaler, so the clock parks where the ring does.
xcro en clk vdd_cro 0 reatio_cro

* prescaler and power switch with the domain clock nets on the switched rail
xprescaler clk en q1 q2 q1b q2b vdd_prescaler 0 reatio_prescaler
xswitch en vdd_switch vdd_sw rail_good 0 reatio_power_switch
xloads q1 q2 q1b q2b vdd_sw 0 domain_clock_loads

.option method=gear reltol=1e-4
.save v(supply) v(q1) v(q2) v(vdd_sw) v(rail_good) i(vprescaler) i(vswitch)
+ v(clk) v(q1b) v(q2b) v(xprescaler.clk_gated)
+ v(xprescaler.xflop1.x) v(xprescaler.xflop1.y) v(xprescaler.state1) v(xprescaler.d1)
+ v(xprescaler.xflop2.x) v(xprescaler.xflop2.y) v(xprescaler.state2) v(xprescaler.d2)
+ v(xprescaler.xflop3.x) v(xprescaler.xflop3.y) v(xprescaler.state3) v(xprescaler.d3)
+ v(xprescaler.xflop4.x) v(xprescaler.xflop4.y) v(xprescaler.state4) v(xprescaler.d4)
.tran 1n 20.1u 0 1n

.control
set num_threads=1
run
let rail = v(supply)[0]
let half = rail/2
let last = length(time) - 1

* measure the current after 20 us parked
meas tran prescaler_mean avg i(vprescaler) from=20.0u to=20.1u
meas tran switch_mean avg i(vswitch) from=20.0u to=20.1u
meas tran counted when v(q1)=$&half rise=2

* find the node that sits farthest from a rail
let worst = 0
foreach node xprescaler.xflop1.x xprescaler.xflop1.y xprescaler.state1 xprescaler.d1 xprescaler.xflop2.x xprescaler.xflop2.y xprescaler.state2 xprescaler.d2 xprescaler.xflop3.x xprescaler.xflop3.y xprescaler.state3 xprescaler.d3 xprescaler.xflop4.x xprescaler.xflop4.y xprescaler.state4 xprescaler.d4 xprescaler.clk_gated q1 q2 q1b q2b
  let level = v($node)[last]
  let offset = level
  if rail - level < offset
    let offset = rail - level
  end
  if offset > worst
    let worst = offset
  end
end

* check each figure before printing it
if counted <= 0 or prescaler_mean <= 0 or switch_mean <= 0
  echo measurement failed
  quit 1
end
let prescaler_ua = 1e6*prescaler_mean
let switch_ua = 1e6*switch_mean
let total_ua = prescaler_ua + switch_ua
let node_offset_mv = 1e3*worst
let q_high_mv = 1e3*max(max(v(q1)[last], v(q2)[last]), max(v(q1b)[last], v(q2b)[last]))
let rail_sw_mv = 1e3*v(vdd_sw)[last]
echo "prescaler_parked_ua = $&prescaler_ua"
echo "switch_off_ua = $&switch_ua"
echo "parked_total_ua = $&total_ua"
echo "node_offset_mv = $&node_offset_mv"
echo "q_high_mv = $&q_high_mv"
echo "vdd_sw_mv = $&rail_sw_mv"
let clock_parked_mv = 1e3*v(clk)[last]
echo "clock_parked_mv = $&clock_parked_mv"
quit 0
.endc

.end
