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
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -60 -20 -40 {}
L 4 -20 40 -20 60 {}
L 4 20 -60 20 -40 {}
L 4 20 40 20 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=B dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=G dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=GB dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {A} -55 -6 0 0 0.2 0.2 {}
T {B} 55 -6 0 1 0.2 0.2 {}
T {G} -20 -36 0 0 0.2 0.2 {hcenter=true}
T {VDD} 20 -36 0 0 0.2 0.2 {hcenter=true}
T {GB} -20 24 0 0 0.2 0.2 {hcenter=true}
T {VSS} 20 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -13 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 2 0 0 0.2 0.2 {hcenter=true}
