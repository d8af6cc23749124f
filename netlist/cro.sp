* Compared ring oscillator

.subckt reatio_cro en out vdd vss
* enable stage and four inverters
xnand ring en n0 vdd vss reatio_nand2
xinv1 n0 n1 vdd vss reatio_inv
xinv2 n1 n2 vdd vss reatio_inv
xinv3 n2 n3 vdd vss reatio_inv
xinv4 n3 ring vdd vss reatio_inv

* stage loads
xcl0 n0 vss cap_cmim w=1.5e-6 l=1.5e-6 m=1
xcl1 n1 vss cap_cmim w=1.5e-6 l=1.5e-6 m=1
xcl2 n2 vss cap_cmim w=1.5e-6 l=1.5e-6 m=1
xcl3 n3 vss cap_cmim w=1.5e-6 l=1.5e-6 m=1
xcl4 ring vss cap_cmim w=1.5e-6 l=1.5e-6 m=1

* output buffer
xbuffer ring out vdd vss reatio_ringbuf
.ends reatio_cro
