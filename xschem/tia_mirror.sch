v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -220 0 0 {name=p3 lab=drain}
C {iopin.sym} -700 -180 0 0 {name=p4 lab=out}
C {ipin.sym} -700 -140 0 0 {name=p5 lab=bypass}
C {ipin.sym} -700 -100 0 0 {name=p6 lab=bypass_b}
C {ipin.sym} -700 -60 0 0 {name=p7 lab=div4}
C {ipin.sym} -700 -20 0 0 {name=p8 lab=div4_b}
C {ipin.sym} -700 20 0 0 {name=p9 lab=div8}
C {ipin.sym} -700 60 0 0 {name=p10 lab=div8_b}
C {ipin.sym} -700 100 0 0 {name=p11 lab=div16}
C {ipin.sym} -700 140 0 0 {name=p12 lab=div16_b}
C {ipin.sym} -700 180 0 0 {name=p13 lab=div32}
C {ipin.sym} -700 220 0 0 {name=p14 lab=div32_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MUA[3:0] l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=a[3:0]}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=g}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MUB[3:0] l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=c[3:0]}
C {lab_pin.sym} -20 100 0 0 {name=l20 lab=g}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=a[3:0]}
C {lab_pin.sym} 20 100 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MUC[3:0] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=g}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=g}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=c[3:0]}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=vdd}
T {input units 0 to 3} -60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MUA[7:4] l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l27 lab=a[7:4]}
C {lab_pin.sym} 280 0 0 0 {name=l28 lab=g2}
C {lab_pin.sym} 320 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MUB[7:4] l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l31 lab=c[7:4]}
C {lab_pin.sym} 280 100 0 0 {name=l32 lab=g2}
C {lab_pin.sym} 320 70 0 1 {name=l33 lab=a[7:4]}
C {lab_pin.sym} 320 100 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MUC[7:4] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l35 lab=g}
C {lab_pin.sym} 280 200 0 0 {name=l36 lab=g2}
C {lab_pin.sym} 320 170 0 1 {name=l37 lab=c[7:4]}
C {lab_pin.sym} 320 200 0 1 {name=l38 lab=vdd}
T {input units 4 to 7} 240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MUA[15:8] l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l39 lab=a[15:8]}
C {lab_pin.sym} 580 0 0 0 {name=l40 lab=g3}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=MUB[15:8] l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l43 lab=c[15:8]}
C {lab_pin.sym} 580 100 0 0 {name=l44 lab=g3}
C {lab_pin.sym} 620 70 0 1 {name=l45 lab=a[15:8]}
C {lab_pin.sym} 620 100 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MUC[15:8] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l47 lab=g}
C {lab_pin.sym} 580 200 0 0 {name=l48 lab=g3}
C {lab_pin.sym} 620 170 0 1 {name=l49 lab=c[15:8]}
C {lab_pin.sym} 620 200 0 1 {name=l50 lab=vdd}
T {input units 8 to 15} 540 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MUA[31:16] l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l51 lab=a[31:16]}
C {lab_pin.sym} 880 0 0 0 {name=l52 lab=g4}
C {lab_pin.sym} 920 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 100 0 0 {name=MUB[31:16] l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l55 lab=c[31:16]}
C {lab_pin.sym} 880 100 0 0 {name=l56 lab=g4}
C {lab_pin.sym} 920 70 0 1 {name=l57 lab=a[31:16]}
C {lab_pin.sym} 920 100 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MUC[31:16] l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l59 lab=g}
C {lab_pin.sym} 880 200 0 0 {name=l60 lab=g4}
C {lab_pin.sym} 920 170 0 1 {name=l61 lab=c[31:16]}
C {lab_pin.sym} 920 200 0 1 {name=l62 lab=vdd}
T {input units 16 to 31} 840 260 0 0 0.2 0.2 {}
T {unit is two 0.8u/10u in series, 16 um2 of gate for the ratio sigma} -60 -80 0 0 0.2 0.2 {}
T {every unit its own instance, since m copies share one mismatch draw} -60 -60 0 0 0.2 0.2 {}
T {cascode on the unit gate holds the unit vds equal on both sides} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MOA l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l63 lab=oa}
C {lab_pin.sym} 1380 0 0 0 {name=l64 lab=g}
C {lab_pin.sym} 1420 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 100 0 0 {name=MOB l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l67 lab=oc}
C {lab_pin.sym} 1380 100 0 0 {name=l68 lab=g}
C {lab_pin.sym} 1420 70 0 1 {name=l69 lab=oa}
C {lab_pin.sym} 1420 100 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 200 0 0 {name=MOC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l71 lab=oo}
C {lab_pin.sym} 1380 200 0 0 {name=l72 lab=g}
C {lab_pin.sym} 1420 170 0 1 {name=l73 lab=oc}
C {lab_pin.sym} 1420 200 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 320 0 0 {name=MSO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 1 {name=l75 lab=oo}
C {lab_pin.sym} 1380 320 0 0 {name=l76 lab=bypass_b}
C {lab_pin.sym} 1420 350 0 1 {name=l77 lab=out}
C {lab_pin.sym} 1420 320 0 1 {name=l78 lab=vss}
T {output unit} 1340 380 0 0 0.2 0.2 {}
T {the nmos keeps the pmos gidl off out in bypass} 1340 400 0 0 0.2 0.2 {}
T {(8 pA at ff 70 C with out at 0.85 V without it)} 1340 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MDA[1:0] l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1720 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 100 0 0 {name=MDB[1:0] l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 130 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1720 70 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1720 100 0 1 {name=l86 lab=vdd}
T {row-end dummies} 1640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MSI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l87 lab=g}
C {lab_pin.sym} -20 500 0 0 {name=l88 lab=bypass_b}
C {lab_pin.sym} 20 530 0 1 {name=l89 lab=drain}
C {lab_pin.sym} 20 500 0 1 {name=l90 lab=vss}
T {nmos, so its gate is far below both ends in bypass} -60 560 0 0 0.2 0.2 {}
T {a pmos here leaks 10 pA at ff 70 C} -60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MSU l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l91 lab=g}
C {lab_pin.sym} -20 700 0 0 {name=l92 lab=bypass_b}
C {lab_pin.sym} 20 670 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l94 lab=vdd}
T {gate to vdd in bypass so the output unit is off} -60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=MSG2A l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 1 {name=l95 lab=g2}
C {lab_pin.sym} 280 500 0 0 {name=l96 lab=div8_b}
C {lab_pin.sym} 320 470 0 1 {name=l97 lab=g}
C {lab_pin.sym} 320 500 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 500 0 0 {name=MSG2B l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 530 0 1 {name=l99 lab=g2}
C {lab_pin.sym} 430 500 0 0 {name=l100 lab=div16_b}
C {lab_pin.sym} 470 470 0 1 {name=l101 lab=g}
C {lab_pin.sym} 470 500 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=MSG2C l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 1 {name=l103 lab=g2}
C {lab_pin.sym} 580 500 0 0 {name=l104 lab=div32_b}
C {lab_pin.sym} 620 470 0 1 {name=l105 lab=g}
C {lab_pin.sym} 620 500 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 700 0 0 {name=MPG2A l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 1 {name=l107 lab=p2a}
C {lab_pin.sym} 280 700 0 0 {name=l108 lab=div8}
C {lab_pin.sym} 320 670 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 320 700 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=MPG2B l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 830 0 1 {name=l111 lab=p2b}
C {lab_pin.sym} 280 800 0 0 {name=l112 lab=div16}
C {lab_pin.sym} 320 770 0 1 {name=l113 lab=p2a}
C {lab_pin.sym} 320 800 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 900 0 0 {name=MPG2C l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l115 lab=g2}
C {lab_pin.sym} 280 900 0 0 {name=l116 lab=div32}
C {lab_pin.sym} 320 870 0 1 {name=l117 lab=p2b}
C {lab_pin.sym} 320 900 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=MSG3A l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l119 lab=g3}
C {lab_pin.sym} 780 500 0 0 {name=l120 lab=div16_b}
C {lab_pin.sym} 820 470 0 1 {name=l121 lab=g}
C {lab_pin.sym} 820 500 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 500 0 0 {name=MSG3B l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 970 530 0 1 {name=l123 lab=g3}
C {lab_pin.sym} 930 500 0 0 {name=l124 lab=div32_b}
C {lab_pin.sym} 970 470 0 1 {name=l125 lab=g}
C {lab_pin.sym} 970 500 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 700 0 0 {name=MPG3A l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 730 0 1 {name=l127 lab=p3a}
C {lab_pin.sym} 780 700 0 0 {name=l128 lab=div16}
C {lab_pin.sym} 820 670 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 820 700 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MPG3B l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l131 lab=g3}
C {lab_pin.sym} 780 800 0 0 {name=l132 lab=div32}
C {lab_pin.sym} 820 770 0 1 {name=l133 lab=p3a}
C {lab_pin.sym} 820 800 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 500 0 0 {name=MSG4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 530 0 1 {name=l135 lab=g4}
C {lab_pin.sym} 1130 500 0 0 {name=l136 lab=div32_b}
C {lab_pin.sym} 1170 470 0 1 {name=l137 lab=g}
C {lab_pin.sym} 1170 500 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 700 0 0 {name=MPG4 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 730 0 1 {name=l139 lab=g4}
C {lab_pin.sym} 1130 700 0 0 {name=l140 lab=div32}
C {lab_pin.sym} 1170 670 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1170 700 0 1 {name=l142 lab=vdd}
T {unused groups have their gates at vdd} 240 980 0 0 0.2 0.2 {}
T {div4 needs no switch, the first group is in every divided range} 240 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l143 lab=out}
C {lab_pin.sym} 1380 500 0 0 {name=l144 lab=bypass}
C {lab_pin.sym} 1420 530 0 1 {name=l145 lab=drain}
C {lab_pin.sym} 1420 500 0 1 {name=l146 lab=vss}
T {bypass carries at most 10 nA, so one small nmos} 1340 560 0 0 0.2 0.2 {}
T {is enough and keeps the node parasitic down} 1340 580 0 0 0.2 0.2 {}
