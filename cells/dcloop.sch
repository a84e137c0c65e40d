v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isolate the gain 2 outputs} -640 120 0 0 0.4 0.4 {}
T {from the ota gate capacitance} -640 160 0 0 0.4 0.4 {}
T {mirror, 8 units each side, l 16 um} 200 -100 0 0 0.4 0.4 {}
T {for output resistance near vdd - 0.25 V} 200 -60 0 0 0.4 0.4 {}
T {cascodes, 8 units each side} 200 300 0 0 0.4 0.4 {}
T {the ota gain needs them, a plain pair stops near 60} 200 340 0 0 0.4 0.4 {}
T {input pair, 8 units each side, long for a low vt} 200 700 0 0 0.4 0.4 {}
T {about 115 kohm, pair gm near 4 us} 400 1100 0 0 0.4 0.4 {}
T {about 0.6 uA tail} 2000 1100 0 0 0.4 0.4 {}
T {cascode gate one vgs above the tail node} 2800 300 0 0 0.4 0.4 {}
T {so it follows the input common mode} 2800 340 0 0 0.4 0.4 {}
T {integrator between the steering gates, 4.7 pF} 3400 0 0 0 0.4 0.4 {}
T {decouple the reference gate} 3400 500 0 0 0.4 0.4 {}
T {divider drops the reference gate about 80 mV at ss_hot} 3400 760 0 0 0.4 0.4 {}
T {so the photodiode half keeps its drain out of triode} 3400 800 0 0 0.4 0.4 {}
T {centring sources, 8 units, about 100 uA each side} 200 1400 0 0 0.4 0.4 {}
T {steering pair, 8 units each side, sinks from both tia inputs} 200 1800 0 0 0.4 0.4 {}
T {about 350 ohm degeneration, wider steering range at ss_cold} 400 2200 0 0 0.4 0.4 {}
T {tail, 15 units, 300 uA} 200 2440 0 0 0.4 0.4 {}
C {iopin.sym} -900 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -120 0 0 {name=p3 lab=sensep}
C {ipin.sym} -900 -80 0 0 {name=p4 lab=sensen}
C {ipin.sym} -900 -40 0 0 {name=p5 lab=steer}
C {ipin.sym} -900 0 0 0 {name=p6 lab=nbias}
C {ipin.sym} -900 40 0 0 {name=p7 lab=pbias}
C {ipin.sym} -900 80 0 0 {name=p8 lab=sref}
C {opin.sym} 3900 120 0 0 {name=p9 lab=pdin}
C {opin.sym} 3900 160 0 0 {name=p10 lab=dmin}
C {opin.sym} 3900 200 0 0 {name=p11 lab=integ}
C {sg13g2_pr/rppd.sym} -400 200 0 0 {name=rip w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 170 0 0 {name=l1 sig_type=std_logic lab=sensep}
C {lab_pin.sym} -400 230 0 0 {name=l2 sig_type=std_logic lab=ia}
C {sg13g2_pr/rppd.sym} -400 400 0 0 {name=rin w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 370 0 0 {name=l3 sig_type=std_logic lab=sensen}
C {lab_pin.sym} -400 430 0 0 {name=l4 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=om10 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=od}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=od}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=om11 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l10 sig_type=std_logic lab=od}
C {lab_pin.sym} 380 30 0 1 {name=l11 sig_type=std_logic lab=od}
C {lab_pin.sym} 380 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=om12 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l14 sig_type=std_logic lab=od}
C {lab_pin.sym} 540 30 0 1 {name=l15 sig_type=std_logic lab=od}
C {lab_pin.sym} 540 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=om13 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l18 sig_type=std_logic lab=od}
C {lab_pin.sym} 700 30 0 1 {name=l19 sig_type=std_logic lab=od}
C {lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=om14 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l22 sig_type=std_logic lab=od}
C {lab_pin.sym} 860 30 0 1 {name=l23 sig_type=std_logic lab=od}
C {lab_pin.sym} 860 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=om15 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=od}
C {lab_pin.sym} 1020 30 0 1 {name=l27 sig_type=std_logic lab=od}
C {lab_pin.sym} 1020 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=om16 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l30 sig_type=std_logic lab=od}
C {lab_pin.sym} 1180 30 0 1 {name=l31 sig_type=std_logic lab=od}
C {lab_pin.sym} 1180 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=om17 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l34 sig_type=std_logic lab=od}
C {lab_pin.sym} 1340 30 0 1 {name=l35 sig_type=std_logic lab=od}
C {lab_pin.sym} 1340 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 160 0 0 {name=om20 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 130 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 160 0 0 {name=l38 sig_type=std_logic lab=od}
C {lab_pin.sym} 1700 190 0 1 {name=l39 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1700 160 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 160 0 0 {name=om21 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 130 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 160 0 0 {name=l42 sig_type=std_logic lab=od}
C {lab_pin.sym} 1860 190 0 1 {name=l43 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1860 160 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=om22 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 160 0 0 {name=l46 sig_type=std_logic lab=od}
C {lab_pin.sym} 2020 190 0 1 {name=l47 sig_type=std_logic lab=integ}
C {lab_pin.sym} 2020 160 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 160 0 0 {name=om23 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 130 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 160 0 0 {name=l50 sig_type=std_logic lab=od}
C {lab_pin.sym} 2180 190 0 1 {name=l51 sig_type=std_logic lab=integ}
C {lab_pin.sym} 2180 160 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 160 0 0 {name=om24 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 130 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 160 0 0 {name=l54 sig_type=std_logic lab=od}
C {lab_pin.sym} 2340 190 0 1 {name=l55 sig_type=std_logic lab=integ}
C {lab_pin.sym} 2340 160 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 160 0 0 {name=om25 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 130 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 160 0 0 {name=l58 sig_type=std_logic lab=od}
C {lab_pin.sym} 2500 190 0 1 {name=l59 sig_type=std_logic lab=integ}
C {lab_pin.sym} 2500 160 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 160 0 0 {name=om26 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 130 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 160 0 0 {name=l62 sig_type=std_logic lab=od}
C {lab_pin.sym} 2660 190 0 1 {name=l63 sig_type=std_logic lab=integ}
C {lab_pin.sym} 2660 160 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 160 0 0 {name=om27 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 130 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 160 0 0 {name=l66 sig_type=std_logic lab=od}
C {lab_pin.sym} 2820 190 0 1 {name=l67 sig_type=std_logic lab=integ}
C {lab_pin.sym} 2820 160 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=oc10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l69 sig_type=std_logic lab=od}
C {lab_pin.sym} 180 400 0 0 {name=l70 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 220 430 0 1 {name=l71 sig_type=std_logic lab=c1}
C {lab_pin.sym} 220 400 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 400 0 0 {name=oc11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l73 sig_type=std_logic lab=od}
C {lab_pin.sym} 340 400 0 0 {name=l74 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 380 430 0 1 {name=l75 sig_type=std_logic lab=c1}
C {lab_pin.sym} 380 400 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=oc12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l77 sig_type=std_logic lab=od}
C {lab_pin.sym} 500 400 0 0 {name=l78 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 540 430 0 1 {name=l79 sig_type=std_logic lab=c1}
C {lab_pin.sym} 540 400 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 400 0 0 {name=oc13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l81 sig_type=std_logic lab=od}
C {lab_pin.sym} 660 400 0 0 {name=l82 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 700 430 0 1 {name=l83 sig_type=std_logic lab=c1}
C {lab_pin.sym} 700 400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=oc14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l85 sig_type=std_logic lab=od}
C {lab_pin.sym} 820 400 0 0 {name=l86 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 860 430 0 1 {name=l87 sig_type=std_logic lab=c1}
C {lab_pin.sym} 860 400 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=oc15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l89 sig_type=std_logic lab=od}
C {lab_pin.sym} 980 400 0 0 {name=l90 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1020 430 0 1 {name=l91 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1020 400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=oc16 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 370 0 1 {name=l93 sig_type=std_logic lab=od}
C {lab_pin.sym} 1140 400 0 0 {name=l94 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1180 430 0 1 {name=l95 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1180 400 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=oc17 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l97 sig_type=std_logic lab=od}
C {lab_pin.sym} 1300 400 0 0 {name=l98 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1340 430 0 1 {name=l99 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1340 400 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 560 0 0 {name=oc20 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 530 0 1 {name=l101 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1660 560 0 0 {name=l102 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1700 590 0 1 {name=l103 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1700 560 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 560 0 0 {name=oc21 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 530 0 1 {name=l105 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1820 560 0 0 {name=l106 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1860 590 0 1 {name=l107 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1860 560 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=oc22 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l109 sig_type=std_logic lab=integ}
C {lab_pin.sym} 1980 560 0 0 {name=l110 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2020 590 0 1 {name=l111 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2020 560 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 560 0 0 {name=oc23 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 530 0 1 {name=l113 sig_type=std_logic lab=integ}
C {lab_pin.sym} 2140 560 0 0 {name=l114 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2180 590 0 1 {name=l115 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2180 560 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 560 0 0 {name=oc24 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 530 0 1 {name=l117 sig_type=std_logic lab=integ}
C {lab_pin.sym} 2300 560 0 0 {name=l118 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2340 590 0 1 {name=l119 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2340 560 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 560 0 0 {name=oc25 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 530 0 1 {name=l121 sig_type=std_logic lab=integ}
C {lab_pin.sym} 2460 560 0 0 {name=l122 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2500 590 0 1 {name=l123 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2500 560 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 560 0 0 {name=oc26 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 530 0 1 {name=l125 sig_type=std_logic lab=integ}
C {lab_pin.sym} 2620 560 0 0 {name=l126 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2660 590 0 1 {name=l127 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2660 560 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 560 0 0 {name=oc27 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 530 0 1 {name=l129 sig_type=std_logic lab=integ}
C {lab_pin.sym} 2780 560 0 0 {name=l130 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2820 590 0 1 {name=l131 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2820 560 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=oi10 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l133 sig_type=std_logic lab=c1}
C {lab_pin.sym} 180 800 0 0 {name=l134 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 830 0 1 {name=l135 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 800 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=oi11 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 1 {name=l137 sig_type=std_logic lab=c1}
C {lab_pin.sym} 340 800 0 0 {name=l138 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 830 0 1 {name=l139 sig_type=std_logic lab=s1}
C {lab_pin.sym} 380 800 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=oi12 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l141 sig_type=std_logic lab=c1}
C {lab_pin.sym} 500 800 0 0 {name=l142 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 830 0 1 {name=l143 sig_type=std_logic lab=s1}
C {lab_pin.sym} 540 800 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 800 0 0 {name=oi13 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 770 0 1 {name=l145 sig_type=std_logic lab=c1}
C {lab_pin.sym} 660 800 0 0 {name=l146 sig_type=std_logic lab=ib}
C {lab_pin.sym} 700 830 0 1 {name=l147 sig_type=std_logic lab=s1}
C {lab_pin.sym} 700 800 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=oi14 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l149 sig_type=std_logic lab=c1}
C {lab_pin.sym} 820 800 0 0 {name=l150 sig_type=std_logic lab=ib}
C {lab_pin.sym} 860 830 0 1 {name=l151 sig_type=std_logic lab=s1}
C {lab_pin.sym} 860 800 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=oi15 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l153 sig_type=std_logic lab=c1}
C {lab_pin.sym} 980 800 0 0 {name=l154 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 830 0 1 {name=l155 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1020 800 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=oi16 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 770 0 1 {name=l157 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1140 800 0 0 {name=l158 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1180 830 0 1 {name=l159 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 800 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 0 {name=oi17 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 770 0 1 {name=l161 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1300 800 0 0 {name=l162 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1340 830 0 1 {name=l163 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1340 800 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=oi20 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l165 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1660 960 0 0 {name=l166 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1700 990 0 1 {name=l167 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1700 960 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 960 0 0 {name=oi21 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 930 0 1 {name=l169 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1820 960 0 0 {name=l170 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1860 990 0 1 {name=l171 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1860 960 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=oi22 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l173 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1980 960 0 0 {name=l174 sig_type=std_logic lab=ia}
C {lab_pin.sym} 2020 990 0 1 {name=l175 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2020 960 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 960 0 0 {name=oi23 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 930 0 1 {name=l177 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2140 960 0 0 {name=l178 sig_type=std_logic lab=ia}
C {lab_pin.sym} 2180 990 0 1 {name=l179 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2180 960 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 960 0 0 {name=oi24 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 930 0 1 {name=l181 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2300 960 0 0 {name=l182 sig_type=std_logic lab=ia}
C {lab_pin.sym} 2340 990 0 1 {name=l183 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2340 960 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 960 0 0 {name=oi25 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 930 0 1 {name=l185 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2460 960 0 0 {name=l186 sig_type=std_logic lab=ia}
C {lab_pin.sym} 2500 990 0 1 {name=l187 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2500 960 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 960 0 0 {name=oi26 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 930 0 1 {name=l189 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2620 960 0 0 {name=l190 sig_type=std_logic lab=ia}
C {lab_pin.sym} 2660 990 0 1 {name=l191 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2660 960 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 960 0 0 {name=oi27 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 1 {name=l193 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2780 960 0 0 {name=l194 sig_type=std_logic lab=ia}
C {lab_pin.sym} 2820 990 0 1 {name=l195 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2820 960 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=ro1 w=0.5u l=225u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l197 sig_type=std_logic lab=s1}
C {lab_pin.sym} 400 1230 0 0 {name=l198 sig_type=std_logic lab=ot}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=ro2 w=0.5u l=225u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l199 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1200 1230 0 0 {name=l200 sig_type=std_logic lab=ot}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=ot l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l201 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1980 1200 0 0 {name=l202 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 1230 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=ob l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 400 0 0 {name=l206 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2820 430 0 1 {name=l207 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2820 400 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=ob1 l=3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l209 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2780 600 0 0 {name=l210 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2820 630 0 1 {name=l211 sig_type=std_logic lab=ot}
C {lab_pin.sym} 2820 600 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3400 100 0 0 {name=ci model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 70 0 0 {name=l213 sig_type=std_logic lab=steer}
C {lab_pin.sym} 3400 130 0 0 {name=l214 sig_type=std_logic lab=gref}
C {sg13g2_pr/rppd.sym} 3400 400 0 0 {name=rg w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 370 0 0 {name=l215 sig_type=std_logic lab=sref}
C {lab_pin.sym} 3400 430 0 0 {name=l216 sig_type=std_logic lab=gref}
C {sg13g2_pr/cap_cmim.sym} 3800 400 0 0 {name=cg model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 370 0 0 {name=l217 sig_type=std_logic lab=gref}
C {lab_pin.sym} 3800 430 0 0 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3400 660 0 0 {name=rgd w=0.5u l=250u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 630 0 0 {name=l900 sig_type=std_logic lab=gref}
C {lab_pin.sym} 3400 690 0 0 {name=l901 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=cp0 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 1500 0 0 {name=l220 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 1530 0 1 {name=l221 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 220 1500 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1500 0 0 {name=cp1 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1470 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1500 0 0 {name=l224 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 1530 0 1 {name=l225 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 380 1500 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1500 0 0 {name=cp2 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1500 0 0 {name=l228 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 540 1530 0 1 {name=l229 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 540 1500 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1500 0 0 {name=cp3 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 1470 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1500 0 0 {name=l232 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 700 1530 0 1 {name=l233 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 700 1500 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1500 0 0 {name=cp4 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l236 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 1530 0 1 {name=l237 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 860 1500 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=cp5 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1500 0 0 {name=l240 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 1530 0 1 {name=l241 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 1020 1500 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 1500 0 0 {name=cp6 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1470 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1500 0 0 {name=l244 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 1530 0 1 {name=l245 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 1180 1500 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1500 0 0 {name=cp7 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1470 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1500 0 0 {name=l248 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1340 1530 0 1 {name=l249 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 1340 1500 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1660 0 0 {name=cn0 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1630 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1660 0 0 {name=l252 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1700 1690 0 1 {name=l253 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 1700 1660 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1660 0 0 {name=cn1 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 1630 0 1 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1660 0 0 {name=l256 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1860 1690 0 1 {name=l257 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 1860 1660 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1660 0 0 {name=cn2 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1660 0 0 {name=l260 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 1690 0 1 {name=l261 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 2020 1660 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1660 0 0 {name=cn3 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1630 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 1660 0 0 {name=l264 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2180 1690 0 1 {name=l265 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 2180 1660 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 1660 0 0 {name=cn4 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 1630 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 1660 0 0 {name=l268 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2340 1690 0 1 {name=l269 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 2340 1660 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 1660 0 0 {name=cn5 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 1630 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 1660 0 0 {name=l272 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2500 1690 0 1 {name=l273 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 2500 1660 0 1 {name=l274 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 1660 0 0 {name=cn6 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2660 1630 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1660 0 0 {name=l276 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2660 1690 0 1 {name=l277 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 2660 1660 0 1 {name=l278 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1660 0 0 {name=cn7 l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1630 0 1 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 1660 0 0 {name=l280 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2820 1690 0 1 {name=l281 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 2820 1660 0 1 {name=l282 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=sp0 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l283 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 180 1900 0 0 {name=l284 sig_type=std_logic lab=steer}
C {lab_pin.sym} 220 1930 0 1 {name=l285 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 220 1900 0 1 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1900 0 0 {name=sp1 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1870 0 1 {name=l287 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 340 1900 0 0 {name=l288 sig_type=std_logic lab=steer}
C {lab_pin.sym} 380 1930 0 1 {name=l289 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 380 1900 0 1 {name=l290 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1900 0 0 {name=sp2 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1870 0 1 {name=l291 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 500 1900 0 0 {name=l292 sig_type=std_logic lab=steer}
C {lab_pin.sym} 540 1930 0 1 {name=l293 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 540 1900 0 1 {name=l294 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1900 0 0 {name=sp3 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1870 0 1 {name=l295 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 660 1900 0 0 {name=l296 sig_type=std_logic lab=steer}
C {lab_pin.sym} 700 1930 0 1 {name=l297 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 700 1900 0 1 {name=l298 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1900 0 0 {name=sp4 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1870 0 1 {name=l299 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 820 1900 0 0 {name=l300 sig_type=std_logic lab=steer}
C {lab_pin.sym} 860 1930 0 1 {name=l301 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 860 1900 0 1 {name=l302 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1900 0 0 {name=sp5 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 1 {name=l303 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 980 1900 0 0 {name=l304 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1020 1930 0 1 {name=l305 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 1020 1900 0 1 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1900 0 0 {name=sp6 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1870 0 1 {name=l307 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 1140 1900 0 0 {name=l308 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1180 1930 0 1 {name=l309 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 1180 1900 0 1 {name=l310 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1900 0 0 {name=sp7 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1870 0 1 {name=l311 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 1300 1900 0 0 {name=l312 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1340 1930 0 1 {name=l313 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 1340 1900 0 1 {name=l314 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2060 0 0 {name=sn0 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2030 0 1 {name=l315 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 1660 2060 0 0 {name=l316 sig_type=std_logic lab=gref}
C {lab_pin.sym} 1700 2090 0 1 {name=l317 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 1700 2060 0 1 {name=l318 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 2060 0 0 {name=sn1 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 2030 0 1 {name=l319 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 1820 2060 0 0 {name=l320 sig_type=std_logic lab=gref}
C {lab_pin.sym} 1860 2090 0 1 {name=l321 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 1860 2060 0 1 {name=l322 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2060 0 0 {name=sn2 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2030 0 1 {name=l323 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 1980 2060 0 0 {name=l324 sig_type=std_logic lab=gref}
C {lab_pin.sym} 2020 2090 0 1 {name=l325 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 2020 2060 0 1 {name=l326 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2060 0 0 {name=sn3 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2030 0 1 {name=l327 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 2140 2060 0 0 {name=l328 sig_type=std_logic lab=gref}
C {lab_pin.sym} 2180 2090 0 1 {name=l329 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 2180 2060 0 1 {name=l330 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2060 0 0 {name=sn4 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 2030 0 1 {name=l331 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 2300 2060 0 0 {name=l332 sig_type=std_logic lab=gref}
C {lab_pin.sym} 2340 2090 0 1 {name=l333 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 2340 2060 0 1 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 2060 0 0 {name=sn5 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 2030 0 1 {name=l335 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 2460 2060 0 0 {name=l336 sig_type=std_logic lab=gref}
C {lab_pin.sym} 2500 2090 0 1 {name=l337 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 2500 2060 0 1 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 2060 0 0 {name=sn6 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 2030 0 1 {name=l339 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 2620 2060 0 0 {name=l340 sig_type=std_logic lab=gref}
C {lab_pin.sym} 2660 2090 0 1 {name=l341 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 2660 2060 0 1 {name=l342 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2060 0 0 {name=sn7 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2030 0 1 {name=l343 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 2780 2060 0 0 {name=l344 sig_type=std_logic lab=gref}
C {lab_pin.sym} 2820 2090 0 1 {name=l345 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 2820 2060 0 1 {name=l346 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 2300 0 0 {name=rsp w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2270 0 0 {name=l347 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 400 2330 0 0 {name=l348 sig_type=std_logic lab=st}
C {sg13g2_pr/rppd.sym} 1200 2300 0 0 {name=rsn w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2270 0 0 {name=l349 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 1200 2330 0 0 {name=l350 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2540 0 0 {name=st0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2510 0 1 {name=l351 sig_type=std_logic lab=st}
C {lab_pin.sym} 180 2540 0 0 {name=l352 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 2570 0 1 {name=l353 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2540 0 1 {name=l354 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2540 0 0 {name=st1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2510 0 1 {name=l355 sig_type=std_logic lab=st}
C {lab_pin.sym} 340 2540 0 0 {name=l356 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 2570 0 1 {name=l357 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2540 0 1 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2540 0 0 {name=st2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2510 0 1 {name=l359 sig_type=std_logic lab=st}
C {lab_pin.sym} 500 2540 0 0 {name=l360 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 2570 0 1 {name=l361 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 2540 0 1 {name=l362 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2540 0 0 {name=st3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 2510 0 1 {name=l363 sig_type=std_logic lab=st}
C {lab_pin.sym} 660 2540 0 0 {name=l364 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 700 2570 0 1 {name=l365 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 2540 0 1 {name=l366 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2540 0 0 {name=st4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2510 0 1 {name=l367 sig_type=std_logic lab=st}
C {lab_pin.sym} 820 2540 0 0 {name=l368 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 860 2570 0 1 {name=l369 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2540 0 1 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2540 0 0 {name=st5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2510 0 1 {name=l371 sig_type=std_logic lab=st}
C {lab_pin.sym} 980 2540 0 0 {name=l372 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 2570 0 1 {name=l373 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2540 0 1 {name=l374 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2540 0 0 {name=st6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2510 0 1 {name=l375 sig_type=std_logic lab=st}
C {lab_pin.sym} 1140 2540 0 0 {name=l376 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1180 2570 0 1 {name=l377 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2540 0 1 {name=l378 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2540 0 0 {name=st7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2510 0 1 {name=l379 sig_type=std_logic lab=st}
C {lab_pin.sym} 1300 2540 0 0 {name=l380 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1340 2570 0 1 {name=l381 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 2540 0 1 {name=l382 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2540 0 0 {name=st8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2510 0 1 {name=l383 sig_type=std_logic lab=st}
C {lab_pin.sym} 1460 2540 0 0 {name=l384 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 2570 0 1 {name=l385 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 2540 0 1 {name=l386 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 2540 0 0 {name=st9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 2510 0 1 {name=l387 sig_type=std_logic lab=st}
C {lab_pin.sym} 1620 2540 0 0 {name=l388 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1660 2570 0 1 {name=l389 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2540 0 1 {name=l390 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2540 0 0 {name=st10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2510 0 1 {name=l391 sig_type=std_logic lab=st}
C {lab_pin.sym} 1780 2540 0 0 {name=l392 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 2570 0 1 {name=l393 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2540 0 1 {name=l394 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 2540 0 0 {name=st11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2510 0 1 {name=l395 sig_type=std_logic lab=st}
C {lab_pin.sym} 1940 2540 0 0 {name=l396 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1980 2570 0 1 {name=l397 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 2540 0 1 {name=l398 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2540 0 0 {name=st12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 2510 0 1 {name=l399 sig_type=std_logic lab=st}
C {lab_pin.sym} 2100 2540 0 0 {name=l400 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2140 2570 0 1 {name=l401 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 2540 0 1 {name=l402 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2540 0 0 {name=st13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 2510 0 1 {name=l403 sig_type=std_logic lab=st}
C {lab_pin.sym} 2260 2540 0 0 {name=l404 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2300 2570 0 1 {name=l405 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 2540 0 1 {name=l406 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 2540 0 0 {name=st14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 2510 0 1 {name=l407 sig_type=std_logic lab=st}
C {lab_pin.sym} 2420 2540 0 0 {name=l408 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2460 2570 0 1 {name=l409 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 2540 0 1 {name=l410 sig_type=std_logic lab=vss}
