v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode for the 20 uA bias current} -40 460 0 0 0.4 0.4 {}
T {nbias decoupling, 4 x 10u/10u nmos} -40 660 0 0 0.4 0.4 {}
T {ripple on the steering tail turns differential at 200 uA} -40 700 0 0 0.4 0.4 {}
T {pbias referred to vdd} 360 -120 0 0 0.4 0.4 {}
T {steering device replica plus 10 kohm} 760 -120 0 0 0.4 0.4 {}
T {fbias about 0.15 V below vdd} 1240 -120 0 0 0.4 0.4 {}
T {start-up: ready follows en through an rc of about 1 us} 1760 800 0 0 0.4 0.4 {}
T {while ready is low, each sw shorts its n-well to the rail and each hx holds the sink gate low} 1760 840 0 0 0.4 0.4 {}
T {without ibias, en and ready stay low and every junction is left unbiased} 1760 880 0 0 0.4 0.4 {}
T {strong pbias copy, en sits within millivolts of vdd} 1880 980 0 0 0.4 0.4 {}
T {weak pull-down for the zero-bias case, far below the pbias copy} 1880 1280 0 0 0.4 0.4 {}
T {about 100 kohm} 2480 980 0 0 0.4 0.4 {}
T {about 11 pF, ready crosses the switch threshold about 1 us after the supply} 2480 1280 0 0 0.4 0.4 {}
T {minimum inverter, hold is high until ready passes mid-rail} 3080 980 0 0 0.4 0.4 {}
T {gain-stage n-well regulator, vnw against vdd} 1760 2160 0 0 0.4 0.4 {}
T {the loop holds vdd - vnw at (1 + 1/6) times the vsg of the replica wrep at its current} 1760 2200 0 0 0.4 0.4 {}
T {10 % more replica width lowers the level by 5 mV cold and 8 mV at ss_hot} 1760 2240 0 0 0.4 0.4 {}
T {divider vdd to vnw, 6 + 1 units of rppd 1u/13.5u, about 3.6 kohm each} 1760 2320 0 0 0.4 0.4 {}
T {a gain of 1.17 on a denser replica keeps the gain-stage level flatter over temperature than the tia's} 1760 2360 0 0 0.4 0.4 {}
T {0 V, the loop break of the stability testbench, short in lvs} 3240 2480 0 0 0.4 0.4 {}
T {replica pmos, 4 units of 0.9u/2u ng=2, well on its own source} 1760 2680 0 0 0.4 0.4 {}
T {moderate inversion at about 0.7 uA per square, 0.61 V at ss_cold and 0.53 V at ss_hot once scaled, so the loads peak under 1 dB cold} 1760 2720 0 0 0.4 0.4 {}
T {mirror turn wd1 to wm2, nmos 2u/16u, long for matching at 1.25 uA} 1760 3080 0 0 0.4 0.4 {}
T {cascodes wk1 and wk2 2u/1u hold the copy as wx swings, biased by wkb 1u/16u} 1760 3120 0 0 0.4 0.4 {}
T {reference: one copy of the 20 uA unit into 16 pmos units 4u/4u on vdd} 1760 3680 0 0 0.4 0.4 {}
T {wpx and wpc take one sixteenth each, 1.25 uA, the replica current at balance} 1760 3720 0 0 0.4 0.4 {}
T {sink 4u/0.5u, 14 uA to 19 uA with no load, about 180 uA with 150 uA pushed in at ss_hot} 1760 4280 0 0 0.4 0.4 {}
T {keeps wx between 0.34 V and 0.72 V, inside the swing of the cascoded stage} 1760 4320 0 0 0.4 0.4 {}
T {miller compensation, cap_cmim 64u x 64u (about 6 pF) with rppd 1u/40u} 2360 4280 0 0 0.4 0.4 {}
T {crossing near 0.5 MHz, at least 60 degrees at every corner} 2360 4320 0 0 0.4 0.4 {}
T {decoupling to vdd, 16 x 10u/10u pmos, about 15 pF} 2960 4280 0 0 0.4 0.4 {}
T {holds vnw to vdd above a few MHz, since the gain-stage sources sit on vdd} 2960 4320 0 0 0.4 0.4 {}
T {start-up: wsw shorts the well to its rail and whx holds the sink gate low} 1760 4680 0 0 0.4 0.4 {}
T {both are off in operation, with ready near vdd and hold at vss} 1760 4720 0 0 0.4 0.4 {}
T {tia n-well regulator, vnwt against vddt} 1760 5360 0 0 0.4 0.4 {}
T {the loop holds vddt - vnwt at (1 + 4/6) times the vsg of the replica trep at its current} 1760 5400 0 0 0.4 0.4 {}
T {10 % more replica width lowers the level by 5 mV cold and 8 mV at ss_hot} 1760 5440 0 0 0.4 0.4 {}
T {divider vddt to vnwt, 6 + 4 units of rppd 1u/13.5u, about 3.6 kohm each} 1760 5520 0 0 0.4 0.4 {}
T {the ratio sets the gain of 1.67 on the replica vsg, and its 14 uA to 19 uA is the standing sink current} 1760 5560 0 0 0.4 0.4 {}
T {0 V, the loop break of the stability testbench, short in lvs} 3240 5680 0 0 0.4 0.4 {}
T {replica pmos, 4 units of 7.5u/2u ng=2, well on its own source} 1760 5880 0 0 0.4 0.4 {}
T {weak inversion at about 0.08 uA per square, falls about 1.2 mV/K once scaled and follows the pmos vt} 1760 5920 0 0 0.4 0.4 {}
T {mirror turn td1 to tm2, nmos 2u/16u, long for matching at 1.25 uA} 1760 6280 0 0 0.4 0.4 {}
T {cascodes tk1 and tk2 2u/1u hold the copy as tx swings, biased by tkb 1u/16u} 1760 6320 0 0 0.4 0.4 {}
T {reference: one copy of the 20 uA unit into 16 pmos units 4u/4u on vddt} 1760 6880 0 0 0.4 0.4 {}
T {tpx and tpc take one sixteenth each, 1.25 uA, the replica current at balance} 1760 6920 0 0 0.4 0.4 {}
T {sink 4u/0.5u, 14 uA to 19 uA with no load, about 180 uA with 150 uA pushed in at ss_hot} 1760 7480 0 0 0.4 0.4 {}
T {keeps tx between 0.34 V and 0.72 V, inside the swing of the cascoded stage} 1760 7520 0 0 0.4 0.4 {}
T {miller compensation, cap_cmim 64u x 64u (about 6 pF) with rppd 1u/40u} 2360 7480 0 0 0.4 0.4 {}
T {crossing near 0.5 MHz, at least 60 degrees at every corner} 2360 7520 0 0 0.4 0.4 {}
T {decoupling to vddt, 16 x 10u/10u pmos, about 15 pF} 2960 7480 0 0 0.4 0.4 {}
T {holds vnwt to vddt above a few MHz, since the tia sources sit on vddt} 2960 7520 0 0 0.4 0.4 {}
T {start-up: tsw shorts the well to its rail and thx holds the sink gate low} 1760 7880 0 0 0.4 0.4 {}
T {both are off in operation, with ready near vdd and hold at vss} 1760 7920 0 0 0.4 0.4 {}
T {isolated p-well bias: vpw is the vgs of an nmos diode at 40 uA from a pbias copy} 1760 8600 0 0 0.4 0.4 {}
T {4 units of 5u/2u ng=2 at 4 uA per square give 0.44 V at ss_cold and 0.39 V at ss_hot} 1760 8640 0 0 0.4 0.4 {}
T {a 10 % wider diode lowers the level by 6 mV cold and 9 mV at ss_hot} 1760 8680 0 0 0.4 0.4 {}
T {decoupling to vss, 8 x 10u/10u nmos, about 7 pF at 0.39 V} 2760 8980 0 0 0.4 0.4 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=cn l=10u w=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 570 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=dp l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=np l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 270 0 1 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=ps l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=sref}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=ds l=0.25u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l21 sig_type=std_logic lab=sref}
C {lab_pin.sym} 820 270 0 1 {name=l22 sig_type=std_logic lab=sref}
C {lab_pin.sym} 820 330 0 1 {name=l23 sig_type=std_logic lab=sref_r}
C {lab_pin.sym} 820 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=rs w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l25 sig_type=std_logic lab=sref_r}
C {lab_pin.sym} 800 530 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=rf w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 70 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 130 0 0 {name=l28 sig_type=std_logic lab=fbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=nf l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 300 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1320 270 0 1 {name=l30 sig_type=std_logic lab=fbias}
C {lab_pin.sym} 1320 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=su l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 970 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1030 0 1 {name=l35 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 1000 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=sd l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1300 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1270 0 1 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 1330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 1000 0 0 {name=sr w=0.5u l=190u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 2400 1030 0 0 {name=l42 sig_type=std_logic lab=ready}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=sc l=10u w=10u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1300 0 0 {name=l43 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2420 1270 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1330 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1300 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=sip l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1000 0 0 {name=l47 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3020 970 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 1030 0 1 {name=l49 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3020 1000 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1300 0 0 {name=sin l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 1300 0 0 {name=l51 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3020 1270 0 1 {name=l52 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3020 1330 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 1300 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1760 2500 0 0 {name=wr0 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 2470 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 2530 0 0 {name=l56 sig_type=std_logic lab=wa1}
C {sg13g2_pr/rppd.sym} 1880 2500 0 0 {name=wr1 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 2470 0 0 {name=l57 sig_type=std_logic lab=wa1}
C {lab_pin.sym} 1880 2530 0 0 {name=l58 sig_type=std_logic lab=wa2}
C {sg13g2_pr/rppd.sym} 2000 2500 0 0 {name=wr2 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2470 0 0 {name=l59 sig_type=std_logic lab=wa2}
C {lab_pin.sym} 2000 2530 0 0 {name=l60 sig_type=std_logic lab=wa3}
C {sg13g2_pr/rppd.sym} 2120 2500 0 0 {name=wr3 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 2470 0 0 {name=l61 sig_type=std_logic lab=wa3}
C {lab_pin.sym} 2120 2530 0 0 {name=l62 sig_type=std_logic lab=wa4}
C {sg13g2_pr/rppd.sym} 2240 2500 0 0 {name=wr4 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 2470 0 0 {name=l63 sig_type=std_logic lab=wa4}
C {lab_pin.sym} 2240 2530 0 0 {name=l64 sig_type=std_logic lab=wa5}
C {sg13g2_pr/rppd.sym} 2360 2500 0 0 {name=wr5 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 2470 0 0 {name=l65 sig_type=std_logic lab=wa5}
C {lab_pin.sym} 2360 2530 0 0 {name=l66 sig_type=std_logic lab=wm}
C {sg13g2_pr/rppd.sym} 2480 2500 0 0 {name=wr6 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2480 2470 0 0 {name=l67 sig_type=std_logic lab=wm}
C {lab_pin.sym} 2480 2530 0 0 {name=l68 sig_type=std_logic lab=vnw}
C {vsource.sym} 3160 2500 0 0 {name=Vwloop value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} 3160 2470 0 0 {name=l75 sig_type=std_logic lab=wg}
C {lab_pin.sym} 3160 2530 0 0 {name=l76 sig_type=std_logic lab=wm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2800 0 0 {name=wrep0 l=2u w=0.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2800 0 0 {name=l77 sig_type=std_logic lab=wg}
C {lab_pin.sym} 1820 2770 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2830 0 1 {name=l79 sig_type=std_logic lab=wd}
C {lab_pin.sym} 1820 2800 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=wrep1 l=2u w=0.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 2800 0 0 {name=l81 sig_type=std_logic lab=wg}
C {lab_pin.sym} 2020 2770 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 2830 0 1 {name=l83 sig_type=std_logic lab=wd}
C {lab_pin.sym} 2020 2800 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2800 0 0 {name=wrep2 l=2u w=0.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 2800 0 0 {name=l85 sig_type=std_logic lab=wg}
C {lab_pin.sym} 2220 2770 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 2830 0 1 {name=l87 sig_type=std_logic lab=wd}
C {lab_pin.sym} 2220 2800 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2800 0 0 {name=wrep3 l=2u w=0.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 2800 0 0 {name=l89 sig_type=std_logic lab=wg}
C {lab_pin.sym} 2420 2770 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 2830 0 1 {name=l91 sig_type=std_logic lab=wd}
C {lab_pin.sym} 2420 2800 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3500 0 0 {name=wd1 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3500 0 0 {name=l93 sig_type=std_logic lab=wd}
C {lab_pin.sym} 1820 3470 0 1 {name=l94 sig_type=std_logic lab=wq1}
C {lab_pin.sym} 1820 3530 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 3500 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3500 0 0 {name=wm2 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3500 0 0 {name=l97 sig_type=std_logic lab=wd}
C {lab_pin.sym} 2020 3470 0 1 {name=l98 sig_type=std_logic lab=wq2}
C {lab_pin.sym} 2020 3530 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3500 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3200 0 0 {name=wk1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3200 0 0 {name=l101 sig_type=std_logic lab=wc}
C {lab_pin.sym} 1820 3170 0 1 {name=l102 sig_type=std_logic lab=wd}
C {lab_pin.sym} 1820 3230 0 1 {name=l103 sig_type=std_logic lab=wq1}
C {lab_pin.sym} 1820 3200 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3200 0 0 {name=wk2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3200 0 0 {name=l105 sig_type=std_logic lab=wc}
C {lab_pin.sym} 2020 3170 0 1 {name=l106 sig_type=std_logic lab=wx}
C {lab_pin.sym} 2020 3230 0 1 {name=l107 sig_type=std_logic lab=wq2}
C {lab_pin.sym} 2020 3200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3200 0 0 {name=wkb l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 3200 0 0 {name=l109 sig_type=std_logic lab=wc}
C {lab_pin.sym} 2220 3170 0 1 {name=l110 sig_type=std_logic lab=wc}
C {lab_pin.sym} 2220 3230 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 3200 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4100 0 0 {name=wir l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4100 0 0 {name=l113 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 4070 0 1 {name=l114 sig_type=std_logic lab=wp}
C {lab_pin.sym} 1820 4130 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 4100 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3800 0 0 {name=wp0 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 3800 0 0 {name=l117 sig_type=std_logic lab=wp}
C {lab_pin.sym} 1820 3770 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 3830 0 1 {name=l119 sig_type=std_logic lab=wp}
C {lab_pin.sym} 1820 3800 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3800 0 0 {name=wp1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 3800 0 0 {name=l121 sig_type=std_logic lab=wp}
C {lab_pin.sym} 2020 3770 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 3830 0 1 {name=l123 sig_type=std_logic lab=wp}
C {lab_pin.sym} 2020 3800 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3800 0 0 {name=wp2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 3800 0 0 {name=l125 sig_type=std_logic lab=wp}
C {lab_pin.sym} 2220 3770 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 3830 0 1 {name=l127 sig_type=std_logic lab=wp}
C {lab_pin.sym} 2220 3800 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3800 0 0 {name=wp3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 3800 0 0 {name=l129 sig_type=std_logic lab=wp}
C {lab_pin.sym} 2420 3770 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 3830 0 1 {name=l131 sig_type=std_logic lab=wp}
C {lab_pin.sym} 2420 3800 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3800 0 0 {name=wp4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 3800 0 0 {name=l133 sig_type=std_logic lab=wp}
C {lab_pin.sym} 2620 3770 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 3830 0 1 {name=l135 sig_type=std_logic lab=wp}
C {lab_pin.sym} 2620 3800 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3800 0 0 {name=wp5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 3800 0 0 {name=l137 sig_type=std_logic lab=wp}
C {lab_pin.sym} 2820 3770 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 3830 0 1 {name=l139 sig_type=std_logic lab=wp}
C {lab_pin.sym} 2820 3800 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 3800 0 0 {name=wp6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 3800 0 0 {name=l141 sig_type=std_logic lab=wp}
C {lab_pin.sym} 3020 3770 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 3830 0 1 {name=l143 sig_type=std_logic lab=wp}
C {lab_pin.sym} 3020 3800 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3800 0 0 {name=wp7 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 3800 0 0 {name=l145 sig_type=std_logic lab=wp}
C {lab_pin.sym} 3220 3770 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 3830 0 1 {name=l147 sig_type=std_logic lab=wp}
C {lab_pin.sym} 3220 3800 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 3800 0 0 {name=wp8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 3800 0 0 {name=l149 sig_type=std_logic lab=wp}
C {lab_pin.sym} 3420 3770 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3420 3830 0 1 {name=l151 sig_type=std_logic lab=wp}
C {lab_pin.sym} 3420 3800 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 3800 0 0 {name=wp9 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 3800 0 0 {name=l153 sig_type=std_logic lab=wp}
C {lab_pin.sym} 3620 3770 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 3830 0 1 {name=l155 sig_type=std_logic lab=wp}
C {lab_pin.sym} 3620 3800 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 3800 0 0 {name=wp10 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 3800 0 0 {name=l157 sig_type=std_logic lab=wp}
C {lab_pin.sym} 3820 3770 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3820 3830 0 1 {name=l159 sig_type=std_logic lab=wp}
C {lab_pin.sym} 3820 3800 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 3800 0 0 {name=wp11 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 3800 0 0 {name=l161 sig_type=std_logic lab=wp}
C {lab_pin.sym} 4020 3770 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 3830 0 1 {name=l163 sig_type=std_logic lab=wp}
C {lab_pin.sym} 4020 3800 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 3800 0 0 {name=wp12 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 3800 0 0 {name=l165 sig_type=std_logic lab=wp}
C {lab_pin.sym} 4220 3770 0 1 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 3830 0 1 {name=l167 sig_type=std_logic lab=wp}
C {lab_pin.sym} 4220 3800 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 3800 0 0 {name=wp13 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 3800 0 0 {name=l169 sig_type=std_logic lab=wp}
C {lab_pin.sym} 4420 3770 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 3830 0 1 {name=l171 sig_type=std_logic lab=wp}
C {lab_pin.sym} 4420 3800 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 3800 0 0 {name=wp14 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 3800 0 0 {name=l173 sig_type=std_logic lab=wp}
C {lab_pin.sym} 4620 3770 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4620 3830 0 1 {name=l175 sig_type=std_logic lab=wp}
C {lab_pin.sym} 4620 3800 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 3800 0 0 {name=wp15 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 3800 0 0 {name=l177 sig_type=std_logic lab=wp}
C {lab_pin.sym} 4820 3770 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4820 3830 0 1 {name=l179 sig_type=std_logic lab=wp}
C {lab_pin.sym} 4820 3800 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 3800 0 0 {name=wpx l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 3800 0 0 {name=l181 sig_type=std_logic lab=wp}
C {lab_pin.sym} 5020 3770 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5020 3830 0 1 {name=l183 sig_type=std_logic lab=wx}
C {lab_pin.sym} 5020 3800 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 3800 0 0 {name=wpc l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5180 3800 0 0 {name=l185 sig_type=std_logic lab=wp}
C {lab_pin.sym} 5220 3770 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5220 3830 0 1 {name=l187 sig_type=std_logic lab=wc}
C {lab_pin.sym} 5220 3800 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4400 0 0 {name=ws l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4400 0 0 {name=l189 sig_type=std_logic lab=wx}
C {lab_pin.sym} 1820 4370 0 1 {name=l190 sig_type=std_logic lab=vnw}
C {lab_pin.sym} 1820 4430 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 4400 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 4400 0 0 {name=wrz w=1u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 4370 0 0 {name=l193 sig_type=std_logic lab=wx}
C {lab_pin.sym} 2400 4430 0 0 {name=l194 sig_type=std_logic lab=wz}
C {sg13g2_pr/cap_cmim.sym} 2600 4400 0 0 {name=wcc model=cap_cmim w=64u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 4370 0 0 {name=l195 sig_type=std_logic lab=wz}
C {lab_pin.sym} 2600 4430 0 0 {name=l196 sig_type=std_logic lab=vnw}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 4400 0 0 {name=wcd l=10u w=10u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 4400 0 0 {name=l197 sig_type=std_logic lab=vnw}
C {lab_pin.sym} 3020 4370 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 4430 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 4400 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4800 0 0 {name=whx l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4800 0 0 {name=l201 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1820 4770 0 1 {name=l202 sig_type=std_logic lab=wx}
C {lab_pin.sym} 1820 4830 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 4800 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 4800 0 0 {name=wsw l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 4800 0 0 {name=l205 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2220 4770 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 4830 0 1 {name=l207 sig_type=std_logic lab=vnw}
C {lab_pin.sym} 2220 4800 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1760 5700 0 0 {name=tr0 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 5670 0 0 {name=l209 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 1760 5730 0 0 {name=l210 sig_type=std_logic lab=ta1}
C {sg13g2_pr/rppd.sym} 1880 5700 0 0 {name=tr1 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 5670 0 0 {name=l211 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 1880 5730 0 0 {name=l212 sig_type=std_logic lab=ta2}
C {sg13g2_pr/rppd.sym} 2000 5700 0 0 {name=tr2 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 5670 0 0 {name=l213 sig_type=std_logic lab=ta2}
C {lab_pin.sym} 2000 5730 0 0 {name=l214 sig_type=std_logic lab=ta3}
C {sg13g2_pr/rppd.sym} 2120 5700 0 0 {name=tr3 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 5670 0 0 {name=l215 sig_type=std_logic lab=ta3}
C {lab_pin.sym} 2120 5730 0 0 {name=l216 sig_type=std_logic lab=ta4}
C {sg13g2_pr/rppd.sym} 2240 5700 0 0 {name=tr4 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 5670 0 0 {name=l217 sig_type=std_logic lab=ta4}
C {lab_pin.sym} 2240 5730 0 0 {name=l218 sig_type=std_logic lab=ta5}
C {sg13g2_pr/rppd.sym} 2360 5700 0 0 {name=tr5 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2360 5670 0 0 {name=l219 sig_type=std_logic lab=ta5}
C {lab_pin.sym} 2360 5730 0 0 {name=l220 sig_type=std_logic lab=tm}
C {sg13g2_pr/rppd.sym} 2480 5700 0 0 {name=tr6 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2480 5670 0 0 {name=l221 sig_type=std_logic lab=tm}
C {lab_pin.sym} 2480 5730 0 0 {name=l222 sig_type=std_logic lab=tb1}
C {sg13g2_pr/rppd.sym} 2600 5700 0 0 {name=tr7 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 5670 0 0 {name=l223 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 2600 5730 0 0 {name=l224 sig_type=std_logic lab=tb2}
C {sg13g2_pr/rppd.sym} 2720 5700 0 0 {name=tr8 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2720 5670 0 0 {name=l225 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 2720 5730 0 0 {name=l226 sig_type=std_logic lab=tb3}
C {sg13g2_pr/rppd.sym} 2840 5700 0 0 {name=tr9 w=1u l=13.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2840 5670 0 0 {name=l227 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 2840 5730 0 0 {name=l228 sig_type=std_logic lab=vnwt}
C {vsource.sym} 3160 5700 0 0 {name=Vtloop value=0 savecurrent=false lvs_ignore=short}
C {lab_pin.sym} 3160 5670 0 0 {name=l229 sig_type=std_logic lab=tg}
C {lab_pin.sym} 3160 5730 0 0 {name=l230 sig_type=std_logic lab=tm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 6000 0 0 {name=trep0 l=2u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 6000 0 0 {name=l231 sig_type=std_logic lab=tg}
C {lab_pin.sym} 1820 5970 0 1 {name=l232 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 1820 6030 0 1 {name=l233 sig_type=std_logic lab=td}
C {lab_pin.sym} 1820 6000 0 1 {name=l234 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 6000 0 0 {name=trep1 l=2u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 6000 0 0 {name=l235 sig_type=std_logic lab=tg}
C {lab_pin.sym} 2020 5970 0 1 {name=l236 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 2020 6030 0 1 {name=l237 sig_type=std_logic lab=td}
C {lab_pin.sym} 2020 6000 0 1 {name=l238 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 6000 0 0 {name=trep2 l=2u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 6000 0 0 {name=l239 sig_type=std_logic lab=tg}
C {lab_pin.sym} 2220 5970 0 1 {name=l240 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 2220 6030 0 1 {name=l241 sig_type=std_logic lab=td}
C {lab_pin.sym} 2220 6000 0 1 {name=l242 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 6000 0 0 {name=trep3 l=2u w=7.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 6000 0 0 {name=l243 sig_type=std_logic lab=tg}
C {lab_pin.sym} 2420 5970 0 1 {name=l244 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 2420 6030 0 1 {name=l245 sig_type=std_logic lab=td}
C {lab_pin.sym} 2420 6000 0 1 {name=l246 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 6700 0 0 {name=td1 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 6700 0 0 {name=l247 sig_type=std_logic lab=td}
C {lab_pin.sym} 1820 6670 0 1 {name=l248 sig_type=std_logic lab=tq1}
C {lab_pin.sym} 1820 6730 0 1 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 6700 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6700 0 0 {name=tm2 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 6700 0 0 {name=l251 sig_type=std_logic lab=td}
C {lab_pin.sym} 2020 6670 0 1 {name=l252 sig_type=std_logic lab=tq2}
C {lab_pin.sym} 2020 6730 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 6700 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 6400 0 0 {name=tk1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 6400 0 0 {name=l255 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1820 6370 0 1 {name=l256 sig_type=std_logic lab=td}
C {lab_pin.sym} 1820 6430 0 1 {name=l257 sig_type=std_logic lab=tq1}
C {lab_pin.sym} 1820 6400 0 1 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 6400 0 0 {name=tk2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 6400 0 0 {name=l259 sig_type=std_logic lab=tc}
C {lab_pin.sym} 2020 6370 0 1 {name=l260 sig_type=std_logic lab=tx}
C {lab_pin.sym} 2020 6430 0 1 {name=l261 sig_type=std_logic lab=tq2}
C {lab_pin.sym} 2020 6400 0 1 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 6400 0 0 {name=tkb l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 6400 0 0 {name=l263 sig_type=std_logic lab=tc}
C {lab_pin.sym} 2220 6370 0 1 {name=l264 sig_type=std_logic lab=tc}
C {lab_pin.sym} 2220 6430 0 1 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 6400 0 1 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 7300 0 0 {name=tir l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 7300 0 0 {name=l267 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 7270 0 1 {name=l268 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1820 7330 0 1 {name=l269 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 7300 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 7000 0 0 {name=tp0 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 7000 0 0 {name=l271 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1820 6970 0 1 {name=l272 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 1820 7030 0 1 {name=l273 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1820 7000 0 1 {name=l274 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 7000 0 0 {name=tp1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 7000 0 0 {name=l275 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2020 6970 0 1 {name=l276 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 2020 7030 0 1 {name=l277 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2020 7000 0 1 {name=l278 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 7000 0 0 {name=tp2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 7000 0 0 {name=l279 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2220 6970 0 1 {name=l280 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 2220 7030 0 1 {name=l281 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2220 7000 0 1 {name=l282 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 7000 0 0 {name=tp3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 7000 0 0 {name=l283 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2420 6970 0 1 {name=l284 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 2420 7030 0 1 {name=l285 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2420 7000 0 1 {name=l286 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 7000 0 0 {name=tp4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 7000 0 0 {name=l287 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2620 6970 0 1 {name=l288 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 2620 7030 0 1 {name=l289 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2620 7000 0 1 {name=l290 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 7000 0 0 {name=tp5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 7000 0 0 {name=l291 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2820 6970 0 1 {name=l292 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 2820 7030 0 1 {name=l293 sig_type=std_logic lab=tp}
C {lab_pin.sym} 2820 7000 0 1 {name=l294 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 7000 0 0 {name=tp6 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 7000 0 0 {name=l295 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3020 6970 0 1 {name=l296 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 3020 7030 0 1 {name=l297 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3020 7000 0 1 {name=l298 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 7000 0 0 {name=tp7 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 7000 0 0 {name=l299 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3220 6970 0 1 {name=l300 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 3220 7030 0 1 {name=l301 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3220 7000 0 1 {name=l302 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 7000 0 0 {name=tp8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 7000 0 0 {name=l303 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3420 6970 0 1 {name=l304 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 3420 7030 0 1 {name=l305 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3420 7000 0 1 {name=l306 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 7000 0 0 {name=tp9 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 7000 0 0 {name=l307 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3620 6970 0 1 {name=l308 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 3620 7030 0 1 {name=l309 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3620 7000 0 1 {name=l310 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 7000 0 0 {name=tp10 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 7000 0 0 {name=l311 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3820 6970 0 1 {name=l312 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 3820 7030 0 1 {name=l313 sig_type=std_logic lab=tp}
C {lab_pin.sym} 3820 7000 0 1 {name=l314 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 7000 0 0 {name=tp11 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 7000 0 0 {name=l315 sig_type=std_logic lab=tp}
C {lab_pin.sym} 4020 6970 0 1 {name=l316 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 4020 7030 0 1 {name=l317 sig_type=std_logic lab=tp}
C {lab_pin.sym} 4020 7000 0 1 {name=l318 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 7000 0 0 {name=tp12 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 7000 0 0 {name=l319 sig_type=std_logic lab=tp}
C {lab_pin.sym} 4220 6970 0 1 {name=l320 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 4220 7030 0 1 {name=l321 sig_type=std_logic lab=tp}
C {lab_pin.sym} 4220 7000 0 1 {name=l322 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 7000 0 0 {name=tp13 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 7000 0 0 {name=l323 sig_type=std_logic lab=tp}
C {lab_pin.sym} 4420 6970 0 1 {name=l324 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 4420 7030 0 1 {name=l325 sig_type=std_logic lab=tp}
C {lab_pin.sym} 4420 7000 0 1 {name=l326 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 7000 0 0 {name=tp14 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 7000 0 0 {name=l327 sig_type=std_logic lab=tp}
C {lab_pin.sym} 4620 6970 0 1 {name=l328 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 4620 7030 0 1 {name=l329 sig_type=std_logic lab=tp}
C {lab_pin.sym} 4620 7000 0 1 {name=l330 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 7000 0 0 {name=tp15 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 7000 0 0 {name=l331 sig_type=std_logic lab=tp}
C {lab_pin.sym} 4820 6970 0 1 {name=l332 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 4820 7030 0 1 {name=l333 sig_type=std_logic lab=tp}
C {lab_pin.sym} 4820 7000 0 1 {name=l334 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 7000 0 0 {name=tpx l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 7000 0 0 {name=l335 sig_type=std_logic lab=tp}
C {lab_pin.sym} 5020 6970 0 1 {name=l336 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 5020 7030 0 1 {name=l337 sig_type=std_logic lab=tx}
C {lab_pin.sym} 5020 7000 0 1 {name=l338 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 7000 0 0 {name=tpc l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5180 7000 0 0 {name=l339 sig_type=std_logic lab=tp}
C {lab_pin.sym} 5220 6970 0 1 {name=l340 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 5220 7030 0 1 {name=l341 sig_type=std_logic lab=tc}
C {lab_pin.sym} 5220 7000 0 1 {name=l342 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 7600 0 0 {name=ts l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 7600 0 0 {name=l343 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1820 7570 0 1 {name=l344 sig_type=std_logic lab=vnwt}
C {lab_pin.sym} 1820 7630 0 1 {name=l345 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 7600 0 1 {name=l346 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2400 7600 0 0 {name=trz w=1u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 7570 0 0 {name=l347 sig_type=std_logic lab=tx}
C {lab_pin.sym} 2400 7630 0 0 {name=l348 sig_type=std_logic lab=tz}
C {sg13g2_pr/cap_cmim.sym} 2600 7600 0 0 {name=tcc model=cap_cmim w=64u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 7570 0 0 {name=l349 sig_type=std_logic lab=tz}
C {lab_pin.sym} 2600 7630 0 0 {name=l350 sig_type=std_logic lab=vnwt}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 7600 0 0 {name=tcd l=10u w=10u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 7600 0 0 {name=l351 sig_type=std_logic lab=vnwt}
C {lab_pin.sym} 3020 7570 0 1 {name=l352 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 3020 7630 0 1 {name=l353 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 3020 7600 0 1 {name=l354 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 8000 0 0 {name=thx l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 8000 0 0 {name=l355 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1820 7970 0 1 {name=l356 sig_type=std_logic lab=tx}
C {lab_pin.sym} 1820 8030 0 1 {name=l357 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 8000 0 1 {name=l358 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 8000 0 0 {name=tsw l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 8000 0 0 {name=l359 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2220 7970 0 1 {name=l360 sig_type=std_logic lab=vddt}
C {lab_pin.sym} 2220 8030 0 1 {name=l361 sig_type=std_logic lab=vnwt}
C {lab_pin.sym} 2220 8000 0 1 {name=l362 sig_type=std_logic lab=vddt}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 8800 0 0 {name=bs l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 8800 0 0 {name=l363 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 8770 0 1 {name=l364 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 8830 0 1 {name=l365 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 1820 8800 0 1 {name=l366 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 9100 0 0 {name=bd0 l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 9100 0 0 {name=l367 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 1820 9070 0 1 {name=l368 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 1820 9130 0 1 {name=l369 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 9100 0 1 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 9100 0 0 {name=bd1 l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 9100 0 0 {name=l371 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 2020 9070 0 1 {name=l372 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 2020 9130 0 1 {name=l373 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 9100 0 1 {name=l374 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 9100 0 0 {name=bd2 l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 9100 0 0 {name=l375 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 2220 9070 0 1 {name=l376 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 2220 9130 0 1 {name=l377 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 9100 0 1 {name=l378 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 9100 0 0 {name=bd3 l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 9100 0 0 {name=l379 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 2420 9070 0 1 {name=l380 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 2420 9130 0 1 {name=l381 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 9100 0 1 {name=l382 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 9100 0 0 {name=bcd l=10u w=10u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 9100 0 0 {name=l383 sig_type=std_logic lab=vpw}
C {lab_pin.sym} 2820 9070 0 1 {name=l384 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 9130 0 1 {name=l385 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 9100 0 1 {name=l386 sig_type=std_logic lab=vss}
