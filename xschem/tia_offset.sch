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
C {iopin.sym} -500 -140 0 0 {name=p5 lab=ibias}
C {ipin.sym} -500 -100 0 0 {name=p6 lab=add}
C {ipin.sym} -500 -60 0 0 {name=p7 lab=add_b}
C {ipin.sym} -500 -20 0 0 {name=p8 lab=subtract}
C {ipin.sym} -500 20 0 0 {name=p9 lab=subtract_b}
C {ipin.sym} -500 60 0 0 {name=p10 lab=bypass}
C {ipin.sym} -500 100 0 0 {name=p11 lab=bypass_b}
C {ipin.sym} -500 140 0 0 {name=p12 lab=div4}
C {ipin.sym} -500 180 0 0 {name=p13 lab=div4_b}
C {ipin.sym} -500 220 0 0 {name=p14 lab=div8}
C {ipin.sym} -500 260 0 0 {name=p15 lab=div8_b}
C {ipin.sym} -500 300 0 0 {name=p16 lab=div16}
C {ipin.sym} -500 340 0 0 {name=p17 lab=div16_b}
C {ipin.sym} -500 380 0 0 {name=p18 lab=div32}
C {ipin.sym} -500 420 0 0 {name=p19 lab=div32_b}
T {ioff reference and add sink} -60 -300 0 0 0.3 0.3 {}
T {no node is left floating behind an off switch. A copy held in deep triode that way stopped the transient at the first add edge.} -60 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MR l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=ioff}
C {lab_pin.sym} 20 30 0 1 {name=l22 lab=ioff}
C {lab_pin.sym} 20 0 0 1 {name=l23 lab=vdd}
T {diode at a quarter of ioff} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MC l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l25 lab=ioff}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=nd}
C {lab_pin.sym} 20 200 0 1 {name=l27 lab=vdd}
T {feeds nd in every mode, so the sink gates never start from vss} 90 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MND l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l28 lab=nd}
C {lab_pin.sym} -20 400 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 20 430 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNS[3:0] l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l32 lab=ta}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=nd}
C {lab_pin.sym} 20 630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l35 lab=vss}
T {four separate 32 um2 units (not m=4), long l for the 1200 to 1 span of ioff} 90 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNT l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l36 lab=elec}
C {lab_pin.sym} -20 800 0 0 {name=l37 lab=add}
C {lab_pin.sym} 20 830 0 1 {name=l38 lab=ta}
C {lab_pin.sym} 20 800 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNH l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l41 lab=add_b}
C {lab_pin.sym} 20 1030 0 1 {name=l42 lab=ta}
C {lab_pin.sym} 20 1000 0 1 {name=l43 lab=vss}
T {steers the sink to vdd while add is off, ta sits at 1.9 to 2.6 V and mnt sees a negative vgs} 90 980 0 0 0.2 0.2 {}
T {subtract source} 1340 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MPS[3:0] l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l45 lab=ioff}
C {lab_pin.sym} 1420 30 0 1 {name=l46 lab=ts}
C {lab_pin.sym} 1420 0 0 1 {name=l47 lab=vdd}
T {gates stay on the reference diode in every mode} 1490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MPT l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l48 lab=ts}
C {lab_pin.sym} 1380 200 0 0 {name=l49 lab=subtract}
C {lab_pin.sym} 1420 230 0 1 {name=l50 lab=elec}
C {lab_pin.sym} 1420 200 0 1 {name=l51 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 400 0 0 {name=MPH l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l52 lab=ts}
C {lab_pin.sym} 1380 400 0 0 {name=l53 lab=subtract}
C {lab_pin.sym} 1420 430 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l55 lab=vdd}
T {steers the source to vss while subtract is off, ts stays a threshold up (0.8 to 1.6 V), close to elec} 1490 380 0 0 0.2 0.2 {}
T {standing sink reference} 2740 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MSP1 l=9u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 2780 0 0 0 {name=l57 lab=ibias}
C {lab_pin.sym} 2820 30 0 1 {name=l58 lab=sp1}
C {lab_pin.sym} 2820 0 0 1 {name=l59 lab=vdd}
T {three in series copy the 1 uA diode at 0.3 uA, a single 0.3 um wide copy ran 18 % high} 2890 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 200 0 0 {name=MSP2 l=9u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l60 lab=sp1}
C {lab_pin.sym} 2780 200 0 0 {name=l61 lab=ibias}
C {lab_pin.sym} 2820 230 0 1 {name=l62 lab=sp2}
C {lab_pin.sym} 2820 200 0 1 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 400 0 0 {name=MSP3 l=9u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l64 lab=sp2}
C {lab_pin.sym} 2780 400 0 0 {name=l65 lab=ibias}
C {lab_pin.sym} 2820 430 0 1 {name=l66 lab=sd}
C {lab_pin.sym} 2820 400 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MSD[1:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l68 lab=sd}
C {lab_pin.sym} 2780 600 0 0 {name=l69 lab=sd}
C {lab_pin.sym} 2820 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l71 lab=vss}
T {two units, 0.15 uA each} 2890 580 0 0 0.2 0.2 {}
T {standing sink, r4} 4140 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 0 {name=MS4 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l72 lab=ss}
C {lab_pin.sym} 4180 0 0 0 {name=l73 lab=g4}
C {lab_pin.sym} 4220 30 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 4220 0 0 1 {name=l75 lab=vss}
T {0.15 uA, the lowest m2 current of r4} 4290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 200 0 0 {name=MG4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l76 lab=sd}
C {lab_pin.sym} 4180 200 0 0 {name=l77 lab=div4}
C {lab_pin.sym} 4220 230 0 1 {name=l78 lab=g4}
C {lab_pin.sym} 4220 200 0 1 {name=l79 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 400 0 0 {name=MG4L l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l80 lab=g4}
C {lab_pin.sym} 4180 400 0 0 {name=l81 lab=div4_b}
C {lab_pin.sym} 4220 430 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 4220 400 0 1 {name=l83 lab=vss}
T {standing sink, r8} 5540 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 0 0 0 {name=MS8[1:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 1 {name=l84 lab=ss}
C {lab_pin.sym} 5580 0 0 0 {name=l85 lab=g8}
C {lab_pin.sym} 5620 30 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 5620 0 0 1 {name=l87 lab=vss}
T {0.3 uA, the lowest m2 current of r8} 5690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 200 0 0 {name=MG8 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 170 0 1 {name=l88 lab=sd}
C {lab_pin.sym} 5580 200 0 0 {name=l89 lab=div8}
C {lab_pin.sym} 5620 230 0 1 {name=l90 lab=g8}
C {lab_pin.sym} 5620 200 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 400 0 0 {name=MG8L l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 370 0 1 {name=l92 lab=g8}
C {lab_pin.sym} 5580 400 0 0 {name=l93 lab=div8_b}
C {lab_pin.sym} 5620 430 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 5620 400 0 1 {name=l95 lab=vss}
T {standing sink, r16} 6940 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 0 0 0 {name=MS16[3:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 1 {name=l96 lab=ss}
C {lab_pin.sym} 6980 0 0 0 {name=l97 lab=g16}
C {lab_pin.sym} 7020 30 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 7020 0 0 1 {name=l99 lab=vss}
T {0.6 uA, the lowest m2 current of r16} 7090 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 200 0 0 {name=MG16 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 170 0 1 {name=l100 lab=sd}
C {lab_pin.sym} 6980 200 0 0 {name=l101 lab=div16}
C {lab_pin.sym} 7020 230 0 1 {name=l102 lab=g16}
C {lab_pin.sym} 7020 200 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 400 0 0 {name=MG16L l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 370 0 1 {name=l104 lab=g16}
C {lab_pin.sym} 6980 400 0 0 {name=l105 lab=div16_b}
C {lab_pin.sym} 7020 430 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 7020 400 0 1 {name=l107 lab=vss}
T {standing sink, r32} 8340 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 0 0 0 {name=MS32[7:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 -30 0 1 {name=l108 lab=ss}
C {lab_pin.sym} 8380 0 0 0 {name=l109 lab=g32}
C {lab_pin.sym} 8420 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 8420 0 0 1 {name=l111 lab=vss}
T {1.2 uA, the lowest m2 current of r32} 8490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 200 0 0 {name=MG32 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 170 0 1 {name=l112 lab=sd}
C {lab_pin.sym} 8380 200 0 0 {name=l113 lab=div32}
C {lab_pin.sym} 8420 230 0 1 {name=l114 lab=g32}
C {lab_pin.sym} 8420 200 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 400 0 0 {name=MG32L l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 370 0 1 {name=l116 lab=g32}
C {lab_pin.sym} 8380 400 0 0 {name=l117 lab=div32_b}
C {lab_pin.sym} 8420 430 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 8420 400 0 1 {name=l119 lab=vss}
T {standing sink output} 9740 -300 0 0 0.3 0.3 {}
T {on in r4 to r32 with the offset off, steered to vdd otherwise} 9740 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 0 0 0 {name=MSA l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 -30 0 1 {name=l120 lab=ss}
C {lab_pin.sym} 9780 0 0 0 {name=l121 lab=bypass_b}
C {lab_pin.sym} 9820 30 0 1 {name=l122 lab=s1}
C {lab_pin.sym} 9820 0 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 200 0 0 {name=MSB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 170 0 1 {name=l124 lab=s1}
C {lab_pin.sym} 9780 200 0 0 {name=l125 lab=add_b}
C {lab_pin.sym} 9820 230 0 1 {name=l126 lab=s2}
C {lab_pin.sym} 9820 200 0 1 {name=l127 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 400 0 0 {name=MSC l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 370 0 1 {name=l128 lab=s2}
C {lab_pin.sym} 9780 400 0 0 {name=l129 lab=subtract_b}
C {lab_pin.sym} 9820 430 0 1 {name=l130 lab=elec}
C {lab_pin.sym} 9820 400 0 1 {name=l131 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 9800 600 0 0 {name=MSH[2:0] l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9820 570 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 9780 600 0 0 {name=l133 lab=bypass,add,subtract}
C {lab_pin.sym} 9820 630 0 1 {name=l134 lab=ss}
C {lab_pin.sym} 9820 600 0 1 {name=l135 lab=vss}
T {one steering device for each of bypass, add and subtract} 9890 580 0 0 0.2 0.2 {}
