* Thyristor reference ring oscillator

.subckt reatio_rro2 en out vdd vss
* bias and enable stage
xbias en bias vdd vss reatio_thyrbias
xnand x6 en ring vdd vss reatio_nand2

* six thyristor cells
xthyr1 ring x1 bias vdd vss reatio_thyr
xthyr2 x1 x2 bias vdd vss reatio_thyr
xthyr3 x2 x3 bias vdd vss reatio_thyr
xthyr4 x3 x4 bias vdd vss reatio_thyr
xthyr5 x4 x5 bias vdd vss reatio_thyr
xthyr6 x5 x6 bias vdd vss reatio_thyr

* output buffer
xbuffer ring out vdd vss reatio_ringbuf
.ends reatio_rro2
