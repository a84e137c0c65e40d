v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia inverters, 8 units to average the length mismatch} -40 -200 0 0 0.4 0.4 {}
T {l 0.18 um has a lower vt than 0.13 um at ss_cold (halo)} -40 -160 0 0 0.4 0.4 {}
T {width sets gm near 10 mS at tt against the 200 fF diode} -40 -120 0 0 0.4 0.4 {}
T {about 970 ohm at tt} 1440 -200 0 0 0.4 0.4 {}
T {the tia transimpedance} 1440 -160 0 0 0.4 0.4 {}
T {dummy photodiode, 200 fF at tt} -40 1200 0 0 0.4 0.4 {}
T {50 ohm diode series resistance} -40 1240 0 0 0.4 0.4 {}
T {mos gate capacitance, about 77 fF at tt} 260 1280 0 0 0.4 0.4 {}
T {mim, about 103 fF} 1660 1280 0 0 0.4 0.4 {}
T {n-well junction, about 20 fF} 2060 1280 0 0 0.4 0.4 {}
T {drawn well 6 um x 10 um} 2060 1320 0 0 0.4 0.4 {}
T {the mos share falls at ss_cold and rises at ff_cold while the mim moves the other way} 260 1560 0 0 0.4 0.4 {}
T {sum within 3.5 % of 200 fF at every corner} 260 1600 0 0 0.4 0.4 {}
T {transconductor, 8 units, l 0.13 um for speed} 1960 -200 0 0 0.4 0.4 {}
T {load, gate at the common-mode midpoint} 3460 -200 0 0 0.4 0.4 {}
T {so it is a diode for common mode only} 3460 -160 0 0 0.4 0.4 {}
T {about 290 ohm} 4900 -200 0 0 0.4 0.4 {}
T {differential gain near 1.25, pole near 5.5 GHz} 4900 -160 0 0 0.4 0.4 {}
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
N 320 1340 320 1400 {}
N 320 1430 320 1460 {}
N 480 1340 480 1400 {}
N 480 1430 480 1460 {}
N 640 1340 640 1400 {}
N 640 1430 640 1460 {}
N 800 1340 800 1400 {}
N 800 1430 800 1460 {}
N 960 1340 960 1400 {}
N 960 1430 960 1460 {}
N 1120 1340 1120 1400 {}
N 1120 1430 1120 1460 {}
N 1280 1340 1280 1400 {}
N 1280 1430 1280 1460 {}
N 1440 1340 1440 1400 {}
N 1440 1430 1440 1460 {}
N 1440 1340 1500 1340 {}
N 1440 1460 1500 1460 {}
N 2020 -60 2020 0 {}
N 2020 30 2020 80 {}
N 2180 -60 2180 0 {}
N 2180 30 2180 80 {}
N 2340 -60 2340 0 {}
N 2340 30 2340 80 {}
N 2500 -60 2500 0 {}
N 2500 30 2500 80 {}
N 2660 -60 2660 0 {}
N 2660 30 2660 80 {}
N 2820 -60 2820 0 {}
N 2820 30 2820 80 {}
N 2980 -60 2980 0 {}
N 2980 30 2980 80 {}
N 3140 -60 3140 0 {}
N 3140 30 3140 80 {}
N 3140 -60 3200 -60 {}
N 2020 160 2020 220 {}
N 2020 80 2020 130 {}
N 2180 160 2180 220 {}
N 2180 80 2180 130 {}
N 2340 160 2340 220 {}
N 2340 80 2340 130 {}
N 2500 160 2500 220 {}
N 2500 80 2500 130 {}
N 2660 160 2660 220 {}
N 2660 80 2660 130 {}
N 2820 160 2820 220 {}
N 2820 80 2820 130 {}
N 2980 160 2980 220 {}
N 2980 80 2980 130 {}
N 3140 160 3140 220 {}
N 3140 80 3140 130 {}
N 3140 220 3200 220 {}
N 3140 80 3200 80 {}
N 3520 -60 3520 0 {}
N 3520 30 3520 80 {}
N 3680 -60 3680 0 {}
N 3680 30 3680 80 {}
N 3840 -60 3840 0 {}
N 3840 30 3840 80 {}
N 4000 -60 4000 0 {}
N 4000 30 4000 80 {}
N 4160 -60 4160 0 {}
N 4160 30 4160 80 {}
N 4320 -60 4320 0 {}
N 4320 30 4320 80 {}
N 4480 -60 4480 0 {}
N 4480 30 4480 80 {}
N 4640 -60 4640 0 {}
N 4640 30 4640 80 {}
N 4640 -60 4700 -60 {}
N 3520 160 3520 220 {}
N 3520 80 3520 130 {}
N 3680 160 3680 220 {}
N 3680 80 3680 130 {}
N 3840 160 3840 220 {}
N 3840 80 3840 130 {}
N 4000 160 4000 220 {}
N 4000 80 4000 130 {}
N 4160 160 4160 220 {}
N 4160 80 4160 130 {}
N 4320 160 4320 220 {}
N 4320 80 4320 130 {}
N 4480 160 4480 220 {}
N 4480 80 4480 130 {}
N 4640 160 4640 220 {}
N 4640 80 4640 130 {}
N 4640 220 4700 220 {}
N 4640 80 4700 80 {}
N 2020 500 2020 560 {}
N 2020 590 2020 640 {}
N 2180 500 2180 560 {}
N 2180 590 2180 640 {}
N 2340 500 2340 560 {}
N 2340 590 2340 640 {}
N 2500 500 2500 560 {}
N 2500 590 2500 640 {}
N 2660 500 2660 560 {}
N 2660 590 2660 640 {}
N 2820 500 2820 560 {}
N 2820 590 2820 640 {}
N 2980 500 2980 560 {}
N 2980 590 2980 640 {}
N 3140 500 3140 560 {}
N 3140 590 3140 640 {}
N 3140 500 3200 500 {}
N 2020 720 2020 780 {}
N 2020 640 2020 690 {}
N 2180 720 2180 780 {}
N 2180 640 2180 690 {}
N 2340 720 2340 780 {}
N 2340 640 2340 690 {}
N 2500 720 2500 780 {}
N 2500 640 2500 690 {}
N 2660 720 2660 780 {}
N 2660 640 2660 690 {}
N 2820 720 2820 780 {}
N 2820 640 2820 690 {}
N 2980 720 2980 780 {}
N 2980 640 2980 690 {}
N 3140 720 3140 780 {}
N 3140 640 3140 690 {}
N 3140 780 3200 780 {}
N 3140 640 3200 640 {}
N 3520 500 3520 560 {}
N 3520 590 3520 640 {}
N 3680 500 3680 560 {}
N 3680 590 3680 640 {}
N 3840 500 3840 560 {}
N 3840 590 3840 640 {}
N 4000 500 4000 560 {}
N 4000 590 4000 640 {}
N 4160 500 4160 560 {}
N 4160 590 4160 640 {}
N 4320 500 4320 560 {}
N 4320 590 4320 640 {}
N 4480 500 4480 560 {}
N 4480 590 4480 640 {}
N 4640 500 4640 560 {}
N 4640 590 4640 640 {}
N 4640 500 4700 500 {}
N 3520 720 3520 780 {}
N 3520 640 3520 690 {}
N 3680 720 3680 780 {}
N 3680 640 3680 690 {}
N 3840 720 3840 780 {}
N 3840 640 3840 690 {}
N 4000 720 4000 780 {}
N 4000 640 4000 690 {}
N 4160 720 4160 780 {}
N 4160 640 4160 690 {}
N 4320 720 4320 780 {}
N 4320 640 4320 690 {}
N 4480 720 4480 780 {}
N 4480 640 4480 690 {}
N 4640 720 4640 780 {}
N 4640 640 4640 690 {}
N 4640 780 4700 780 {}
N 4640 640 4700 640 {}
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
N 320 1340 480 1340 {}
N 320 1460 480 1460 {}
N 480 1340 640 1340 {}
N 480 1460 640 1460 {}
N 640 1340 800 1340 {}
N 640 1460 800 1460 {}
N 800 1340 960 1340 {}
N 800 1460 960 1460 {}
N 960 1340 1120 1340 {}
N 960 1460 1120 1460 {}
N 1120 1340 1280 1340 {}
N 1120 1460 1280 1460 {}
N 1280 1340 1440 1340 {}
N 1280 1460 1440 1460 {}
N 2020 -60 2180 -60 {}
N 2020 80 2180 80 {}
N 2180 -60 2340 -60 {}
N 2180 80 2340 80 {}
N 2340 -60 2500 -60 {}
N 2340 80 2500 80 {}
N 2500 -60 2660 -60 {}
N 2500 80 2660 80 {}
N 2660 -60 2820 -60 {}
N 2660 80 2820 80 {}
N 2820 -60 2980 -60 {}
N 2820 80 2980 80 {}
N 2980 -60 3140 -60 {}
N 2980 80 3140 80 {}
N 2020 220 2180 220 {}
N 2180 220 2340 220 {}
N 2340 220 2500 220 {}
N 2500 220 2660 220 {}
N 2660 220 2820 220 {}
N 2820 220 2980 220 {}
N 2980 220 3140 220 {}
N 3520 -60 3680 -60 {}
N 3520 80 3680 80 {}
N 3680 -60 3840 -60 {}
N 3680 80 3840 80 {}
N 3840 -60 4000 -60 {}
N 3840 80 4000 80 {}
N 4000 -60 4160 -60 {}
N 4000 80 4160 80 {}
N 4160 -60 4320 -60 {}
N 4160 80 4320 80 {}
N 4320 -60 4480 -60 {}
N 4320 80 4480 80 {}
N 4480 -60 4640 -60 {}
N 4480 80 4640 80 {}
N 3520 220 3680 220 {}
N 3680 220 3840 220 {}
N 3840 220 4000 220 {}
N 4000 220 4160 220 {}
N 4160 220 4320 220 {}
N 4320 220 4480 220 {}
N 4480 220 4640 220 {}
N 2020 500 2180 500 {}
N 2020 640 2180 640 {}
N 2180 500 2340 500 {}
N 2180 640 2340 640 {}
N 2340 500 2500 500 {}
N 2340 640 2500 640 {}
N 2500 500 2660 500 {}
N 2500 640 2660 640 {}
N 2660 500 2820 500 {}
N 2660 640 2820 640 {}
N 2820 500 2980 500 {}
N 2820 640 2980 640 {}
N 2980 500 3140 500 {}
N 2980 640 3140 640 {}
N 2020 780 2180 780 {}
N 2180 780 2340 780 {}
N 2340 780 2500 780 {}
N 2500 780 2660 780 {}
N 2660 780 2820 780 {}
N 2820 780 2980 780 {}
N 2980 780 3140 780 {}
N 3520 500 3680 500 {}
N 3520 640 3680 640 {}
N 3680 500 3840 500 {}
N 3680 640 3840 640 {}
N 3840 500 4000 500 {}
N 3840 640 4000 640 {}
N 4000 500 4160 500 {}
N 4000 640 4160 640 {}
N 4160 500 4320 500 {}
N 4160 640 4320 640 {}
N 4320 500 4480 500 {}
N 4320 640 4480 640 {}
N 4480 500 4640 500 {}
N 4480 640 4640 640 {}
N 3520 780 3680 780 {}
N 3680 780 3840 780 {}
N 3840 780 4000 780 {}
N 4000 780 4160 780 {}
N 4160 780 4320 780 {}
N 4320 780 4480 780 {}
N 4480 780 4640 780 {}
C {iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p2 lab=vpd}
C {iopin.sym} -700 -120 0 0 {name=p3 lab=vss}
C {ipin.sym} -700 0 0 0 {name=p4 lab=pdin}
C {ipin.sym} -700 40 0 0 {name=p5 lab=dmin}
C {ipin.sym} -700 80 0 0 {name=p6 lab=tiap}
C {ipin.sym} -700 120 0 0 {name=p7 lab=tian}
C {ipin.sym} -700 160 0 0 {name=p8 lab=cm1g}
C {opin.sym} 5800 0 0 0 {name=p9 lab=tp}
C {opin.sym} 5800 40 0 0 {name=p10 lab=tn}
C {opin.sym} 5800 80 0 0 {name=p11 lab=cm1}
C {opin.sym} 5800 120 0 0 {name=p12 lab=g1p}
C {opin.sym} 5800 160 0 0 {name=p13 lab=g1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=tpp0 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=tpp1 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 0 0 0 {name=l15 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=tpp2 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l16 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=tpp3 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=l17 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=tpp4 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=tpp5 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=tpp6 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l20 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=tpp7 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l21 sig_type=std_logic lab=tiap}
C {lab_pin.sym} 1200 -60 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=tpn0 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l23 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 160 0 0 {name=tpn1 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 160 0 0 {name=l24 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 160 0 0 {name=tpn2 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 160 0 0 {name=l25 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 160 0 0 {name=tpn3 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 160 0 0 {name=l26 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 160 0 0 {name=tpn4 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 160 0 0 {name=l27 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=tpn5 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=l28 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 160 0 0 {name=tpn6 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 160 0 0 {name=l29 sig_type=std_logic lab=tiap}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 160 0 0 {name=tpn7 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 160 0 0 {name=l30 sig_type=std_logic lab=tiap}
C {lab_pin.sym} 1200 220 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 80 0 1 {name=l32 sig_type=std_logic lab=tp}
C {sg13g2_pr/rppd.sym} 1500 80 0 0 {name=rfp w=1u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 50 0 0 {name=l33 sig_type=std_logic lab=pdin}
C {lab_pin.sym} 1500 110 0 0 {name=l34 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=tnp0 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l35 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 560 0 0 {name=tnp1 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 560 0 0 {name=l36 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 560 0 0 {name=tnp2 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 560 0 0 {name=l37 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 560 0 0 {name=tnp3 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 560 0 0 {name=l38 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 560 0 0 {name=tnp4 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 560 0 0 {name=l39 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 560 0 0 {name=tnp5 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 560 0 0 {name=l40 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 560 0 0 {name=tnp6 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 560 0 0 {name=l41 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 560 0 0 {name=tnp7 l=0.18u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 560 0 0 {name=l42 sig_type=std_logic lab=tian}
C {lab_pin.sym} 1200 500 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=tnn0 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l44 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 720 0 0 {name=tnn1 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 720 0 0 {name=l45 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 720 0 0 {name=tnn2 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l46 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 720 0 0 {name=tnn3 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 720 0 0 {name=l47 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 720 0 0 {name=tnn4 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l48 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 720 0 0 {name=tnn5 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 720 0 0 {name=l49 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=tnn6 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 720 0 0 {name=l50 sig_type=std_logic lab=tian}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 720 0 0 {name=tnn7 l=0.18u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 720 0 0 {name=l51 sig_type=std_logic lab=tian}
C {lab_pin.sym} 1200 780 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 640 0 1 {name=l53 sig_type=std_logic lab=tn}
C {sg13g2_pr/rppd.sym} 1500 640 0 0 {name=rfn w=1u l=3.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 610 0 0 {name=l54 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 1500 670 0 0 {name=l55 sig_type=std_logic lab=tn}
C {sg13g2_pr/rppd.sym} 0 1440 0 0 {name=rd w=4u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1410 0 0 {name=l56 sig_type=std_logic lab=dmin}
C {lab_pin.sym} 0 1470 0 0 {name=l57 sig_type=std_logic lab=dmx}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=cd0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1400 0 0 {name=l58 sig_type=std_logic lab=vpd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1400 0 0 {name=cd1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1400 0 0 {name=l59 sig_type=std_logic lab=vpd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1400 0 0 {name=cd2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1400 0 0 {name=l60 sig_type=std_logic lab=vpd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=cd3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1400 0 0 {name=l61 sig_type=std_logic lab=vpd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1400 0 0 {name=cd4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1400 0 0 {name=l62 sig_type=std_logic lab=vpd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=cd5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1400 0 0 {name=l63 sig_type=std_logic lab=vpd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1400 0 0 {name=cd6 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1400 0 0 {name=l64 sig_type=std_logic lab=vpd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1400 0 0 {name=cd7 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1400 0 0 {name=l65 sig_type=std_logic lab=vpd}
C {lab_pin.sym} 1500 1340 0 1 {name=l66 sig_type=std_logic lab=dmx}
C {lab_pin.sym} 1500 1460 0 1 {name=l67 sig_type=std_logic lab=dmx}
C {sg13g2_pr/cap_cmim.sym} 1700 1440 0 0 {name=cd model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1410 0 0 {name=l68 sig_type=std_logic lab=dmx}
C {lab_pin.sym} 1700 1470 0 0 {name=l69 sig_type=std_logic lab=vpd}
C {sg13g2_pr/isolbox.sym} 2100 1440 0 0 {name=jd model=isolbox l=10u w=6u spiceprefix=X}
C {lab_pin.sym} 2100 1380 0 0 {name=l70 sig_type=std_logic lab=dmx}
C {lab_pin.sym} 2100 1440 0 1 {name=ljd sig_type=std_logic lab=dmx}
C {lab_pin.sym} 2100 1500 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=agpp0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l72 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=agpp1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 0 0 0 {name=l73 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 0 0 0 {name=agpp2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 0 0 0 {name=l74 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 0 0 0 {name=agpp3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 0 0 0 {name=l75 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 0 0 {name=agpp4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 0 0 0 {name=l76 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=agpp5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l77 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 0 0 0 {name=agpp6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 0 0 0 {name=l78 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=agpp7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 0 0 0 {name=l79 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3200 -60 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=agpn0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 160 0 0 {name=l81 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 160 0 0 {name=agpn1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 160 0 0 {name=l82 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 160 0 0 {name=agpn2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 160 0 0 {name=l83 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 160 0 0 {name=agpn3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 160 0 0 {name=l84 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 160 0 0 {name=agpn4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 160 0 0 {name=l85 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 160 0 0 {name=agpn5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 160 0 0 {name=l86 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 160 0 0 {name=agpn6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 160 0 0 {name=l87 sig_type=std_logic lab=tp}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 160 0 0 {name=agpn7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 160 0 0 {name=l88 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3200 220 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 80 0 1 {name=l90 sig_type=std_logic lab=g1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=alpp0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l91 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 0 0 0 {name=alpp1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 0 0 0 {name=l92 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 0 0 0 {name=alpp2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 0 0 0 {name=l93 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 0 0 0 {name=alpp3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 0 0 0 {name=l94 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 0 0 0 {name=alpp4 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 0 0 0 {name=l95 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 0 0 0 {name=alpp5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4280 0 0 0 {name=l96 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 0 0 0 {name=alpp6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4440 0 0 0 {name=l97 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 0 0 0 {name=alpp7 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4600 0 0 0 {name=l98 sig_type=std_logic lab=cm1g}
C {lab_pin.sym} 4700 -60 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 160 0 0 {name=alpn0 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 160 0 0 {name=l100 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 160 0 0 {name=alpn1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 160 0 0 {name=l101 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 160 0 0 {name=alpn2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 160 0 0 {name=l102 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 160 0 0 {name=alpn3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 160 0 0 {name=l103 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 160 0 0 {name=alpn4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 160 0 0 {name=l104 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 160 0 0 {name=alpn5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 160 0 0 {name=l105 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 160 0 0 {name=alpn6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 160 0 0 {name=l106 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 160 0 0 {name=alpn7 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4600 160 0 0 {name=l107 sig_type=std_logic lab=cm1g}
C {lab_pin.sym} 4700 220 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4700 80 0 1 {name=l109 sig_type=std_logic lab=g1p}
C {sg13g2_pr/rppd.sym} 5000 80 0 0 {name=arp w=1u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 50 0 0 {name=l110 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 5000 110 0 0 {name=l111 sig_type=std_logic lab=cm1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 560 0 0 {name=agnp0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 560 0 0 {name=l112 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 560 0 0 {name=agnp1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 560 0 0 {name=l113 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 560 0 0 {name=agnp2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 560 0 0 {name=l114 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 560 0 0 {name=agnp3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 560 0 0 {name=l115 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 560 0 0 {name=agnp4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 560 0 0 {name=l116 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 560 0 0 {name=agnp5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 560 0 0 {name=l117 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 560 0 0 {name=agnp6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 560 0 0 {name=l118 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 560 0 0 {name=agnp7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 560 0 0 {name=l119 sig_type=std_logic lab=tn}
C {lab_pin.sym} 3200 500 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 720 0 0 {name=agnn0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 720 0 0 {name=l121 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 720 0 0 {name=agnn1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 720 0 0 {name=l122 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 720 0 0 {name=agnn2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 720 0 0 {name=l123 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 720 0 0 {name=agnn3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 720 0 0 {name=l124 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 720 0 0 {name=agnn4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 720 0 0 {name=l125 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 720 0 0 {name=agnn5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 720 0 0 {name=l126 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 720 0 0 {name=agnn6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 720 0 0 {name=l127 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 720 0 0 {name=agnn7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 720 0 0 {name=l128 sig_type=std_logic lab=tn}
C {lab_pin.sym} 3200 780 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3200 640 0 1 {name=l130 sig_type=std_logic lab=g1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 560 0 0 {name=alnp0 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 560 0 0 {name=l131 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 3660 560 0 0 {name=alnp1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 560 0 0 {name=l132 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 560 0 0 {name=alnp2 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 560 0 0 {name=l133 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 3980 560 0 0 {name=alnp3 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 560 0 0 {name=l134 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 560 0 0 {name=alnp4 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4120 560 0 0 {name=l135 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 560 0 0 {name=alnp5 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4280 560 0 0 {name=l136 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 560 0 0 {name=alnp6 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4440 560 0 0 {name=l137 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 560 0 0 {name=alnp7 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4600 560 0 0 {name=l138 sig_type=std_logic lab=cm1g}
C {lab_pin.sym} 4700 500 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 720 0 0 {name=alnn0 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 720 0 0 {name=l140 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 3660 720 0 0 {name=alnn1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 720 0 0 {name=l141 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 720 0 0 {name=alnn2 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 720 0 0 {name=l142 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 720 0 0 {name=alnn3 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 720 0 0 {name=l143 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 720 0 0 {name=alnn4 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 720 0 0 {name=l144 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 720 0 0 {name=alnn5 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4280 720 0 0 {name=l145 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 720 0 0 {name=alnn6 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4440 720 0 0 {name=l146 sig_type=std_logic lab=cm1g}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 720 0 0 {name=alnn7 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4600 720 0 0 {name=l147 sig_type=std_logic lab=cm1g}
C {lab_pin.sym} 4700 780 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4700 640 0 1 {name=l149 sig_type=std_logic lab=g1n}
C {sg13g2_pr/rppd.sym} 5000 640 0 0 {name=arn w=1u l=0.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5000 610 0 0 {name=l150 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 5000 670 0 0 {name=l151 sig_type=std_logic lab=cm1}
