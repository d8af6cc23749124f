* MOS-capacitor reference ring oscillator

.subckt reatio_rro1 en out vdd vss
* enable stage
xstage0 y8 en ring vdd vss reatio_mcnand

* eight loaded stages
xstage1 ring vdd y1 vdd vss reatio_mcnand
xstage2 y1 vdd y2 vdd vss reatio_mcnand
xstage3 y2 vdd y3 vdd vss reatio_mcnand
xstage4 y3 vdd y4 vdd vss reatio_mcnand
xstage5 y4 vdd y5 vdd vss reatio_mcnand
xstage6 y5 vdd y6 vdd vss reatio_mcnand
xstage7 y6 vdd y7 vdd vss reatio_mcnand
xstage8 y7 vdd y8 vdd vss reatio_mcnand

* output buffer
xbuffer ring out vdd vss reatio_ringbuf
.ends reatio_rro1
