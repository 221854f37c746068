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
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 100 -40 120 -40 {}
L 4 -120 0 -100 0 {}
L 4 100 0 120 0 {}
L 4 -120 40 -100 40 {}
L 4 100 40 120 40 {}
L 4 -40 -100 -40 -80 {}
L 4 40 -100 40 -80 {}
L 4 -40 80 -40 100 {}
L 4 40 80 40 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=IN dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=OUT dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=MID dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=VCM dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=S dir=in}
B 5 117.5 37.5 122.5 42.5 {name=SB dir=in}
B 5 -42.5 -102.5 -37.5 -97.5 {name=H dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=HB dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=VDD dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
T {IN} -95 -46 0 0 0.2 0.2 {}
T {OUT} 95 -46 0 1 0.2 0.2 {}
T {MID} -95 -6 0 0 0.2 0.2 {}
T {VCM} 95 -6 0 1 0.2 0.2 {}
T {S} -95 34 0 0 0.2 0.2 {}
T {SB} 95 34 0 1 0.2 0.2 {}
T {H} -40 -76 0 0 0.2 0.2 {hcenter=true}
T {HB} 40 -76 0 0 0.2 0.2 {hcenter=true}
T {VDD} -40 64 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -6 0 0 0.2 0.2 {hcenter=true}
