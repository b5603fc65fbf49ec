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
T {bias} -300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=MBIAS l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -270 0 1 {name=l10 lab=ibias}
C {lab_pin.sym} -280 -330 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -320 -300 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} -280 -300 0 1 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -100 0 0 {name=MLOAD l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -70 0 1 {name=l14 lab=load_drain}
C {lab_pin.sym} -280 -130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -320 -100 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} -280 -100 0 1 {name=l17 lab=vdd}
T {2 uA booster load outside bypass} -210 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 100 0 0 {name=MLOADS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 130 0 1 {name=l18 lab=boost}
C {lab_pin.sym} -280 70 0 1 {name=l19 lab=load_drain}
C {lab_pin.sym} -320 100 0 0 {name=l20 lab=bypass}
C {lab_pin.sym} -280 100 0 1 {name=l21 lab=vdd}
T {opens in bypass, so the bias diode's noise stays off the booster} -210 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 300 0 0 {name=MREF l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 1 {name=l22 lab=cascode_bias}
C {lab_pin.sym} -280 270 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -320 300 0 0 {name=l24 lab=ibias}
C {lab_pin.sym} -280 300 0 1 {name=l25 lab=vdd}
T {0.35 uA into the reference stack} -210 280 0 0 0.2 0.2 {}
T {regulated cascode} 500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=M2 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l26 lab=drain}
C {lab_pin.sym} 520 -270 0 1 {name=l27 lab=elec}
C {lab_pin.sym} 480 -300 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 520 -300 0 1 {name=l29 lab=vss}
T {small w/l, strong inversion at 9 uA narrows the spread of gms} 590 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MCAS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l30 lab=boost}
C {lab_pin.sym} 520 -70 0 1 {name=l31 lab=booster_drain}
C {lab_pin.sym} 480 -100 0 0 {name=l32 lab=cascode_bias}
C {lab_pin.sym} 520 -100 0 1 {name=l33 lab=vss}
T {hides the booster drain from the compensated node} 590 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MBOOST l=4u w=18u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l34 lab=booster_drain}
C {lab_pin.sym} 520 130 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l36 lab=elec}
C {lab_pin.sym} 520 100 0 1 {name=l37 lab=vss}
T {w/l 4.5 keeps the electrode above 0.55 V at ff_hot, 72 um2 of gate for low flicker noise} 590 80 0 0 0.2 0.2 {}
T {reference stack} 1300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MSTACK l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l38 lab=cascode_bias}
C {lab_pin.sym} 1320 130 0 1 {name=l39 lab=replica}
C {lab_pin.sym} 1280 100 0 0 {name=l40 lab=cascode_bias}
C {lab_pin.sym} 1320 100 0 1 {name=l41 lab=vss}
T {about 1.2 V above the electrode} 1390 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=MREP l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l42 lab=replica}
C {lab_pin.sym} 1320 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l44 lab=replica}
C {lab_pin.sym} 1320 300 0 1 {name=l45 lab=vss}
T {about half the booster's w/l, replica of the electrode level in bypass} 1390 280 0 0 0.2 0.2 {}
T {compensation} 2100 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -300 0 0 {name=RC w=0.5e-6 l=600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -330 0 1 {name=l46 lab=boost}
C {lab_pin.sym} 2100 -270 0 1 {name=l47 lab=zero}
T {zero at 2.6e6 rad/s under the lowest electrode pole of r32, rppd for its small tc and spread} 2190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 0 0 {name=CC model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 1 {name=l48 lab=zero}
C {lab_pin.sym} 2100 -70 0 1 {name=l49 lab=comp_bottom}
T {1.27 pF, booster gm/cc above 1.5e7 rad/s} 2190 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MCOMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l50 lab=comp_bottom}
C {lab_pin.sym} 2120 130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l52 lab=bypass_b}
C {lab_pin.sym} 2120 100 0 1 {name=l53 lab=vss}
T {opens in bypass} 2190 80 0 0 0.2 0.2 {}
T {floor} 2900 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -300 0 0 {name=MFLOORS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -270 0 1 {name=l54 lab=floor_drain}
C {lab_pin.sym} 2920 -330 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2880 -300 0 0 {name=l56 lab=bypass}
C {lab_pin.sym} 2920 -300 0 1 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -100 0 0 {name=MFLOOR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l58 lab=floor_drain}
C {lab_pin.sym} 2920 -70 0 1 {name=l59 lab=boost}
C {lab_pin.sym} 2880 -100 0 0 {name=l60 lab=cascode_bias}
C {lab_pin.sym} 2920 -100 0 1 {name=l61 lab=vss}
T {holds boost near 0.75 V when m2 is cut off, so cc stays charged} 2990 -120 0 0 0.2 0.2 {}
T {bypass load} 3700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -300 0 0 {name=MUPS l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -270 0 1 {name=l62 lab=pullup}
C {lab_pin.sym} 3720 -330 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3680 -300 0 0 {name=l64 lab=bypass_b}
C {lab_pin.sym} 3720 -300 0 1 {name=l65 lab=vdd}
C {sg13g2_pr/rhigh.sym} 3700 -100 0 0 {name=RUP w=0.5e-6 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -130 0 1 {name=l66 lab=pullup}
C {lab_pin.sym} 3700 -70 0 1 {name=l67 lab=boost}
T {300 kohm from vdd, quieter than a mirrored load, booster gain near 25 dB} 3790 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 100 0 0 {name=MREPS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 130 0 1 {name=l68 lab=replica_pullup}
C {lab_pin.sym} 3720 70 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 3680 100 0 0 {name=l70 lab=bypass_b}
C {lab_pin.sym} 3720 100 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/rhigh.sym} 3700 300 0 0 {name=RREP w=0.5e-6 l=300e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 270 0 1 {name=l72 lab=replica_pullup}
C {lab_pin.sym} 3700 330 0 1 {name=l73 lab=replica}
T {same resistor type as rup, so the replica follows the booster over supply and corner} 3790 280 0 0 0.2 0.2 {}
T {ceiling} 4500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -300 0 0 {name=MREFC l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -270 0 1 {name=l74 lab=ceiling_source}
C {lab_pin.sym} 4520 -330 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 4480 -300 0 0 {name=l76 lab=ibias}
C {lab_pin.sym} 4520 -300 0 1 {name=l77 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 -100 0 0 {name=MREFCS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -70 0 1 {name=l78 lab=ceiling_ref}
C {lab_pin.sym} 4520 -130 0 1 {name=l79 lab=ceiling_source}
C {lab_pin.sym} 4480 -100 0 0 {name=l80 lab=bypass_b}
C {lab_pin.sym} 4520 -100 0 1 {name=l81 lab=vdd}
C {sg13g2_pr/rhigh.sym} 4500 100 0 0 {name=RREF w=0.5e-6 l=420e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 70 0 1 {name=l82 lab=ceiling_ref}
C {lab_pin.sym} 4500 130 0 1 {name=l83 lab=replica}
T {1.2 Mohm at 0.35 uA lifts the ceiling 0.3 to 0.65 V over the replica, above m2's gate at full scale in every corner} 4590 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5300 -300 0 0 {name=MCEIL l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -270 0 1 {name=l84 lab=ceiling_drain}
C {lab_pin.sym} 5320 -330 0 1 {name=l85 lab=boost}
C {lab_pin.sym} 5280 -300 0 0 {name=l86 lab=ceiling_ref}
C {lab_pin.sym} 5320 -300 0 1 {name=l87 lab=boost}
T {own n-well on boost, conducts a pmos threshold above ceiling_ref} 5390 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 -100 0 0 {name=MCEILS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -130 0 1 {name=l88 lab=ceiling_drain}
C {lab_pin.sym} 5320 -70 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 5280 -100 0 0 {name=l90 lab=bypass}
C {lab_pin.sym} 5320 -100 0 1 {name=l91 lab=vss}
