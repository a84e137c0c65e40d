v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -120 100 160 {}
B 5 -62.5 -142.5 -57.5 -137.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vss dir=inout sim_pinnumber=2}
B 5 17.5 -142.5 22.5 -137.5 {name=vpd dir=inout sim_pinnumber=3}
B 5 57.5 -142.5 62.5 -137.5 {name=vnw dir=inout sim_pinnumber=4}
B 5 -122.5 -82.5 -117.5 -77.5 {name=pdin dir=in sim_pinnumber=5}
B 5 -122.5 -42.5 -117.5 -37.5 {name=dmin dir=in sim_pinnumber=6}
B 5 -122.5 -2.5 -117.5 2.5 {name=tiap dir=in sim_pinnumber=7}
B 5 -122.5 37.5 -117.5 42.5 {name=tian dir=in sim_pinnumber=8}
B 5 117.5 -82.5 122.5 -77.5 {name=tp dir=out sim_pinnumber=9}
B 5 117.5 -42.5 122.5 -37.5 {name=tn dir=out sim_pinnumber=10}
B 5 117.5 -2.5 122.5 2.5 {name=lf1 dir=out sim_pinnumber=11}
B 5 -122.5 77.5 -117.5 82.5 {name=lg1 dir=in sim_pinnumber=12}
B 5 117.5 37.5 122.5 42.5 {name=g1p dir=out sim_pinnumber=13}
B 5 117.5 77.5 122.5 82.5 {name=g1n dir=out sim_pinnumber=14}
B 5 -122.5 97.5 -117.5 102.5 {name=vnwt dir=inout sim_pinnumber=15}
B 5 -122.5 117.5 -117.5 122.5 {name=vpw dir=inout sim_pinnumber=16}
B 5 -122.5 137.5 -117.5 142.5 {name=vddt dir=out sim_pinnumber=17}
L 4 -60 -140 -60 -120 {}
T {vdd} -68 -115 0 0 0.2 0.2 {}
L 4 -20 -140 -20 -120 {}
T {vss} -28 -115 0 0 0.2 0.2 {}
L 4 20 -140 20 -120 {}
T {vpd} 12 -115 0 0 0.2 0.2 {}
L 4 60 -140 60 -120 {}
T {vnw} 52 -115 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
T {pdin} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {dmin} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {tiap} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {tian} -95 34 0 0 0.2 0.2 {}
L 4 100 -80 120 -80 {}
T {tp} 95 -86 0 1 0.2 0.2 {}
L 4 100 -40 120 -40 {}
T {tn} 95 -46 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
T {lf1} 95 -6 0 1 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {lg1} -95 74 0 0 0.2 0.2 {}
L 4 100 40 120 40 {}
T {g1p} 95 34 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
T {g1n} 95 74 0 1 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {vnwt} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {vpw} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
T {vddt} -95 134 0 0 0.2 0.2 {}
T {@symname} -95 165 0 0 0.3 0.3 {}
T {@name} -95 -165 0 0 0.3 0.3 {}
