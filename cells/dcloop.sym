v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -140 100 140 {}
B 5 -62.5 -162.5 -57.5 -157.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -62.5 157.5 -57.5 162.5 {name=vss dir=inout sim_pinnumber=2}
B 5 117.5 -102.5 122.5 -97.5 {name=pdin dir=out sim_pinnumber=3}
B 5 117.5 -62.5 122.5 -57.5 {name=dmin dir=out sim_pinnumber=4}
B 5 -122.5 -102.5 -117.5 -97.5 {name=sensep dir=in sim_pinnumber=5}
B 5 -122.5 -62.5 -117.5 -57.5 {name=sensen dir=in sim_pinnumber=6}
B 5 117.5 -22.5 122.5 -17.5 {name=integ dir=out sim_pinnumber=7}
B 5 -122.5 -22.5 -117.5 -17.5 {name=steer dir=in sim_pinnumber=8}
B 5 -122.5 17.5 -117.5 22.5 {name=nbias dir=in sim_pinnumber=9}
B 5 -122.5 97.5 -117.5 102.5 {name=sref dir=in sim_pinnumber=10}
L 4 -60 -160 -60 -140 {}
T {vdd} -68 -135 0 0 0.2 0.2 {}
L 4 -60 140 -60 160 {}
T {vss} -68 123 0 0 0.2 0.2 {}
L 4 100 -100 120 -100 {}
T {pdin} 95 -106 0 1 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {dmin} 95 -66 0 1 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
T {sensep} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {sensen} -95 -66 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {integ} 95 -26 0 1 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {steer} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {nbias} -95 14 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {sref} -95 94 0 0 0.2 0.2 {}
T {@symname} -95 165 0 0 0.3 0.3 {}
T {@name} -95 -185 0 0 0.3 0.3 {}
