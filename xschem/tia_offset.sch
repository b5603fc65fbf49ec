v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=elec}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=ioff}
C {ipin.sym} -500 -140 0 0 {name=p5 lab=add}
C {ipin.sym} -500 -100 0 0 {name=p6 lab=add_b}
C {ipin.sym} -500 -60 0 0 {name=p7 lab=subtract}
C {ipin.sym} -500 -20 0 0 {name=p8 lab=subtract_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MR l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=ioff}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ioff}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {reference diode at a quarter of ioff} -60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MC l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l13 lab=cp}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=ioff}
C {lab_pin.sym} 220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 120 0 0 {name=MCS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l17 lab=nd}
C {lab_pin.sym} 180 120 0 0 {name=l18 lab=add_b}
C {lab_pin.sym} 220 90 0 1 {name=l19 lab=cp}
C {lab_pin.sym} 220 120 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 260 0 0 {name=MND l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l21 lab=nd}
C {lab_pin.sym} 180 260 0 0 {name=l22 lab=nd}
C {lab_pin.sym} 220 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 220 260 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 260 0 0 {name=MNO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 70 230 0 1 {name=l25 lab=nd}
C {lab_pin.sym} 30 260 0 0 {name=l26 lab=add_b}
C {lab_pin.sym} 70 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 70 260 0 1 {name=l28 lab=vss}
T {32 um2 units, long l for the 1200 to 1 span of ioff} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 260 0 0 {name=MNS[3:0] l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=ta}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=nd}
C {lab_pin.sym} 420 290 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 260 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=MNT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l33 lab=elec}
C {lab_pin.sym} 380 120 0 0 {name=l34 lab=add}
C {lab_pin.sym} 420 150 0 1 {name=l35 lab=ta}
C {lab_pin.sym} 420 120 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 120 0 0 {name=MNH l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l37 lab=ta}
C {lab_pin.sym} 580 120 0 0 {name=l38 lab=add}
C {lab_pin.sym} 620 90 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 120 0 1 {name=l40 lab=vdd}
T {four separate units, not m=4} 340 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MPS[3:0] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l41 lab=ts}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=sg}
C {lab_pin.sym} 920 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 120 0 0 {name=MPT l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 1 {name=l45 lab=ts}
C {lab_pin.sym} 880 120 0 0 {name=l46 lab=subtract}
C {lab_pin.sym} 920 150 0 1 {name=l47 lab=elec}
C {lab_pin.sym} 920 120 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 120 0 0 {name=MPH l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 150 0 1 {name=l49 lab=ts}
C {lab_pin.sym} 1080 120 0 0 {name=l50 lab=subtract}
C {lab_pin.sym} 1120 90 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1120 120 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -150 0 0 {name=MPG l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -120 0 1 {name=l53 lab=sg}
C {lab_pin.sym} 680 -150 0 0 {name=l54 lab=subtract_b}
C {lab_pin.sym} 720 -180 0 1 {name=l55 lab=ioff}
C {lab_pin.sym} 720 -150 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -150 0 0 {name=MPU l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -120 0 1 {name=l57 lab=sg}
C {lab_pin.sym} 880 -150 0 0 {name=l58 lab=subtract}
C {lab_pin.sym} 920 -180 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 920 -150 0 1 {name=l60 lab=vdd}
T {off: nmos series switch with its inner node at vdd, so the switch} 340 400 0 0 0.2 0.2 {}
T {sees a negative vgs from elec and the leakage stays in the fA range} 340 420 0 0 0.2 0.2 {}
