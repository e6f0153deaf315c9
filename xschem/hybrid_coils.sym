v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist hybrid_coils"
template="name=L1
spiceprefix=X"
}
V {}
S {}
E {}
L 4 -80 -40 -40 -40 {}
L 4 40 -40 80 -40 {}
L 4 -80 40 -40 40 {}
L 4 40 40 80 40 {}
A 4 -30 -40 10 180 180 {}
A 4 -10 -40 10 180 180 {}
A 4 10 -40 10 180 180 {}
A 4 30 -40 10 180 180 {}
A 4 -30 40 10 0 180 {}
A 4 -10 40 10 0 180 {}
A 4 10 40 10 0 180 {}
A 4 30 40 10 0 180 {}
A 4 -45 -25 3 0 360 {fill=true}
A 4 -45 25 3 0 360 {fill=true}
B 5 -82.5 -42.5 -77.5 -37.5 {name=a1 dir=inout sim_pinnumber=1}
B 5 77.5 -42.5 82.5 -37.5 {name=a2 dir=inout sim_pinnumber=2}
B 5 -82.5 37.5 -77.5 42.5 {name=b1 dir=inout sim_pinnumber=3}
B 5 77.5 37.5 82.5 42.5 {name=b2 dir=inout sim_pinnumber=4}
T {@name} -40 -75 0 0 0.2 0.2 {}
T {hybrid_coils} -40 -5 0 0 0.2 0.2 {}
T {a1} -75 -55 0 0 0.15 0.15 {layer=7}
T {a2} 62 -55 0 0 0.15 0.15 {layer=7}
T {b1} -75 45 0 0 0.15 0.15 {layer=7}
T {b2} 62 45 0 0 0.15 0.15 {layer=7}
