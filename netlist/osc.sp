* Reatio oscillator core

.subckt reatio_osc en_cro en_rro1 en_rro2 cro rro1 rro2 vdd vss

* compared ring between the two references
xrro1 en_rro1 rro1 vdd vss reatio_rro1
xcro en_cro cro vdd vss reatio_cro
xrro2 en_rro2 rro2 vdd vss reatio_rro2

.ends reatio_osc
