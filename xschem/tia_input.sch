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
T {long, low gm keeps load noise small} -210 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -100 0 0 {name=MLOAD l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -70 0 1 {name=l14 lab=boost}
C {lab_pin.sym} -280 -130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -320 -100 0 0 {name=l16 lab=ibias}
C {lab_pin.sym} -280 -100 0 1 {name=l17 lab=vdd}
T {2 uA booster load} -210 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 100 0 0 {name=MLOADX l=8u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 130 0 1 {name=l18 lab=boost_extra}
C {lab_pin.sym} -280 70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -320 100 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} -280 100 0 1 {name=l21 lab=vdd}
T {1.5 uA more in bypass for a quieter booster} -210 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 300 0 0 {name=MLOADXS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 1 {name=l22 lab=boost}
C {lab_pin.sym} -280 270 0 1 {name=l23 lab=boost_extra}
C {lab_pin.sym} -320 300 0 0 {name=l24 lab=bypass_b}
C {lab_pin.sym} -280 300 0 1 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 500 0 0 {name=MREF l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 530 0 1 {name=l26 lab=cascode_bias}
C {lab_pin.sym} -280 470 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -320 500 0 0 {name=l28 lab=ibias}
C {lab_pin.sym} -280 500 0 1 {name=l29 lab=vdd}
T {0.35 uA into the reference stack} -210 480 0 0 0.2 0.2 {}
T {regulated cascode} 500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 0 {name=M2 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l30 lab=drain}
C {lab_pin.sym} 520 -270 0 1 {name=l31 lab=elec}
C {lab_pin.sym} 480 -300 0 0 {name=l32 lab=gate}
C {lab_pin.sym} 520 -300 0 1 {name=l33 lab=vss}
T {small w/l, strong inversion at 9 uA narrows the spread of gms} 590 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MCAS l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l34 lab=boost}
C {lab_pin.sym} 520 -70 0 1 {name=l35 lab=booster_drain}
C {lab_pin.sym} 480 -100 0 0 {name=l36 lab=cascode_bias}
C {lab_pin.sym} 520 -100 0 1 {name=l37 lab=vss}
T {hides the booster drain from the compensated node} 590 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MBOOST l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l38 lab=booster_drain}
C {lab_pin.sym} 520 130 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=l40 lab=elec}
C {lab_pin.sym} 520 100 0 1 {name=l41 lab=vss}
T {w/l 5 sets the electrode near 0.65 V, l 2 keeps ft far above the crossover} 590 80 0 0 0.2 0.2 {}
T {reference stack} 1300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=MREP l=2u w=1.82u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l42 lab=replica}
C {lab_pin.sym} 1320 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l44 lab=replica}
C {lab_pin.sym} 1320 300 0 1 {name=l45 lab=vss}
T {booster density, replica of the electrode level} 1390 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MSTACK l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l46 lab=cascode_bias}
C {lab_pin.sym} 1320 130 0 1 {name=l47 lab=replica}
C {lab_pin.sym} 1280 100 0 0 {name=l48 lab=cascode_bias}
C {lab_pin.sym} 1320 100 0 1 {name=l49 lab=vss}
T {about 1.2 V above the electrode} 1390 80 0 0 0.2 0.2 {}
T {compensation} 2100 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -300 0 0 {name=RC w=0.5e-6 l=600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -330 0 1 {name=l50 lab=boost}
C {lab_pin.sym} 2100 -270 0 1 {name=l51 lab=zero}
T {zero at 2.6e6 rad/s under the lowest electrode pole of r32, rppd for its small tc and spread} 2190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 0 0 {name=CC model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 1 {name=l52 lab=zero}
C {lab_pin.sym} 2100 -70 0 1 {name=l53 lab=comp_bottom}
T {1.27 pF, booster gm/cc above 1.5e7 rad/s} 2190 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MCOMP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l54 lab=comp_bottom}
C {lab_pin.sym} 2120 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2080 100 0 0 {name=l56 lab=bypass_b}
C {lab_pin.sym} 2120 100 0 1 {name=l57 lab=vss}
T {opens in bypass} 2190 80 0 0 0.2 0.2 {}
T {floor} 2900 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 -300 0 0 {name=MFLOORS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -270 0 1 {name=l58 lab=floor_drain}
C {lab_pin.sym} 2920 -330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2880 -300 0 0 {name=l60 lab=bypass}
C {lab_pin.sym} 2920 -300 0 1 {name=l61 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -100 0 0 {name=MFLOOR l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l62 lab=floor_drain}
C {lab_pin.sym} 2920 -70 0 1 {name=l63 lab=boost}
C {lab_pin.sym} 2880 -100 0 0 {name=l64 lab=cascode_bias}
C {lab_pin.sym} 2920 -100 0 1 {name=l65 lab=vss}
T {holds boost near 0.75 V when m2 is cut off, so cc stays charged} 2990 -120 0 0 0.2 0.2 {}
T {ceiling and gain in bypass} 3700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -300 0 0 {name=MCEIL l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -270 0 1 {name=l66 lab=ceiling_drain}
C {lab_pin.sym} 3720 -330 0 1 {name=l67 lab=boost}
C {lab_pin.sym} 3680 -300 0 0 {name=l68 lab=replica}
C {lab_pin.sym} 3720 -300 0 1 {name=l69 lab=boost}
T {own n-well on boost, so it conducts a pmos threshold above the electrode, just above m2's gate at 10 nA} 3790 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -100 0 0 {name=MCEILS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -130 0 1 {name=l70 lab=ceiling_drain}
C {lab_pin.sym} 3720 -70 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 3680 -100 0 0 {name=l72 lab=bypass}
C {lab_pin.sym} 3720 -100 0 1 {name=l73 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 100 0 0 {name=MSHUNTS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 70 0 1 {name=l74 lab=boost}
C {lab_pin.sym} 3720 130 0 1 {name=l75 lab=shunt}
C {lab_pin.sym} 3680 100 0 0 {name=l76 lab=bypass}
C {lab_pin.sym} 3720 100 0 1 {name=l77 lab=vss}
C {sg13g2_pr/rhigh.sym} 3700 300 0 0 {name=RSHUNT w=0.5e-6 l=300e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 270 0 1 {name=l78 lab=shunt}
C {lab_pin.sym} 3700 330 0 1 {name=l79 lab=replica}
T {0.9 Mohm, booster gain down to about 25 dB so the electrode pole dominates} 3790 280 0 0 0.2 0.2 {}
