v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {transconductor, 8 units, l 0.13 um for speed} -40 -200 0 0 0.4 0.4 {}
T {load, gate at the common-mode midpoint} 1460 -200 0 0 0.4 0.4 {}
T {so it is a diode for common mode only} 1460 -160 0 0 0.4 0.4 {}
T {about 290 ohm} 2900 -200 0 0 0.4 0.4 {}
T {differential gain near 1.25, pole near 5.5 GHz} 2900 -160 0 0 0.4 0.4 {}
N 20 -60 20 0 {}
N 20 30 20 80 {}
N 180 -60 180 0 {}
N 180 30 180 80 {}
N 340 -60 340 0 {}
N 340 30 340 80 {}
N 500 -60 500 0 {}
N 500 30 500 80 {}
N 660 -60 660 0 {}
N 660 30 660 80 {}
N 820 -60 820 0 {}
N 820 30 820 80 {}
N 980 -60 980 0 {}
N 980 30 980 80 {}
N 1140 -60 1140 0 {}
N 1140 30 1140 80 {}
N 1140 -60 1200 -60 {}
N 20 160 20 220 {}
N 20 80 20 130 {}
N 180 160 180 220 {}
N 180 80 180 130 {}
N 340 160 340 220 {}
N 340 80 340 130 {}
N 500 160 500 220 {}
N 500 80 500 130 {}
N 660 160 660 220 {}
N 660 80 660 130 {}
N 820 160 820 220 {}
N 820 80 820 130 {}
N 980 160 980 220 {}
N 980 80 980 130 {}
N 1140 160 1140 220 {}
N 1140 80 1140 130 {}
N 1140 220 1200 220 {}
N 1140 80 1200 80 {}
N 1520 -60 1520 0 {}
N 1520 30 1520 80 {}
N 1680 -60 1680 0 {}
N 1680 30 1680 80 {}
N 1840 -60 1840 0 {}
N 1840 30 1840 80 {}
N 2000 -60 2000 0 {}
N 2000 30 2000 80 {}
N 2160 -60 2160 0 {}
N 2160 30 2160 80 {}
N 2320 -60 2320 0 {}
N 2320 30 2320 80 {}
N 2480 -60 2480 0 {}
N 2480 30 2480 80 {}
N 2640 -60 2640 0 {}
N 2640 30 2640 80 {}
N 2640 -60 2700 -60 {}
N 1520 160 1520 220 {}
N 1520 80 1520 130 {}
N 1680 160 1680 220 {}
N 1680 80 1680 130 {}
N 1840 160 1840 220 {}
N 1840 80 1840 130 {}
N 2000 160 2000 220 {}
N 2000 80 2000 130 {}
N 2160 160 2160 220 {}
N 2160 80 2160 130 {}
N 2320 160 2320 220 {}
N 2320 80 2320 130 {}
N 2480 160 2480 220 {}
N 2480 80 2480 130 {}
N 2640 160 2640 220 {}
N 2640 80 2640 130 {}
N 2640 220 2700 220 {}
N 2640 80 2700 80 {}
N 20 500 20 560 {}
N 20 590 20 640 {}
N 180 500 180 560 {}
N 180 590 180 640 {}
N 340 500 340 560 {}
N 340 590 340 640 {}
N 500 500 500 560 {}
N 500 590 500 640 {}
N 660 500 660 560 {}
N 660 590 660 640 {}
N 820 500 820 560 {}
N 820 590 820 640 {}
N 980 500 980 560 {}
N 980 590 980 640 {}
N 1140 500 1140 560 {}
N 1140 590 1140 640 {}
N 1140 500 1200 500 {}
N 20 720 20 780 {}
N 20 640 20 690 {}
N 180 720 180 780 {}
N 180 640 180 690 {}
N 340 720 340 780 {}
N 340 640 340 690 {}
N 500 720 500 780 {}
N 500 640 500 690 {}
N 660 720 660 780 {}
N 660 640 660 690 {}
N 820 720 820 780 {}
N 820 640 820 690 {}
N 980 720 980 780 {}
N 980 640 980 690 {}
N 1140 720 1140 780 {}
N 1140 640 1140 690 {}
N 1140 780 1200 780 {}
N 1140 640 1200 640 {}
N 1520 500 1520 560 {}
N 1520 590 1520 640 {}
N 1680 500 1680 560 {}
N 1680 590 1680 640 {}
N 1840 500 1840 560 {}
N 1840 590 1840 640 {}
N 2000 500 2000 560 {}
N 2000 590 2000 640 {}
N 2160 500 2160 560 {}
N 2160 590 2160 640 {}
N 2320 500 2320 560 {}
N 2320 590 2320 640 {}
N 2480 500 2480 560 {}
N 2480 590 2480 640 {}
N 2640 500 2640 560 {}
N 2640 590 2640 640 {}
N 2640 500 2700 500 {}
N 1520 720 1520 780 {}
N 1520 640 1520 690 {}
N 1680 720 1680 780 {}
N 1680 640 1680 690 {}
N 1840 720 1840 780 {}
N 1840 640 1840 690 {}
N 2000 720 2000 780 {}
N 2000 640 2000 690 {}
N 2160 720 2160 780 {}
N 2160 640 2160 690 {}
N 2320 720 2320 780 {}
N 2320 640 2320 690 {}
N 2480 720 2480 780 {}
N 2480 640 2480 690 {}
N 2640 720 2640 780 {}
N 2640 640 2640 690 {}
N 2640 780 2700 780 {}
N 2640 640 2700 640 {}
N 20 -60 180 -60 {}
N 20 80 180 80 {}
N 180 -60 340 -60 {}
N 180 80 340 80 {}
N 340 -60 500 -60 {}
N 340 80 500 80 {}
N 500 -60 660 -60 {}
N 500 80 660 80 {}
N 660 -60 820 -60 {}
N 660 80 820 80 {}
N 820 -60 980 -60 {}
N 820 80 980 80 {}
N 980 -60 1140 -60 {}
N 980 80 1140 80 {}
N 20 220 180 220 {}
N 180 220 340 220 {}
N 340 220 500 220 {}
N 500 220 660 220 {}
N 660 220 820 220 {}
N 820 220 980 220 {}
N 980 220 1140 220 {}
N 1520 -60 1680 -60 {}
N 1520 80 1680 80 {}
N 1680 -60 1840 -60 {}
N 1680 80 1840 80 {}
N 1840 -60 2000 -60 {}
N 1840 80 2000 80 {}
N 2000 -60 2160 -60 {}
N 2000 80 2160 80 {}
N 2160 -60 2320 -60 {}
N 2160 80 2320 80 {}
N 2320 -60 2480 -60 {}
N 2320 80 2480 80 {}
N 2480 -60 2640 -60 {}
N 2480 80 2640 80 {}
N 1520 220 1680 220 {}
N 1680 220 1840 220 {}
N 1840 220 2000 220 {}
N 2000 220 2160 220 {}
N 2160 220 2320 220 {}
N 2320 220 2480 220 {}
N 2480 220 2640 220 {}
N 20 500 180 500 {}
N 20 640 180 640 {}
N 180 500 340 500 {}
N 180 640 340 640 {}
N 340 500 500 500 {}
N 340 640 500 640 {}
N 500 500 660 500 {}
N 500 640 660 640 {}
N 660 500 820 500 {}
N 660 640 820 640 {}
N 820 500 980 500 {}
N 820 640 980 640 {}
N 980 500 1140 500 {}
N 980 640 1140 640 {}
N 20 780 180 780 {}
N 180 780 340 780 {}
N 340 780 500 780 {}
N 500 780 660 780 {}
N 660 780 820 780 {}
N 820 780 980 780 {}
N 980 780 1140 780 {}
N 1520 500 1680 500 {}
N 1520 640 1680 640 {}
N 1680 500 1840 500 {}
N 1680 640 1840 640 {}
N 1840 500 2000 500 {}
N 1840 640 2000 640 {}
N 2000 500 2160 500 {}
N 2000 640 2160 640 {}
N 2160 500 2320 500 {}
N 2160 640 2320 640 {}
N 2320 500 2480 500 {}
N 2320 640 2480 640 {}
N 2480 500 2640 500 {}
N 2480 640 2640 640 {}
N 1520 780 1680 780 {}
N 1680 780 1840 780 {}
N 1840 780 2000 780 {}
N 2000 780 2160 780 {}
N 2160 780 2320 780 {}
N 2320 780 2480 780 {}
N 2480 780 2640 780 {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 0 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 40 0 0 {name=p4 lab=inn}
C {ipin.sym} -700 80 0 0 {name=p5 lab=cmg}
C {opin.sym} 3800 0 0 0 {name=p6 lab=outp}
C {opin.sym} 3800 40 0 0 {name=p7 lab=outn}
C {opin.sym} 3800 80 0 0 {name=p8 lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=bgpp0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=bgpp1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=bgpp2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l11 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=bgpp3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=l12 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=bgpp4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l13 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=bgpp5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=bgpp6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l15 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=bgpp7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1200 -60 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=bgpn0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l18 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 160 0 0 {name=bgpn1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 160 0 0 {name=l19 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=bgpn2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 160 0 0 {name=l20 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 160 0 0 {name=bgpn3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 160 0 0 {name=l21 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=bgpn4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 160 0 0 {name=l22 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=bgpn5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=l23 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 160 0 0 {name=bgpn6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 160 0 0 {name=l24 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 160 0 0 {name=bgpn7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 160 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1200 220 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 80 0 1 {name=l27 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=blpp0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l28 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 0 0 0 {name=blpp1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 0 0 0 {name=l29 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=blpp2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l30 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=blpp3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 0 0 0 {name=l31 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 0 0 0 {name=blpp4 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 0 0 0 {name=l32 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=blpp5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l33 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 0 0 0 {name=blpp6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 0 0 0 {name=l34 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 0 0 0 {name=blpp7 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 0 0 0 {name=l35 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 2700 -60 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 160 0 0 {name=blpn0 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 160 0 0 {name=l37 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 160 0 0 {name=blpn1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 160 0 0 {name=l38 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 160 0 0 {name=blpn2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 160 0 0 {name=l39 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 160 0 0 {name=blpn3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 160 0 0 {name=l40 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 160 0 0 {name=blpn4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 160 0 0 {name=l41 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 160 0 0 {name=blpn5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 160 0 0 {name=l42 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 160 0 0 {name=blpn6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 160 0 0 {name=l43 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 160 0 0 {name=blpn7 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 160 0 0 {name=l44 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 2700 220 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 80 0 1 {name=l46 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 3000 80 0 0 {name=brp w=1u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 50 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3000 110 0 0 {name=l48 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=bgnp0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l49 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 560 0 0 {name=bgnp1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 560 0 0 {name=l50 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 560 0 0 {name=bgnp2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 560 0 0 {name=l51 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 560 0 0 {name=bgnp3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 560 0 0 {name=l52 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 560 0 0 {name=bgnp4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 560 0 0 {name=l53 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 560 0 0 {name=bgnp5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 560 0 0 {name=l54 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 560 0 0 {name=bgnp6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 560 0 0 {name=l55 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 560 0 0 {name=bgnp7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 560 0 0 {name=l56 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1200 500 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=bgnn0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l58 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 720 0 0 {name=bgnn1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 720 0 0 {name=l59 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=bgnn2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l60 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 720 0 0 {name=bgnn3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 720 0 0 {name=l61 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=bgnn4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l62 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=bgnn5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 720 0 0 {name=l63 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=bgnn6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 720 0 0 {name=l64 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 720 0 0 {name=bgnn7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 720 0 0 {name=l65 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1200 780 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 640 0 1 {name=l67 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 560 0 0 {name=blnp0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 560 0 0 {name=l68 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 560 0 0 {name=blnp1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 560 0 0 {name=l69 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 560 0 0 {name=blnp2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 560 0 0 {name=l70 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 560 0 0 {name=blnp3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 560 0 0 {name=l71 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 560 0 0 {name=blnp4 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 560 0 0 {name=l72 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 560 0 0 {name=blnp5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 560 0 0 {name=l73 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 560 0 0 {name=blnp6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 560 0 0 {name=l74 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 560 0 0 {name=blnp7 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 560 0 0 {name=l75 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 2700 500 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 720 0 0 {name=blnn0 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 720 0 0 {name=l77 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 720 0 0 {name=blnn1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 720 0 0 {name=l78 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 720 0 0 {name=blnn2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 720 0 0 {name=l79 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 720 0 0 {name=blnn3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 720 0 0 {name=l80 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 720 0 0 {name=blnn4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=l81 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 720 0 0 {name=blnn5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 720 0 0 {name=l82 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 720 0 0 {name=blnn6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 720 0 0 {name=l83 sig_type=std_logic lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 720 0 0 {name=blnn7 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 720 0 0 {name=l84 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 2700 780 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 640 0 1 {name=l86 sig_type=std_logic lab=outn}
C {sg13g2_pr/rppd.sym} 3000 640 0 0 {name=brn w=1u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 610 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3000 670 0 0 {name=l88 sig_type=std_logic lab=cm}
