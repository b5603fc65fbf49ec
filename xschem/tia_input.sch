v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=elec}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=drain}
C {opin.sym} -600 -40 0 0 {name=p5 lab=boost}
C {ipin.sym} -600 0 0 0 {name=p6 lab=gate}
C {iopin.sym} -600 40 0 0 {name=p7 lab=ibias}
C {ipin.sym} -600 80 0 0 {name=p8 lab=bypass}
C {ipin.sym} -600 120 0 0 {name=p9 lab=bypass_b}
C {ipin.sym} -600 160 0 0 {name=p10 lab=div16}
C {ipin.sym} -600 200 0 0 {name=p11 lab=div32}
T {bias and booster load} -300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=MBIAS l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -270 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} -280 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} -280 -300 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=RS w=0.5e-6 l=90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} -300 -70 0 1 {name=l15 lab=load_source}
T {46 kohm shared by the three load units, 0.28 V at 6 uA: the bias line's noise reaches the bypass load about five times weaker, and the 1:2 ratio stays exact} -210 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 100 0 0 {name=MLOAD l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 130 0 1 {name=l16 lab=boost}
C {lab_pin.sym} -280 70 0 1 {name=l17 lab=load_source}
C {lab_pin.sym} -320 100 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} -280 100 0 1 {name=l19 lab=vdd}
T {2 uA booster load in every range} -210 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 300 0 0 {name=MLOADXA l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 1 {name=l20 lab=loadx_drain}
C {lab_pin.sym} -280 270 0 1 {name=l21 lab=load_source}
C {lab_pin.sym} -320 300 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} -280 300 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 500 0 0 {name=MLOADXB l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 530 0 1 {name=l24 lab=loadx_drain}
C {lab_pin.sym} -280 470 0 1 {name=l25 lab=load_source}
C {lab_pin.sym} -320 500 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} -280 500 0 1 {name=l27 lab=vdd}
T {4 uA more in bypass} -210 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 700 0 0 {name=MLOADXS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 730 0 1 {name=l28 lab=boost}
C {lab_pin.sym} -280 670 0 1 {name=l29 lab=loadx_drain}
C {lab_pin.sym} -320 700 0 0 {name=l30 lab=bypass_b}
C {lab_pin.sym} -280 700 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 900 0 0 {name=MLOADXD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 930 0 1 {name=l32 lab=follow}
C {lab_pin.sym} -280 870 0 1 {name=l33 lab=loadx_drain}
C {lab_pin.sym} -320 900 0 0 {name=l34 lab=bypass}
C {lab_pin.sym} -280 900 0 1 {name=l35 lab=vdd}
T {outside bypass the extra 4 uA goes to the follower, so the shared source node and the 2 uA stay put} -210 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 1100 0 0 {name=MREF l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1130 0 1 {name=l36 lab=cascode_bias}
C {lab_pin.sym} -280 1070 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -320 1100 0 0 {name=l38 lab=ibias}
C {lab_pin.sym} -280 1100 0 1 {name=l39 lab=vdd}
T {0.3 uA into the reference stack} -210 1080 0 0 0.2 0.2 {}
T {regulated cascode} 500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=M2 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l40 lab=elec}
C {lab_pin.sym} 520 -330 0 1 {name=l41 lab=drain}
C {lab_pin.sym} 480 -300 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 520 -300 0 1 {name=l43 lab=vss}
T {small w/l, strong inversion at 9 uA narrows the spread of gms} 590 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MCAS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l44 lab=booster_drain}
C {lab_pin.sym} 520 -130 0 1 {name=l45 lab=boost}
C {lab_pin.sym} 480 -100 0 0 {name=l46 lab=cascode_bias}
C {lab_pin.sym} 520 -100 0 1 {name=l47 lab=vss}
T {hides the booster drain from the compensated node} 590 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MBOOST l=4u w=18u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 520 70 0 1 {name=l49 lab=booster_drain}
C {lab_pin.sym} 480 100 0 0 {name=l50 lab=elec}
C {lab_pin.sym} 520 100 0 1 {name=l51 lab=vss}
T {w/l 4.5 at 2 uA keeps the electrode above 0.55 V at ff_hot} 590 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MBOOSTX l=4u w=36u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 520 270 0 1 {name=l53 lab=boosterx_drain}
C {lab_pin.sym} 480 300 0 0 {name=l54 lab=elec}
C {lab_pin.sym} 520 300 0 1 {name=l55 lab=vss}
T {twice mboost, joined in bypass with twice the load current: same current density, so the electrode bias is the same in every mode, and 3x the gm for the bypass noise} 590 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 500 0 0 {name=MBOOSTXS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l56 lab=boosterx_drain}
C {lab_pin.sym} 520 470 0 1 {name=l57 lab=booster_drain}
C {lab_pin.sym} 480 500 0 0 {name=l58 lab=bypass}
C {lab_pin.sym} 520 500 0 1 {name=l59 lab=vss}
T {reference stack} 1300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=MSTACK l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l60 lab=replica}
C {lab_pin.sym} 1320 -330 0 1 {name=l61 lab=cascode_bias}
C {lab_pin.sym} 1280 -300 0 0 {name=l62 lab=cascode_bias}
C {lab_pin.sym} 1320 -300 0 1 {name=l63 lab=vss}
T {about 1.2 V above the electrode} 1390 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -100 0 0 {name=MREP l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1320 -130 0 1 {name=l65 lab=replica}
C {lab_pin.sym} 1280 -100 0 0 {name=l66 lab=replica}
C {lab_pin.sym} 1320 -100 0 1 {name=l67 lab=vss}
T {near the electrode level, base of the cascode and ceiling references} 1390 -120 0 0 0.2 0.2 {}
T {compensation} 2100 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -300 0 0 {name=RC w=0.5e-6 l=410e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -330 0 1 {name=l68 lab=boost}
C {lab_pin.sym} 2100 -270 0 1 {name=l69 lab=zero}
T {211 kohm with cc: 0.27 us in r16 and r32, rppd for its small tc and spread} 2190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -100 0 0 {name=CC l=10u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -70 0 1 {name=l70 lab=comp_bottom}
C {lab_pin.sym} 2120 -130 0 1 {name=l71 lab=comp_bottom}
C {lab_pin.sym} 2080 -100 0 0 {name=l72 lab=zero}
C {lab_pin.sym} 2120 -100 0 1 {name=l73 lab=vss}
T {gate capacitor, 1.26 pF on 300 um2; its gate sits at m2's gate, above 1.1 V in every range and near 0.6 to 0.8 V on the floor, where 80 % of it is left} 2190 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MCOMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l74 lab=comp_low}
C {lab_pin.sym} 2120 70 0 1 {name=l75 lab=comp_bottom}
C {lab_pin.sym} 2080 100 0 0 {name=l76 lab=bypass_b}
C {lab_pin.sym} 2120 100 0 1 {name=l77 lab=vss}
T {opens in bypass} 2190 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 300 0 0 {name=RB w=0.5e-6 l=65e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 1 {name=l78 lab=comp_low}
C {lab_pin.sym} 2100 330 0 1 {name=l79 lab=vss}
T {192 kohm more in r4 and r8 (0.51 us), where the lowest electrode pole is 8 times lower} 2190 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 500 0 0 {name=MRB16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2120 470 0 1 {name=l81 lab=comp_low}
C {lab_pin.sym} 2080 500 0 0 {name=l82 lab=div16}
C {lab_pin.sym} 2120 500 0 1 {name=l83 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 700 0 0 {name=MRB32 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 730 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2120 670 0 1 {name=l85 lab=comp_low}
C {lab_pin.sym} 2080 700 0 0 {name=l86 lab=div32}
C {lab_pin.sym} 2120 700 0 1 {name=l87 lab=vss}
T {floor} 2900 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -300 0 0 {name=MFLOORS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -270 0 1 {name=l88 lab=floor_drain}
C {lab_pin.sym} 2920 -330 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2880 -300 0 0 {name=l90 lab=bypass}
C {lab_pin.sym} 2920 -300 0 1 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -100 0 0 {name=MFLOOR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -70 0 1 {name=l92 lab=boost}
C {lab_pin.sym} 2920 -130 0 1 {name=l93 lab=floor_drain}
C {lab_pin.sym} 2880 -100 0 0 {name=l94 lab=cascode_bias}
C {lab_pin.sym} 2920 -100 0 1 {name=l95 lab=vss}
T {holds boost near 0.75 V when m2 is cut off, so cc stays charged} 2990 -120 0 0 0.2 0.2 {}
T {bypass gain limit} 3700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -300 0 0 {name=MPF l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -270 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 3720 -330 0 1 {name=l97 lab=follow}
C {lab_pin.sym} 3680 -300 0 0 {name=l98 lab=elec}
C {lab_pin.sym} 3720 -300 0 1 {name=l99 lab=follow}
T {own n-well; in weak inversion like m2 at 1 nA, so the follower sits within 10 mV of m2's gate at zero input over every corner} 3790 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -100 0 0 {name=MPFS l=8u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -70 0 1 {name=l100 lab=follow}
C {lab_pin.sym} 3720 -130 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 3680 -100 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 3720 -100 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/rhigh.sym} 3700 100 0 0 {name=RG w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 70 0 1 {name=l104 lab=boost}
C {lab_pin.sym} 3700 130 0 1 {name=l105 lab=gain_end}
T {148 kohm to the follower: booster gain near 25 dB in bypass, so the electrode pole dominates, with no current at zero input} 3790 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 300 0 0 {name=MRGS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 330 0 1 {name=l106 lab=follow}
C {lab_pin.sym} 3720 270 0 1 {name=l107 lab=gain_end}
C {lab_pin.sym} 3680 300 0 0 {name=l108 lab=bypass}
C {lab_pin.sym} 3720 300 0 1 {name=l109 lab=vss}
T {ceiling} 4500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -300 0 0 {name=MREFC l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -270 0 1 {name=l110 lab=ceiling_ref}
T {feeds the reference in every mode, so no node floats behind a switch and the reference is settled at each change into bypass} 4590 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 4520 -330 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 4480 -300 0 0 {name=l112 lab=ibias}
C {lab_pin.sym} 4520 -300 0 1 {name=l113 lab=vdd}
C {sg13g2_pr/rhigh.sym} 4500 100 0 0 {name=RREF w=0.5e-6 l=470e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 70 0 1 {name=l118 lab=ceiling_ref}
C {lab_pin.sym} 4500 130 0 1 {name=l119 lab=replica}
T {1.4 Mohm at 0.3 uA keeps the ceiling above m2's gate at full scale in every corner} 4590 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 300 0 0 {name=MCEIL l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 330 0 1 {name=l120 lab=ceiling_drain}
C {lab_pin.sym} 4520 270 0 1 {name=l121 lab=boost}
C {lab_pin.sym} 4480 300 0 0 {name=l122 lab=ceiling_ref}
C {lab_pin.sym} 4520 300 0 1 {name=l123 lab=boost}
T {own n-well on boost, conducts a pmos threshold above ceiling_ref} 4590 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 500 0 0 {name=MCEILS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 530 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 4520 470 0 1 {name=l125 lab=ceiling_drain}
C {lab_pin.sym} 4480 500 0 0 {name=l126 lab=bypass}
C {lab_pin.sym} 4520 500 0 1 {name=l127 lab=vss}
