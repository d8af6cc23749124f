v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {the data input of reatio_tspc, on buffer taps that feed no flip-flop} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=x}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {as M2 of the flip-flop} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {as M3 of the flip-flop} 60 80 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 60 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p3 lab=vss}
