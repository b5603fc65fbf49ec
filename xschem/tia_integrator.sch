v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integration capacitor} -460 -260 0 0 0.3 0.3 {}
T {12.24 um square, 225 fF of area and 2 fF of perimeter, trimmed for the drawn node's wiring} -460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=C1 model=cap_cmim w=12.24e-6 l=12.24e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -30 0 0 {name=p1 lab=node}
C {lab_pin.sym} -400 30 0 0 {name=p2 lab=vss}
T {reset gate} -160 -260 0 0 0.3 0.3 {}
T {minimum devices, each junction on node counts against Cint} -160 -230 0 0 0.2 0.2 {}
T {pmos passes the 1.85 V bypass level, nmos the 0.65 V level} -160 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -100 0 0 {name=MNR l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=p3 lab=node}
C {lab_pin.sym} -120 -100 0 0 {name=p4 lab=reset}
C {lab_pin.sym} -80 -70 0 1 {name=p5 lab=vreset}
C {lab_pin.sym} -80 -100 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 100 0 0 {name=MPR l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 70 0 1 {name=p7 lab=vreset}
C {lab_pin.sym} -120 100 0 0 {name=p8 lab=reset_b}
C {lab_pin.sym} -80 130 0 1 {name=p9 lab=node}
C {lab_pin.sym} -80 100 0 1 {name=p10 lab=vdd}
T {integrate gate} 160 -260 0 0 0.3 0.3 {}
T {minimum size, both sides sit on node while integrating} 160 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 -100 0 0 {name=MNI l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -130 0 1 {name=p11 lab=iin}
C {lab_pin.sym} 200 -100 0 0 {name=p12 lab=integrate}
C {lab_pin.sym} 240 -70 0 1 {name=p13 lab=node}
C {lab_pin.sym} 240 -100 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 100 0 0 {name=MPI l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 70 0 1 {name=p15 lab=node}
C {lab_pin.sym} 200 100 0 0 {name=p16 lab=integrate_b}
C {lab_pin.sym} 240 130 0 1 {name=p17 lab=iin}
C {lab_pin.sym} 240 100 0 1 {name=p18 lab=vdd}
T {dump gate} 460 -260 0 0 0.3 0.3 {}
T {driven in antiphase so that the steered current always has a path} 460 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -100 0 0 {name=MND l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -130 0 1 {name=p19 lab=iin}
C {lab_pin.sym} 500 -100 0 0 {name=p20 lab=integrate_b}
C {lab_pin.sym} 540 -70 0 1 {name=p21 lab=vreset}
C {lab_pin.sym} 540 -100 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 100 0 0 {name=MPD l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=p23 lab=vreset}
C {lab_pin.sym} 500 100 0 0 {name=p24 lab=integrate}
C {lab_pin.sym} 540 130 0 1 {name=p25 lab=iin}
C {lab_pin.sym} 540 100 0 1 {name=p26 lab=vdd}
C {iopin.sym} -700 -140 0 0 {name=p27 lab=vdd}
C {iopin.sym} -700 -100 0 0 {name=p28 lab=vss}
C {iopin.sym} -700 -60 0 0 {name=p29 lab=iin}
C {iopin.sym} -700 -20 0 0 {name=p30 lab=node}
C {iopin.sym} -700 20 0 0 {name=p31 lab=vreset}
C {ipin.sym} -700 60 0 0 {name=p32 lab=reset}
C {ipin.sym} -700 100 0 0 {name=p33 lab=reset_b}
C {ipin.sym} -700 140 0 0 {name=p34 lab=integrate}
C {ipin.sym} -700 180 0 0 {name=p35 lab=integrate_b}
