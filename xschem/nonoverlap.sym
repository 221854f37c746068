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
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CLK dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=PH1 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=PH1B dir=out}
B 5 117.5 17.5 122.5 22.5 {name=PH2 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=PH2B dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {CLK} -95 -46 0 0 0.2 0.2 {}
T {EN} -95 34 0 0 0.2 0.2 {}
T {PH1} 95 -66 0 1 0.2 0.2 {}
T {PH1B} 95 -26 0 1 0.2 0.2 {}
T {PH2} 95 14 0 1 0.2 0.2 {}
T {PH2B} 95 54 0 1 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -6 0 0 0.2 0.2 {hcenter=true}
