Reatio power switch under the logic load

.include netlist/prescaler.sp
.include netlist/power_switch.sp
.include benches/prescaler/domain_load.inc

.param clock_mhz = 600

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 1
ven en_source 0 pulse(0 {vdd} 2n 100p 100p 200n 1)
xen en en_source vdd 0 sg13g2_buf_1

* power switch and the always-on ring gate
xdut en vdd vdd_sw rail_good 0 reatio_power_switch
xgate ring_en en rail_good vdd 0 sg13g2_and2_1

* prescaler from a clock through a kit buffer
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p {0.5e-6/clock_mhz - 100p} {1e-6/clock_mhz})
xclock clk clock_source vdd 0 sg13g2_buf_2
xprescaler clk ring_en q1 q2 q1b q2b vdd 0 reatio_prescaler
xloads q1 q2 q1b q2b vdd 0 domain_clock_loads

* logic load on vdd_sw, charging at all four q1 and q2 edges
xroot1 root1 q1 vdd_sw 0 sg13g2_buf_8
xroot2 root2 q2 vdd_sw 0 sg13g2_buf_8
xfall1 fall1 root1 vdd_sw 0 sg13g2_inv_8
xfall2 fall2 root2 vdd_sw 0 sg13g2_inv_8
xload1 root1 0 cap_cmim w=13e-6 l=13e-6
xload2 root2 0 cap_cmim w=13e-6 l=13e-6
xload3 fall1 0 cap_cmim w=13e-6 l=13e-6
xload4 fall2 0 cap_cmim w=13e-6 l=13e-6

.option method=gear reltol=1e-4
.save v(supply) v(vdd) v(vdd_sw) v(en) v(rail_good) v(q1) i(vsupply)
.tran 1p 600n 0 10p

.control
set num_threads=1
run
let half = v(supply)[0]/2
let droop = v(vdd) - v(vdd_sw)

* measure the rail-good edges
let rise_ns = 0
let fall_ns = 0
meas tran rise_delay trig v(en) val=$&half rise=1 targ v(rail_good) val=$&half rise=1
meas tran fall_delay trig v(en) val=$&half fall=1 targ v(rail_good) val=$&half fall=1
meas tran rail_at_good find v(vdd_sw) when v(rail_good)=$&half rise=1
meas tran settle when v(vdd_sw)=$&half rise=1

* measure the droop over twelve q1 periods of counting
meas tran start when v(q1)=$&half rise=4
meas tran stop when v(q1)=$&half rise=16
meas tran droop_peak max droop from=start to=stop
meas tran droop_mean avg droop from=start to=stop
meas tran supply_mean avg i(vsupply) from=start to=stop

* measure the discharge after en falls
meas tran off_time when v(en)=$&half fall=1
meas tran empty_time when v(vdd_sw)=0.1 fall=1

* check each figure before printing it
if rise_delay <= 0 or fall_delay <= 0 or droop_peak <= 0 or droop_mean <= 0 or empty_time <= off_time
  echo measurement failed
  quit 1
end
let rise_ns = 1e9*rise_delay
let fall_ns = 1e9*fall_delay
let rail_at_good_pct = 100*rail_at_good/v(supply)[0]
let droop_peak_mv = 1e3*droop_peak
let droop_mean_mv = 1e3*droop_mean
let supply_ua = -1e6*supply_mean
let discharge_ns = 1e9*(empty_time - off_time)
echo "rail_good_rise_ns = $&rise_ns"
echo "rail_at_good_pct = $&rail_at_good_pct"
echo "rail_good_fall_ns = $&fall_ns"
echo "droop_peak_mv = $&droop_peak_mv"
echo "droop_mean_mv = $&droop_mean_mv"
echo "supply_ua = $&supply_ua"
echo "discharge_ns = $&discharge_ns"
quit 0
.endc

.end
