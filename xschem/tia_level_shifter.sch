v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input complement at vddl} -460 -260 0 0 0.3 0.3 {}
T {hv devices at 1.08 V still switch, only slowly} -460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -100 0 0 {name=MPI l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=p1 lab=vddl}
C {lab_pin.sym} -380 -100 0 1 {name=p2 lab=vddl}
C {lab_pin.sym} -420 -100 0 0 {name=p3 lab=in}
C {lab_pin.sym} -380 -70 0 1 {name=p4 lab=in_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=MNI l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=p5 lab=in_b}
C {lab_pin.sym} -420 100 0 0 {name=p6 lab=in}
C {lab_pin.sym} -380 130 0 1 {name=p7 lab=vss}
C {lab_pin.sym} -380 100 0 1 {name=p8 lab=vss}
T {cross-coupled latch} -100 -260 0 0 0.3 0.3 {}
T {long, weak pull-ups so that the pull-downs win at 0.3 V overdrive} -100 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -100 0 0 {name=MPA l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -130 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} -40 -100 0 1 {name=p10 lab=vdd}
C {lab_pin.sym} -80 -100 0 0 {name=p11 lab=right}
C {lab_pin.sym} -40 -70 0 1 {name=p12 lab=left}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -100 0 0 {name=MPB l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -130 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 160 -100 0 1 {name=p14 lab=vdd}
C {lab_pin.sym} 120 -100 0 0 {name=p15 lab=left}
C {lab_pin.sym} 160 -70 0 1 {name=p16 lab=right}
T {wide pull-downs, gate swing is only vddl} -100 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 100 0 0 {name=MNA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 70 0 1 {name=p17 lab=left}
C {lab_pin.sym} -80 100 0 0 {name=p18 lab=in}
C {lab_pin.sym} -40 130 0 1 {name=p19 lab=vss}
C {lab_pin.sym} -40 100 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 100 0 0 {name=MNB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 70 0 1 {name=p21 lab=right}
C {lab_pin.sym} 120 100 0 0 {name=p22 lab=in_b}
C {lab_pin.sym} 160 130 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 160 100 0 1 {name=p24 lab=vss}
T {output buffer} 300 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -100 0 0 {name=MPO l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -130 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 380 -100 0 1 {name=p26 lab=vdd}
C {lab_pin.sym} 340 -100 0 0 {name=p27 lab=left}
C {lab_pin.sym} 380 -70 0 1 {name=p28 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 100 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=p29 lab=out}
C {lab_pin.sym} 340 100 0 0 {name=p30 lab=left}
C {lab_pin.sym} 380 130 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 380 100 0 1 {name=p32 lab=vss}
C {iopin.sym} -700 -100 0 0 {name=p33 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p34 lab=vddl}
C {iopin.sym} -700 -20 0 0 {name=p35 lab=vss}
C {ipin.sym} -700 20 0 0 {name=p36 lab=in}
C {opin.sym} -700 60 0 0 {name=p37 lab=out}
