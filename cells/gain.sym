v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -80 100 80 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vss dir=inout sim_pinnumber=2}
B 5 17.5 -102.5 22.5 -97.5 {name=vnw dir=inout sim_pinnumber=3}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in sim_pinnumber=4}
B 5 -122.5 -2.5 -117.5 2.5 {name=inn dir=in sim_pinnumber=5}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out sim_pinnumber=6}
B 5 117.5 -2.5 122.5 2.5 {name=outn dir=out sim_pinnumber=7}
B 5 117.5 37.5 122.5 42.5 {name=lf dir=out sim_pinnumber=8}
B 5 -122.5 37.5 -117.5 42.5 {name=lg dir=in sim_pinnumber=9}
B 5 117.5 57.5 122.5 62.5 {name=lgn dir=out sim_pinnumber=10}
B 5 -122.5 57.5 -117.5 62.5 {name=vpw dir=inout sim_pinnumber=11}
L 4 -60 -100 -60 -80 {}
T {vdd} -68 -75 0 0 0.2 0.2 {}
L 4 -20 -100 -20 -80 {}
T {vss} -28 -75 0 0 0.2 0.2 {}
L 4 20 -100 20 -80 {}
T {vnw} 12 -75 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {inp} -95 -46 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {inn} -95 -6 0 0 0.2 0.2 {}
L 4 100 -40 120 -40 {}
T {outp} 95 -46 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
T {outn} 95 -6 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {lf} 95 34 0 1 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {lg} -95 34 0 0 0.2 0.2 {}
L 4 100 60 120 60 {}
T {lgn} 95 54 0 1 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {vpw} -95 54 0 0 0.2 0.2 {}
T {@symname} -95 85 0 0 0.3 0.3 {}
T {@name} -95 -125 0 0 0.3 0.3 {}
