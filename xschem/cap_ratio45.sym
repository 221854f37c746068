v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=C1T dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=C2T dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {C1T} -55 -26 0 0 0.2 0.2 {}
T {C2T} -55 14 0 0 0.2 0.2 {}
T {B} 55 -6 0 1 0.2 0.2 {}
T {VSS} 0 34 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -43 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -8 0 0 0.2 0.2 {hcenter=true}
