Reatio logic under d_cosim with stand-in rings

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd = 1.2

* supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* host controls through kit buffers
ven en_source 0 pulse(0 {vdd} 20n 100p 100p 1 2)
vgood good_source 0 pulse(0 {vdd} 40n 100p 100p 1 2)
vfine fine_source 0 0
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xen en en_source vdd 0 sg13g2_buf_1
xgood rail_good good_source vdd 0 sg13g2_buf_1
xfine fine fine_source vdd 0 sg13g2_buf_1
xclk clk clk_source vdd 0 sg13g2_buf_1

* Stand-in rings run freely from rail_good, before the domains arm. The four
* phases start low and rise one compared-ring period apart.
vq1 q1_source 0 pulse(0 {vdd} 41n 100p 100p 3.2333n 6.6667n)
vq2 q2_source 0 pulse(0 {vdd} 42.6667n 100p 100p 3.2333n 6.6667n)
vq1b q1b_source 0 pulse(0 {vdd} 44.3333n 100p 100p 3.2333n 6.6667n)
vq2b q2b_source 0 pulse(0 {vdd} 46n 100p 100p 3.2333n 6.6667n)
vrro1 rro1_source 0 pulse(0 {vdd} 45n 100p 100p 34.9n 70n)
vrro2 rro2_source 0 pulse(0 {vdd} 48n 100p 100p 64.9n 130n)
xq1 q1 q1_source vdd 0 sg13g2_buf_4
xq2 q2 q2_source vdd 0 sg13g2_buf_4
xq1b q1b q1b_source vdd 0 sg13g2_buf_4
xq2b q2b q2b_source vdd 0 sg13g2_buf_4
xrro1 rro1 rro1_source vdd 0 sg13g2_buf_1
xrro2 rro2 rro2_source vdd 0 sg13g2_buf_1

* logic with its bridges
xlogic en rail_good fine clk q1 q2 q1b q2b rro1 rro2 stop done vdd vdd 0 reatio_cosim_spice

* loads of the logic's outputs
xload_stop stop_load stop vdd 0 sg13g2_buf_1
xload_done done_load done vdd 0 sg13g2_buf_1

.include reatio_cosim.inc

.option method=gear reltol=1e-4
.save v(done) v(stop)
.tran 10p 1.8u 0 50p

.control
set num_threads=1
stop when v(done) > 0.6
run
let done_s = 0
meas tran done_s when v(done)=0.6 rise=1
if done_s <= 0
  echo cosim demo: done never rose
  quit 1
end
echo cosim demo: done at the isolation gate $&done_s s
quit 0
.endc

.end
