v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {R1 and R2 are rppd, the kit resistor with the narrowest corner spread} 0 -370 0 0 0.2 0.2 {}
T {M4 has five fingers of the cell current source width, so the mirror holds across corners} 0 -340 0 0 0.2 0.2 {}
T {bias held at vdd while en is low, so every cell settles with no current} 0 -310 0 0 0.2 0.2 {}
T {the diode runs five times the cell current, so bias settles within a nanosecond of enable} 0 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -160 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -140 -190 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -180 -160 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -140 -130 0 1 {name=l3 lab=en_b}
C {devices/lab_pin.sym} -140 -160 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -40 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -140 -70 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -140 -10 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -140 -40 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 lab=rtop}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/rppd.sym} 160 -160 0 0 {name=R1 w=0.5e-6 l=69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 -190 0 1 {name=l13 lab=rtop}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l14 lab=rmid}
C {sg13g2_pr/rppd.sym} 160 -40 0 0 {name=R2 w=0.5e-6 l=56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l15 lab=rmid}
C {devices/lab_pin.sym} 160 -10 0 1 {name=l16 lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=1.0u w=1.25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l17 lab=bias}
C {devices/lab_pin.sym} 280 60 0 0 {name=l18 lab=bias}
C {devices/lab_pin.sym} 320 90 0 1 {name=l19 lab=foot}
C {devices/lab_pin.sym} 320 60 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 180 0 0 {name=M5 l=0.13u w=5.0u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 1 {name=l21 lab=foot}
C {devices/lab_pin.sym} 280 180 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 320 210 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 180 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -160 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 440 -160 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l27 lab=bias}
C {devices/lab_pin.sym} 480 -160 0 1 {name=l28 lab=vdd}
C {devices/ipin.sym} -400 -40 0 0 {name=p1 lab=en}
C {devices/opin.sym} 600 0 0 0 {name=p2 lab=bias}
C {devices/iopin.sym} -400 -100 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p4 lab=vss}
