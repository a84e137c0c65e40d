v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 pF ac coupling from the gain stage} -540 -200 0 0 0.4 0.4 {}
T {about 400 kohm from fbias} -240 -120 0 0 0.4 0.4 {}
T {corner near 100 kHz} -240 -80 0 0 0.4 0.4 {}
T {source followers, 8 units} 160 -200 0 0 0.4 0.4 {}
T {sinks, 15 units, 300 uA each side} 1460 -120 0 0 0.4 0.4 {}
N 220 -60 220 -30 {}
N 220 30 220 100 {}
N 380 -60 380 -30 {}
N 380 30 380 100 {}
N 540 -60 540 -30 {}
N 540 30 540 100 {}
N 700 -60 700 -30 {}
N 700 30 700 100 {}
N 860 -60 860 -30 {}
N 860 30 860 100 {}
N 1020 -60 1020 -30 {}
N 1020 30 1020 100 {}
N 1180 -60 1180 -30 {}
N 1180 30 1180 100 {}
N 1340 -60 1340 -30 {}
N 1340 30 1340 100 {}
N 1340 -60 1400 -60 {}
N 220 200 220 260 {}
N 220 100 220 170 {}
N 380 200 380 260 {}
N 380 100 380 170 {}
N 540 200 540 260 {}
N 540 100 540 170 {}
N 700 200 700 260 {}
N 700 100 700 170 {}
N 860 200 860 260 {}
N 860 100 860 170 {}
N 1020 200 1020 260 {}
N 1020 100 1020 170 {}
N 1180 200 1180 260 {}
N 1180 100 1180 170 {}
N 1340 200 1340 260 {}
N 1340 100 1340 170 {}
N 1500 200 1500 260 {}
N 1500 100 1500 170 {}
N 1660 200 1660 260 {}
N 1660 100 1660 170 {}
N 1820 200 1820 260 {}
N 1820 100 1820 170 {}
N 1980 200 1980 260 {}
N 1980 100 1980 170 {}
N 2140 200 2140 260 {}
N 2140 100 2140 170 {}
N 2300 200 2300 260 {}
N 2300 100 2300 170 {}
N 2460 200 2460 260 {}
N 2460 100 2460 170 {}
N 2460 260 2520 260 {}
N 2460 100 2520 100 {}
N 220 540 220 570 {}
N 220 630 220 700 {}
N 380 540 380 570 {}
N 380 630 380 700 {}
N 540 540 540 570 {}
N 540 630 540 700 {}
N 700 540 700 570 {}
N 700 630 700 700 {}
N 860 540 860 570 {}
N 860 630 860 700 {}
N 1020 540 1020 570 {}
N 1020 630 1020 700 {}
N 1180 540 1180 570 {}
N 1180 630 1180 700 {}
N 1340 540 1340 570 {}
N 1340 630 1340 700 {}
N 1340 540 1400 540 {}
N 220 800 220 860 {}
N 220 700 220 770 {}
N 380 800 380 860 {}
N 380 700 380 770 {}
N 540 800 540 860 {}
N 540 700 540 770 {}
N 700 800 700 860 {}
N 700 700 700 770 {}
N 860 800 860 860 {}
N 860 700 860 770 {}
N 1020 800 1020 860 {}
N 1020 700 1020 770 {}
N 1180 800 1180 860 {}
N 1180 700 1180 770 {}
N 1340 800 1340 860 {}
N 1340 700 1340 770 {}
N 1500 800 1500 860 {}
N 1500 700 1500 770 {}
N 1660 800 1660 860 {}
N 1660 700 1660 770 {}
N 1820 800 1820 860 {}
N 1820 700 1820 770 {}
N 1980 800 1980 860 {}
N 1980 700 1980 770 {}
N 2140 800 2140 860 {}
N 2140 700 2140 770 {}
N 2300 800 2300 860 {}
N 2300 700 2300 770 {}
N 2460 800 2460 860 {}
N 2460 700 2460 770 {}
N 2460 860 2520 860 {}
N 2460 700 2520 700 {}
N 220 -60 380 -60 {}
N 220 100 380 100 {}
N 380 -60 540 -60 {}
N 380 100 540 100 {}
N 540 -60 700 -60 {}
N 540 100 700 100 {}
N 700 -60 860 -60 {}
N 700 100 860 100 {}
N 860 -60 1020 -60 {}
N 860 100 1020 100 {}
N 1020 -60 1180 -60 {}
N 1020 100 1180 100 {}
N 1180 -60 1340 -60 {}
N 1180 100 1340 100 {}
N 220 260 380 260 {}
N 380 260 540 260 {}
N 540 260 700 260 {}
N 700 260 860 260 {}
N 860 260 1020 260 {}
N 1020 260 1180 260 {}
N 1180 260 1340 260 {}
N 1340 100 1500 100 {}
N 1340 260 1500 260 {}
N 1500 100 1660 100 {}
N 1500 260 1660 260 {}
N 1660 100 1820 100 {}
N 1660 260 1820 260 {}
N 1820 100 1980 100 {}
N 1820 260 1980 260 {}
N 1980 100 2140 100 {}
N 1980 260 2140 260 {}
N 2140 100 2300 100 {}
N 2140 260 2300 260 {}
N 2300 100 2460 100 {}
N 2300 260 2460 260 {}
N 220 540 380 540 {}
N 220 700 380 700 {}
N 380 540 540 540 {}
N 380 700 540 700 {}
N 540 540 700 540 {}
N 540 700 700 700 {}
N 700 540 860 540 {}
N 700 700 860 700 {}
N 860 540 1020 540 {}
N 860 700 1020 700 {}
N 1020 540 1180 540 {}
N 1020 700 1180 700 {}
N 1180 540 1340 540 {}
N 1180 700 1340 700 {}
N 220 860 380 860 {}
N 380 860 540 860 {}
N 540 860 700 860 {}
N 700 860 860 860 {}
N 860 860 1020 860 {}
N 1020 860 1180 860 {}
N 1180 860 1340 860 {}
N 1340 700 1500 700 {}
N 1340 860 1500 860 {}
N 1500 700 1660 700 {}
N 1500 860 1660 860 {}
N 1660 700 1820 700 {}
N 1660 860 1820 860 {}
N 1820 700 1980 700 {}
N 1820 860 1980 860 {}
N 1980 700 2140 700 {}
N 1980 860 2140 860 {}
N 2140 700 2300 700 {}
N 2140 860 2300 860 {}
N 2300 700 2460 700 {}
N 2300 860 2460 860 {}
C {iopin.sym} -900 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 0 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 40 0 0 {name=p4 lab=inn}
C {ipin.sym} -900 80 0 0 {name=p5 lab=nbias}
C {ipin.sym} -900 120 0 0 {name=p6 lab=fbias}
C {opin.sym} 3000 0 0 0 {name=p7 lab=outp}
C {opin.sym} 3000 40 0 0 {name=p8 lab=outn}
C {sg13g2_pr/cap_cmim.sym} -500 80 0 0 {name=ccp model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} -500 50 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -500 110 0 0 {name=l10 sig_type=std_logic lab=fgp}
C {sg13g2_pr/rppd.sym} -200 80 0 0 {name=rbp w=0.5u l=780u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 50 0 0 {name=l11 sig_type=std_logic lab=fbias}
C {lab_pin.sym} -200 110 0 0 {name=l12 sig_type=std_logic lab=fgp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=fp0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l13 sig_type=std_logic lab=fgp}
C {lab_pin.sym} 220 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=fp1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l15 sig_type=std_logic lab=fgp}
C {lab_pin.sym} 380 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=fp2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l17 sig_type=std_logic lab=fgp}
C {lab_pin.sym} 540 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=fp3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 0 0 0 {name=l19 sig_type=std_logic lab=fgp}
C {lab_pin.sym} 700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=fp4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l21 sig_type=std_logic lab=fgp}
C {lab_pin.sym} 860 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=fp5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=fgp}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=fp6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 0 0 0 {name=l25 sig_type=std_logic lab=fgp}
C {lab_pin.sym} 1180 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=fp7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 0 0 0 {name=l27 sig_type=std_logic lab=fgp}
C {lab_pin.sym} 1340 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -60 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=kp0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=kp1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 200 0 0 {name=l31 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=kp2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=kp3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 200 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=kp4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=kp5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=kp6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 200 0 0 {name=l36 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 200 0 0 {name=kp7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 200 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 200 0 0 {name=kp8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 200 0 0 {name=l38 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 0 {name=kp9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 200 0 0 {name=l39 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=kp10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l40 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 200 0 0 {name=kp11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 200 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 200 0 0 {name=kp12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 200 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 200 0 0 {name=kp13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 200 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 200 0 0 {name=kp14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 200 0 0 {name=l44 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2520 260 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l46 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} -500 680 0 0 {name=ccn model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} -500 650 0 0 {name=l47 sig_type=std_logic lab=inn}
C {lab_pin.sym} -500 710 0 0 {name=l48 sig_type=std_logic lab=fgn}
C {sg13g2_pr/rppd.sym} -200 680 0 0 {name=rbn w=0.5u l=780u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 650 0 0 {name=l49 sig_type=std_logic lab=fbias}
C {lab_pin.sym} -200 710 0 0 {name=l50 sig_type=std_logic lab=fgn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=fn0 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l51 sig_type=std_logic lab=fgn}
C {lab_pin.sym} 220 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 600 0 0 {name=fn1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 600 0 0 {name=l53 sig_type=std_logic lab=fgn}
C {lab_pin.sym} 380 600 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=fn2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 600 0 0 {name=l55 sig_type=std_logic lab=fgn}
C {lab_pin.sym} 540 600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 600 0 0 {name=fn3 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 600 0 0 {name=l57 sig_type=std_logic lab=fgn}
C {lab_pin.sym} 700 600 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=fn4 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 600 0 0 {name=l59 sig_type=std_logic lab=fgn}
C {lab_pin.sym} 860 600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=fn5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l61 sig_type=std_logic lab=fgn}
C {lab_pin.sym} 1020 600 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 600 0 0 {name=fn6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 600 0 0 {name=l63 sig_type=std_logic lab=fgn}
C {lab_pin.sym} 1180 600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 600 0 0 {name=fn7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 600 0 0 {name=l65 sig_type=std_logic lab=fgn}
C {lab_pin.sym} 1340 600 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 540 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=kn0 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l68 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=kn1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 800 0 0 {name=l69 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=kn2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 800 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 800 0 0 {name=kn3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 800 0 0 {name=l71 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=kn4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 800 0 0 {name=l72 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=kn5 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l73 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=kn6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 800 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 0 {name=kn7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 800 0 0 {name=l75 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 800 0 0 {name=kn8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 800 0 0 {name=l76 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 800 0 0 {name=kn9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 800 0 0 {name=l77 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=kn10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 800 0 0 {name=kn11 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 800 0 0 {name=l79 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 800 0 0 {name=kn12 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 800 0 0 {name=l80 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 800 0 0 {name=kn13 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 800 0 0 {name=l81 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 800 0 0 {name=kn14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 800 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2520 860 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 700 0 1 {name=l84 sig_type=std_logic lab=outn}
