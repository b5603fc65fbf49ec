v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source follower} -160 -260 0 0 0.3 0.3 {}
T {wide and short: |Vgs| 0.81 V at ss, 0 C and 10 uA, and gm for the settling tail} -160 -230 0 0 0.2 0.2 {}
T {own n-well on the source removes the body effect} -160 -210 0 0 0.2 0.2 {}
T {its gate charge returns to node once selected, so only Cgd adds to Cint at read} -160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 0 0 0 {name=MF l=0.4u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=p1 lab=source}
C {lab_pin.sym} -120 0 0 0 {name=p2 lab=node}
C {lab_pin.sym} -80 30 0 1 {name=p3 lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=p4 lab=source}
T {column select} 160 -260 0 0 0.3 0.3 {}
T {transmission gate, the pmos alone loses 1 V of overdrive to body effect at the 1.5 V end of col} 160 -230 0 0 0.2 0.2 {}
T {wide, its on-resistance carries the 10 uA and sets the gain change over the window} 160 -210 0 0 0.2 0.2 {}
T {pmos five times the nmos width keeps the sum of the two conductances flat from 1.5 to 2.8 V} 160 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -60 0 0 {name=MSP l=0.4u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -90 0 1 {name=p5 lab=source}
C {lab_pin.sym} 200 -60 0 0 {name=p6 lab=select_b}
C {lab_pin.sym} 240 -30 0 1 {name=p7 lab=col}
C {lab_pin.sym} 240 -60 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 100 0 0 {name=MSN l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 70 0 1 {name=p19 lab=col}
C {lab_pin.sym} 200 100 0 0 {name=p20 lab=select}
C {lab_pin.sym} 240 130 0 1 {name=p21 lab=source}
C {lab_pin.sym} 240 100 0 1 {name=p22 lab=vss}
T {source clamp} 460 -260 0 0 0.3 0.3 {}
T {holds the follower source at vss while deselected, so that its gate charge} 460 -230 0 0 0.2 0.2 {}
T {at reset does not depend on the previous sample} 460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MC l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=p9 lab=source}
C {lab_pin.sym} 500 0 0 0 {name=p10 lab=select_b}
C {lab_pin.sym} 540 30 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=p12 lab=vss}
C {iopin.sym} -500 -140 0 0 {name=p13 lab=vdd}
C {iopin.sym} -500 -100 0 0 {name=p14 lab=vss}
C {ipin.sym} -500 -60 0 0 {name=p15 lab=node}
C {opin.sym} -500 -20 0 0 {name=p16 lab=col}
C {ipin.sym} -500 20 0 0 {name=p17 lab=select}
C {ipin.sym} -500 60 0 0 {name=p18 lab=select_b}
