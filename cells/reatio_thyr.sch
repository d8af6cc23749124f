v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {M3 ramps out down at the bias current, then M5 and M4 regenerate} 0 -300 0 0 0.2 0.2 {}
T {M7 limits the pull-down of y to the bias current, so M5 fires at a fixed overdrive} 0 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 lab=foot}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M3 l=1.0u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} -20 40 0 0 {name=l10 lab=bias}
C {devices/lab_pin.sym} 20 70 0 1 {name=l11 lab=foot}
C {devices/lab_pin.sym} 20 40 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 40 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 180 10 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 140 40 0 0 {name=l14 lab=y}
C {devices/lab_pin.sym} 180 70 0 1 {name=l15 lab=foot}
C {devices/lab_pin.sym} 180 40 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -160 0 0 {name=M5 l=0.13u w=8.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -190 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l19 lab=y}
C {devices/lab_pin.sym} 340 -160 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 40 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 10 0 1 {name=l21 lab=y}
C {devices/lab_pin.sym} 300 40 0 0 {name=l22 lab=out}
C {devices/lab_pin.sym} 340 70 0 1 {name=l23 lab=ylim}
C {devices/lab_pin.sym} 340 40 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=M7 l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 130 0 1 {name=l25 lab=ylim}
C {devices/lab_pin.sym} 300 160 0 0 {name=l26 lab=bias}
C {devices/lab_pin.sym} 340 190 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 340 160 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 40 0 0 {name=C1 model=cap_cmim w=10.1e-6 l=10.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 10 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 480 70 0 1 {name=l30 lab=vss}
C {devices/ipin.sym} -200 -40 0 0 {name=p1 lab=in}
C {devices/opin.sym} 600 0 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=bias}
C {devices/iopin.sym} -200 -100 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=vss}
