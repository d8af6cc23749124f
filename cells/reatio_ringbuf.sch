v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {one trip point for every load of the ring output} 0 -250 0 0 0.2 0.2 {}
T {inverting, so the output parks low with the ring node high} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=first}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {small, loads the ring node by about 1 fF} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=first}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {half the pull-up} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=first}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=second}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=vdd}
T {taper two} 460 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l13 lab=second}
C {devices/lab_pin.sym} 380 100 0 0 {name=l14 lab=first}
C {devices/lab_pin.sym} 420 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l16 lab=vss}
T {half the pull-up} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M5 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l18 lab=second}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l20 lab=vdd}
T {drives a clock-gate pin and about 30 um of wire in the logic} 860 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 780 100 0 0 {name=l22 lab=second}
C {devices/lab_pin.sym} 820 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l24 lab=vss}
T {half the pull-up} 860 80 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -60 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p4 lab=vss}
