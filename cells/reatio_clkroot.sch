v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=clk_b}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {clk load as a buf_2 input} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l7 lab=clk_b}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l8 lab=vdd}
T {holds clk_b high while parked} 460 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=clk_b}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=stack}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {clk on top for the shorter path} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=stack}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {as wide as its series partner} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M5 l=0.13u w=3.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l18 lab=clk_b}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l19 lab=clk_gated}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l20 lab=vdd}
T {drives sixteen clock gates of four flip-flops} 860 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M6 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l21 lab=clk_gated}
C {devices/lab_pin.sym} 780 100 0 0 {name=l22 lab=clk_b}
C {devices/lab_pin.sym} 820 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l24 lab=vss}
T {half the pull-up} 860 80 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -60 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 -20 0 0 {name=p3 lab=clk_gated}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p5 lab=vss}
