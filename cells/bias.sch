v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode for the 20 uA bias current} -40 420 0 0 0.4 0.4 {}
T {pbias referred to vdd} 360 -120 0 0 0.4 0.4 {}
T {steering device replica plus 10 kohm} 760 620 0 0 0.4 0.4 {}
T {puts the steering sources about 0.2 V up} 760 660 0 0 0.4 0.4 {}
T {fbias about 0.15 V below vdd} 1240 -120 0 0 0.4 0.4 {}
N 20 300 20 360 {}
N 20 240 20 270 {}
N 420 -60 420 0 {}
N 420 30 420 60 {}
N 420 300 420 360 {}
N 420 240 420 270 {}
N 820 -60 820 0 {}
N 820 30 820 60 {}
N 820 240 820 270 {}
N 820 330 820 360 {}
N 1300 300 1300 360 {}
N 1300 240 1300 270 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 0 0 0 {name=p3 lab=nbias}
C {opin.sym} 1800 0 0 0 {name=p4 lab=pbias}
C {opin.sym} 1800 40 0 0 {name=p5 lab=fbias}
C {opin.sym} 1800 80 0 0 {name=p6 lab=sref}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=dn l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 240 0 1 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 360 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=dp l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -60 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 60 0 1 {name=l12 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=np l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 240 0 1 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 360 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=ps l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 -60 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 60 0 1 {name=l18 sig_type=std_logic lab=sref}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=ds l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l19 sig_type=std_logic lab=sref}
C {lab_pin.sym} 820 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 240 0 1 {name=l21 sig_type=std_logic lab=sref}
C {lab_pin.sym} 820 360 0 1 {name=l22 sig_type=std_logic lab=sref_r}
C {sg13g2_pr/rppd.sym} 820 500 0 0 {name=rs w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 470 0 0 {name=l23 sig_type=std_logic lab=sref_r}
C {lab_pin.sym} 820 530 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=rf w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 130 0 0 {name=l26 sig_type=std_logic lab=fbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=nf l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 300 0 0 {name=l27 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1300 240 0 1 {name=l28 sig_type=std_logic lab=fbias}
C {lab_pin.sym} 1300 360 0 1 {name=l29 sig_type=std_logic lab=vss}
