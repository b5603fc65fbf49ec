v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pmos twice the nmos width for a near-symmetric switch point} 60 -150 0 0 0.2 0.2 {}
T {small, drives a few switch gates} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=p2 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=p3 lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=p4 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p5 lab=out}
C {lab_pin.sym} -20 100 0 0 {name=p6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p8 lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p10 lab=vss}
C {ipin.sym} -300 -20 0 0 {name=p11 lab=in}
C {opin.sym} -300 20 0 0 {name=p12 lab=out}
