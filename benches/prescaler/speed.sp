Reatio prescaler over its clock range

.include netlist/prescaler.sp
.include benches/prescaler/domain_load.inc

.param clock_mhz = 600

* supply and enable
vsupply supply 0 {vdd}
rsupply supply vdd 1
vprescaler vdd vdd_prescaler 0
ven en_source 0 pulse(0 {vdd} 1n 100p 100p 1 2)
xen en en_source vdd 0 sg13g2_buf_1

* clock through a kit buffer
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p {0.5e-6/clock_mhz - 100p} {1e-6/clock_mhz})
xclock clk clock_source vdd 0 sg13g2_buf_2

* prescaler with the four domain clock nets
vlogic logic 0 {vdd}
xdut clk en q1 q2 q1b q2b vdd_prescaler 0 reatio_prescaler
xloads q1 q2 q1b q2b logic 0 domain_clock_loads

.option method=gear reltol=1e-4
.save v(supply) v(clk) v(q1) v(q2) i(vprescaler)

.control
set num_threads=1
foreach frequency 250 600 1000
  echo running at $frequency MHz
  alterparam clock_mhz = $frequency
  reset
  let stop_time = 4e-9 + 40e-6/$frequency
  tran 1p $&stop_time 0 2p
  let half = v(supply)[0]/2

  * measure over eight q1 periods after four
  let clock_span = 0
  let q1_span = 0
  let q1_high = 0
  let q1_to_q2 = 0
  let charge = 0
  meas tran clock_span trig v(clk) val=$&half rise=4 targ v(clk) val=$&half rise=36
  meas tran q1_span trig v(q1) val=$&half rise=2 targ v(q1) val=$&half rise=10
  meas tran q1_high trig v(q1) val=$&half rise=4 targ v(q1) val=$&half fall=4
  meas tran q1_to_q2 trig v(q1) val=$&half rise=4 targ v(q2) val=$&half rise=4
  meas tran start when v(q1)=$&half rise=2
  meas tran stop when v(q1)=$&half rise=10
  meas tran charge integ i(vprescaler) from=start to=stop

  * check each figure before printing it
  if clock_span <= 0 or q1_span <= 0 or q1_high <= 0 or q1_to_q2 <= 0 or charge <= 0
    echo measurement failed at $frequency MHz
    quit 1
  end
  let ratio = (q1_span/8)/(clock_span/32)
  let duty_pct = 100*q1_high/(q1_span/8)
  let q1_to_q2_periods = q1_to_q2/(clock_span/32)
  let supply_ua = 1e6*charge/q1_span
  echo "ratio_$frequency = $&ratio"
  echo "duty_pct_$frequency = $&duty_pct"
  echo "q1_to_q2_periods_$frequency = $&q1_to_q2_periods"
  echo "supply_ua_$frequency = $&supply_ua"
end
quit 0
.endc

.end
