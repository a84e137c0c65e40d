v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isolate the tia outputs} -460 520 0 0 0.4 0.4 {}
T {from the ota gate capacitance} -460 560 0 0 0.4 0.4 {}
T {pmos mirror, 4 units} 160 -200 0 0 0.4 0.4 {}
T {input pair, 4 units, long channel for a low vt} 160 300 0 0 0.4 0.4 {}
T {at the 0.55 V input level} 160 340 0 0 0.4 0.4 {}
T {about 115 kohm degeneration, pair gm follows 1/r} 460 440 0 0 0.4 0.4 {}
T {about 1 uA from nbias} 900 660 0 0 0.4 0.4 {}
T {integrator between the steering gates, 3.8 pF} 2060 20 0 0 0.4 0.4 {}
T {decouple the reference gate} 2060 500 0 0 0.4 0.4 {}
T {centring sources, 100 uA into each input} 160 800 0 0 0.4 0.4 {}
T {half the tail less 50 uA} 160 840 0 0 0.4 0.4 {}
T {steering pair, 8 units each side, sinks from both tia inputs} 160 1280 0 0 0.4 0.4 {}
T {about 350 ohm degeneration, wider steering range at ss_cold} 460 1400 0 0 0.4 0.4 {}
T {tail, 15 units, 300 uA} 160 1820 0 0 0.4 0.4 {}
N 220 -60 220 0 {}
N 220 30 220 80 {}
N 380 -60 380 0 {}
N 380 30 380 80 {}
N 540 -60 540 0 {}
N 540 30 540 80 {}
N 700 -60 700 0 {}
N 700 30 700 80 {}
N 700 -60 760 -60 {}
N 1020 -60 1020 0 {}
N 1020 30 1020 80 {}
N 1180 -60 1180 0 {}
N 1180 30 1180 80 {}
N 1340 -60 1340 0 {}
N 1340 30 1340 80 {}
N 1500 -60 1500 0 {}
N 1500 30 1500 80 {}
N 1500 -60 1560 -60 {}
N 220 80 220 130 {}
N 220 190 220 220 {}
N 380 80 380 130 {}
N 380 190 380 220 {}
N 540 80 540 130 {}
N 540 190 540 220 {}
N 700 80 700 130 {}
N 700 190 700 220 {}
N 700 220 760 220 {}
N 1020 80 1020 130 {}
N 1020 190 1020 220 {}
N 1180 80 1180 130 {}
N 1180 190 1180 220 {}
N 1340 80 1340 130 {}
N 1340 190 1340 220 {}
N 1500 80 1500 130 {}
N 1500 190 1500 220 {}
N 1500 220 1560 220 {}
N 700 80 760 80 {}
N 1500 80 1560 80 {}
N 820 680 820 740 {}
N 820 620 820 650 {}
N 220 940 220 1000 {}
N 220 1030 220 1080 {}
N 380 940 380 1000 {}
N 380 1030 380 1080 {}
N 540 940 540 1000 {}
N 540 1030 540 1080 {}
N 700 940 700 1000 {}
N 700 1030 700 1080 {}
N 860 940 860 1000 {}
N 860 1030 860 1080 {}
N 860 940 920 940 {}
N 1820 940 1820 1000 {}
N 1820 1030 1820 1080 {}
N 1980 940 1980 1000 {}
N 1980 1030 1980 1080 {}
N 2140 940 2140 1000 {}
N 2140 1030 2140 1080 {}
N 2300 940 2300 1000 {}
N 2300 1030 2300 1080 {}
N 2460 940 2460 1000 {}
N 2460 1030 2460 1080 {}
N 2460 940 2520 940 {}
N 220 1080 220 1130 {}
N 220 1190 220 1220 {}
N 380 1080 380 1130 {}
N 380 1190 380 1220 {}
N 540 1080 540 1130 {}
N 540 1190 540 1220 {}
N 700 1080 700 1130 {}
N 700 1190 700 1220 {}
N 860 1080 860 1130 {}
N 860 1190 860 1220 {}
N 1020 1080 1020 1130 {}
N 1020 1190 1020 1220 {}
N 1180 1080 1180 1130 {}
N 1180 1190 1180 1220 {}
N 1340 1080 1340 1130 {}
N 1340 1190 1340 1220 {}
N 1340 1220 1400 1220 {}
N 1820 1080 1820 1130 {}
N 1820 1190 1820 1220 {}
N 1980 1080 1980 1130 {}
N 1980 1190 1980 1220 {}
N 2140 1080 2140 1130 {}
N 2140 1190 2140 1220 {}
N 2300 1080 2300 1130 {}
N 2300 1190 2300 1220 {}
N 2460 1080 2460 1130 {}
N 2460 1190 2460 1220 {}
N 2620 1080 2620 1130 {}
N 2620 1190 2620 1220 {}
N 2780 1080 2780 1130 {}
N 2780 1190 2780 1220 {}
N 2940 1080 2940 1130 {}
N 2940 1190 2940 1220 {}
N 2940 1220 3000 1220 {}
N 1340 1080 1400 1080 {}
N 2940 1080 3000 1080 {}
N 220 1700 220 1760 {}
N 220 1640 220 1670 {}
N 380 1700 380 1760 {}
N 380 1640 380 1670 {}
N 540 1700 540 1760 {}
N 540 1640 540 1670 {}
N 700 1700 700 1760 {}
N 700 1640 700 1670 {}
N 860 1700 860 1760 {}
N 860 1640 860 1670 {}
N 1020 1700 1020 1760 {}
N 1020 1640 1020 1670 {}
N 1180 1700 1180 1760 {}
N 1180 1640 1180 1670 {}
N 1340 1700 1340 1760 {}
N 1340 1640 1340 1670 {}
N 1500 1700 1500 1760 {}
N 1500 1640 1500 1670 {}
N 1660 1700 1660 1760 {}
N 1660 1640 1660 1670 {}
N 1820 1700 1820 1760 {}
N 1820 1640 1820 1670 {}
N 1980 1700 1980 1760 {}
N 1980 1640 1980 1670 {}
N 2140 1700 2140 1760 {}
N 2140 1640 2140 1670 {}
N 2300 1700 2300 1760 {}
N 2300 1640 2300 1670 {}
N 2460 1700 2460 1760 {}
N 2460 1640 2460 1670 {}
N 2460 1640 2520 1640 {}
N 2460 1760 2520 1760 {}
N 220 -60 380 -60 {}
N 220 80 380 80 {}
N 380 -60 540 -60 {}
N 380 80 540 80 {}
N 540 -60 700 -60 {}
N 540 80 700 80 {}
N 1020 -60 1180 -60 {}
N 1020 80 1180 80 {}
N 1180 -60 1340 -60 {}
N 1180 80 1340 80 {}
N 1340 -60 1500 -60 {}
N 1340 80 1500 80 {}
N 220 220 380 220 {}
N 380 220 540 220 {}
N 540 220 700 220 {}
N 1020 220 1180 220 {}
N 1180 220 1340 220 {}
N 1340 220 1500 220 {}
N 220 940 380 940 {}
N 220 1080 380 1080 {}
N 380 940 540 940 {}
N 380 1080 540 1080 {}
N 540 940 700 940 {}
N 540 1080 700 1080 {}
N 700 940 860 940 {}
N 700 1080 860 1080 {}
N 1820 940 1980 940 {}
N 1820 1080 1980 1080 {}
N 1980 940 2140 940 {}
N 1980 1080 2140 1080 {}
N 2140 940 2300 940 {}
N 2140 1080 2300 1080 {}
N 2300 940 2460 940 {}
N 2300 1080 2460 1080 {}
N 220 1220 380 1220 {}
N 380 1220 540 1220 {}
N 540 1220 700 1220 {}
N 700 1220 860 1220 {}
N 860 1080 1020 1080 {}
N 860 1220 1020 1220 {}
N 1020 1080 1180 1080 {}
N 1020 1220 1180 1220 {}
N 1180 1080 1340 1080 {}
N 1180 1220 1340 1220 {}
N 1820 1220 1980 1220 {}
N 1980 1220 2140 1220 {}
N 2140 1220 2300 1220 {}
N 2300 1220 2460 1220 {}
N 2460 1080 2620 1080 {}
N 2460 1220 2620 1220 {}
N 2620 1080 2780 1080 {}
N 2620 1220 2780 1220 {}
N 2780 1080 2940 1080 {}
N 2780 1220 2940 1220 {}
N 220 1640 380 1640 {}
N 220 1760 380 1760 {}
N 380 1640 540 1640 {}
N 380 1760 540 1760 {}
N 540 1640 700 1640 {}
N 540 1760 700 1760 {}
N 700 1640 860 1640 {}
N 700 1760 860 1760 {}
N 860 1640 1020 1640 {}
N 860 1760 1020 1760 {}
N 1020 1640 1180 1640 {}
N 1020 1760 1180 1760 {}
N 1180 1640 1340 1640 {}
N 1180 1760 1340 1760 {}
N 1340 1640 1500 1640 {}
N 1340 1760 1500 1760 {}
N 1500 1640 1660 1640 {}
N 1500 1760 1660 1760 {}
N 1660 1640 1820 1640 {}
N 1660 1760 1820 1760 {}
N 1820 1640 1980 1640 {}
N 1820 1760 1980 1760 {}
N 1980 1640 2140 1640 {}
N 1980 1760 2140 1760 {}
N 2140 1640 2300 1640 {}
N 2140 1760 2300 1760 {}
N 2300 1640 2460 1640 {}
N 2300 1760 2460 1760 {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 0 0 0 {name=p3 lab=sensep}
C {ipin.sym} -700 40 0 0 {name=p4 lab=sensen}
C {ipin.sym} -700 80 0 0 {name=p5 lab=steer}
C {ipin.sym} -700 120 0 0 {name=p6 lab=nbias}
C {ipin.sym} -700 160 0 0 {name=p7 lab=pbias}
C {ipin.sym} -700 200 0 0 {name=p8 lab=sref}
C {opin.sym} 3900 0 0 0 {name=p9 lab=pdin}
C {opin.sym} 3900 40 0 0 {name=p10 lab=dmin}
C {opin.sym} 3900 80 0 0 {name=p11 lab=integ}
C {sg13g2_pr/rppd.sym} -200 200 0 0 {name=rip w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 170 0 0 {name=l12 sig_type=std_logic lab=sensep}
C {lab_pin.sym} -200 230 0 0 {name=l13 sig_type=std_logic lab=ia}
C {sg13g2_pr/rppd.sym} -200 400 0 0 {name=rin w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 370 0 0 {name=l14 sig_type=std_logic lab=sensen}
C {lab_pin.sym} -200 430 0 0 {name=l15 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=om10 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l16 sig_type=std_logic lab=od}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=om11 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l17 sig_type=std_logic lab=od}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=om12 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l18 sig_type=std_logic lab=od}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=om13 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 0 0 0 {name=l19 sig_type=std_logic lab=od}
C {lab_pin.sym} 760 -60 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=om20 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=od}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=om21 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 0 0 0 {name=l22 sig_type=std_logic lab=od}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=om22 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 0 0 0 {name=l23 sig_type=std_logic lab=od}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=om23 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 0 0 0 {name=l24 sig_type=std_logic lab=od}
C {lab_pin.sym} 1560 -60 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=o10 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 160 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 160 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 160 0 0 {name=o11 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 160 0 0 {name=l28 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 160 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 160 0 0 {name=o12 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 160 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 540 160 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 160 0 0 {name=o13 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 160 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 700 160 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 220 0 1 {name=l34 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 160 0 0 {name=o20 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 160 0 0 {name=l35 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1020 160 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 160 0 0 {name=o21 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 160 0 0 {name=l37 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1180 160 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 160 0 0 {name=o22 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 160 0 0 {name=l39 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1340 160 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 160 0 0 {name=o23 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 160 0 0 {name=l41 sig_type=std_logic lab=ia}
C {lab_pin.sym} 1500 160 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 220 0 1 {name=l43 sig_type=std_logic lab=s2}
C {lab_pin.sym} 760 80 0 1 {name=l44 sig_type=std_logic lab=od}
C {lab_pin.sym} 1560 80 0 1 {name=l45 sig_type=std_logic lab=integ}
C {sg13g2_pr/rppd.sym} 400 480 0 0 {name=ro1 w=0.5u l=225u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 450 0 0 {name=l46 sig_type=std_logic lab=s1}
C {lab_pin.sym} 400 510 0 0 {name=l47 sig_type=std_logic lab=ot}
C {sg13g2_pr/rppd.sym} 1200 480 0 0 {name=ro2 w=0.5u l=225u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 450 0 0 {name=l48 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1200 510 0 0 {name=l49 sig_type=std_logic lab=ot}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=ot l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 680 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 620 0 1 {name=l51 sig_type=std_logic lab=ot}
C {lab_pin.sym} 820 740 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 80 0 0 {name=ci model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 50 0 0 {name=l53 sig_type=std_logic lab=steer}
C {lab_pin.sym} 2000 110 0 0 {name=l54 sig_type=std_logic lab=gn}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=rg w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l55 sig_type=std_logic lab=sref}
C {lab_pin.sym} 2000 430 0 0 {name=l56 sig_type=std_logic lab=gn}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=cg model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l57 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2400 430 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=cp0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l59 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1000 0 0 {name=cp1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1000 0 0 {name=l60 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=cp2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1000 0 0 {name=l61 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 1000 0 0 {name=cp3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1000 0 0 {name=l62 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=cp4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1000 0 0 {name=l63 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 940 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=cn0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l65 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1000 0 0 {name=cn1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1000 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1000 0 0 {name=cn2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1000 0 0 {name=l67 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1000 0 0 {name=cn3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1000 0 0 {name=l68 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1000 0 0 {name=cn4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1000 0 0 {name=l69 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2520 940 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1160 0 0 {name=sp0 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1160 0 0 {name=l71 sig_type=std_logic lab=steer}
C {lab_pin.sym} 220 1160 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1160 0 0 {name=sp1 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1160 0 0 {name=l73 sig_type=std_logic lab=steer}
C {lab_pin.sym} 380 1160 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1160 0 0 {name=sp2 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1160 0 0 {name=l75 sig_type=std_logic lab=steer}
C {lab_pin.sym} 540 1160 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1160 0 0 {name=sp3 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1160 0 0 {name=l77 sig_type=std_logic lab=steer}
C {lab_pin.sym} 700 1160 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1160 0 0 {name=sp4 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1160 0 0 {name=l79 sig_type=std_logic lab=steer}
C {lab_pin.sym} 860 1160 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1160 0 0 {name=sp5 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1160 0 0 {name=l81 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1020 1160 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1160 0 0 {name=sp6 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1160 0 0 {name=l83 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1180 1160 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1160 0 0 {name=sp7 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1160 0 0 {name=l85 sig_type=std_logic lab=steer}
C {lab_pin.sym} 1340 1160 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1220 0 1 {name=l87 sig_type=std_logic lab=ssp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1160 0 0 {name=sn0 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1160 0 0 {name=l88 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1820 1160 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1160 0 0 {name=sn1 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1160 0 0 {name=l90 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1980 1160 0 1 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1160 0 0 {name=sn2 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1160 0 0 {name=l92 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2140 1160 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1160 0 0 {name=sn3 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1160 0 0 {name=l94 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2300 1160 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1160 0 0 {name=sn4 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1160 0 0 {name=l96 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2460 1160 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1160 0 0 {name=sn5 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1160 0 0 {name=l98 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2620 1160 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 1160 0 0 {name=sn6 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 1160 0 0 {name=l100 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2780 1160 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 1160 0 0 {name=sn7 l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 1160 0 0 {name=l102 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2940 1160 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 1220 0 1 {name=l104 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 1400 1080 0 1 {name=l105 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 3000 1080 0 1 {name=l106 sig_type=std_logic lab=dmin}
C {sg13g2_pr/rppd.sym} 400 1440 0 0 {name=rsp w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1410 0 0 {name=l107 sig_type=std_logic lab=ssp}
C {lab_pin.sym} 400 1470 0 0 {name=l108 sig_type=std_logic lab=st}
C {sg13g2_pr/rppd.sym} 2000 1440 0 0 {name=rsn w=1u l=1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1410 0 0 {name=l109 sig_type=std_logic lab=ssn}
C {lab_pin.sym} 2000 1470 0 0 {name=l110 sig_type=std_logic lab=st}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=st0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1700 0 0 {name=l111 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1700 0 0 {name=st1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1700 0 0 {name=l112 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1700 0 0 {name=st2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1700 0 0 {name=l113 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1700 0 0 {name=st3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1700 0 0 {name=l114 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1700 0 0 {name=st4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1700 0 0 {name=l115 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1700 0 0 {name=st5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1700 0 0 {name=l116 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1700 0 0 {name=st6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1700 0 0 {name=l117 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1700 0 0 {name=st7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1700 0 0 {name=l118 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1700 0 0 {name=st8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1700 0 0 {name=l119 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1700 0 0 {name=st9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1700 0 0 {name=l120 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1700 0 0 {name=st10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1700 0 0 {name=l121 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1700 0 0 {name=st11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1700 0 0 {name=l122 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1700 0 0 {name=st12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1700 0 0 {name=l123 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1700 0 0 {name=st13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1700 0 0 {name=l124 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 1700 0 0 {name=st14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1700 0 0 {name=l125 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2520 1640 0 1 {name=l126 sig_type=std_logic lab=st}
C {lab_pin.sym} 2520 1760 0 1 {name=l127 sig_type=std_logic lab=vss}
