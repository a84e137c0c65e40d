v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -122.5 -62.5 -117.5 -57.5 {name=nbias dir=in sim_pinnumber=3}
B 5 117.5 -62.5 122.5 -57.5 {name=pbias dir=out sim_pinnumber=4}
B 5 117.5 -22.5 122.5 -17.5 {name=fbias dir=out sim_pinnumber=5}
B 5 117.5 17.5 122.5 22.5 {name=sref dir=out sim_pinnumber=6}
B 5 117.5 57.5 122.5 62.5 {name=vnw dir=out sim_pinnumber=7}
B 5 -122.5 -2.5 -117.5 2.5 {name=vddt dir=in sim_pinnumber=8}
B 5 -122.5 17.5 -117.5 22.5 {name=vnwt dir=out sim_pinnumber=9}
B 5 -122.5 37.5 -117.5 42.5 {name=vpw dir=out sim_pinnumber=10}
L 4 -60 -120 -60 -100 {}
T {vdd} -68 -95 0 0 0.2 0.2 {}
L 4 -20 -120 -20 -100 {}
T {vss} -28 -95 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {nbias} -95 -66 0 0 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {pbias} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {fbias} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {sref} 95 14 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {vnw} 95 54 0 1 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {vddt} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {vnwt} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {vpw} -95 34 0 0 0.2 0.2 {}
T {@symname} -95 105 0 0 0.3 0.3 {}
T {@name} -95 -145 0 0 0.3 0.3 {}
