v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {n-well bias, vdd less the vsg of a 4u/0.5u pmos diode at 10 uA} 1760 -160 0 0 0.4 0.4 {}
T {tracks the pmos threshold} 1760 -120 0 0 0.4 0.4 {}
T {well decoupling to vss, 8 x 10u/10u nmos, about 11 pF} 2060 460 0 0 0.4 0.4 {}
T {wells held still above a few MHz, because the tia sources sit on the filtered rail} 2060 500 0 0 0.4 0.4 {}
T {nbias decoupling, 4 x 10u/10u nmos} -40 660 0 0 0.4 0.4 {}
T {ripple on the steering tail turns differential at 200 uA} -40 700 0 0 0.4 0.4 {}
T {diode for the 20 uA bias current} -40 460 0 0 0.4 0.4 {}
T {pbias referred to vdd} 360 -120 0 0 0.4 0.4 {}
T {steering device replica plus 10 kohm} 760 620 0 0 0.4 0.4 {}
T {fbias about 0.15 V below vdd} 1240 -120 0 0 0.4 0.4 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=nbias}
C {opin.sym} -700 -280 0 0 {name=p4 lab=pbias}
C {opin.sym} -700 -240 0 0 {name=p5 lab=fbias}
C {opin.sym} -700 -200 0 0 {name=p6 lab=sref}
C {opin.sym} -700 -160 0 0 {name=p7 lab=vnw}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=vddt}
C {opin.sym} -700 -80 0 0 {name=p9 lab=vnwt}
C {opin.sym} -700 -40 0 0 {name=p10 lab=vpw}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=dn l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 270 0 1 {name=l2 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 330 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=dp l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=np l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 270 0 1 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 330 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=ps l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l15 sig_type=std_logic lab=sref}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=ds l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l17 sig_type=std_logic lab=sref}
C {lab_pin.sym} 820 270 0 1 {name=l18 sig_type=std_logic lab=sref}
C {lab_pin.sym} 820 330 0 1 {name=l19 sig_type=std_logic lab=sref_r}
C {lab_pin.sym} 820 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=rs w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l21 sig_type=std_logic lab=sref_r}
C {lab_pin.sym} 800 530 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=rf w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 130 0 0 {name=l24 sig_type=std_logic lab=fbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=nf l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 270 0 1 {name=l26 sig_type=std_logic lab=fbias}
C {lab_pin.sym} 1320 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=wp l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l29 sig_type=std_logic lab=vnw}
C {lab_pin.sym} 1820 -30 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l31 sig_type=std_logic lab=vnw}
C {lab_pin.sym} 1820 0 0 1 {name=l32 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=wn l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 270 0 1 {name=l34 sig_type=std_logic lab=vnw}
C {lab_pin.sym} 1820 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=cw l=10u w=10u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 300 0 0 {name=l37 sig_type=std_logic lab=vnw}
C {lab_pin.sym} 2120 270 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=cn l=10u w=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 570 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vss}
T {tia well bias, first cut: vddt less the vsg of a pmos diode} 2460 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=tp l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l100 sig_type=std_logic lab=vnwt}
C {lab_pin.sym} 2520 -30 0 1 {name=l101 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 2520 30 0 1 {name=l102 sig_type=std_logic lab=vnwt}
C {lab_pin.sym} 2520 0 0 1 {name=l103 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 300 0 0 {name=tn l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 300 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2520 270 0 1 {name=l111 sig_type=std_logic lab=vnwt}
C {lab_pin.sym} 2520 330 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 300 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=ct l=10u w=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 300 0 0 {name=l120 sig_type=std_logic lab=vnwt}
C {lab_pin.sym} 2820 270 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 330 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l123 sig_type=std_logic lab=vss}
T {p-well bias, first cut: vgs of a long nmos diode} 3160 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=pp l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l130 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3220 -30 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 30 0 1 {name=l132 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 3220 0 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=pd l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 300 0 0 {name=l140 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 3220 270 0 1 {name=l141 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 3220 330 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 300 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=cp l=10u w=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 300 0 0 {name=l150 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 3520 270 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 330 0 1 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 300 0 1 {name=l153 sig_type=std_logic lab=vss}
