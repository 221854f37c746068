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
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=IN0 dir=in}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IN1 dir=in}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IN2 dir=in}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IN3 dir=in}
L 4 100 -140 120 -140 {}
B 5 117.5 -142.5 122.5 -137.5 {name=OUT dir=out}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SEL1 dir=in}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SEL0 dir=in}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=EN dir=in}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=CLK dir=in}
L 4 100 -100 120 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=PH1 dir=out}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=PH1B dir=out}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=PH2 dir=out}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=PH2B dir=out}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=VCM dir=inout}
L 4 0 -200 0 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=VDD dir=inout}
L 4 0 200 0 180 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
T {IN0} -95 -144 0 0 0.2 0.2 {}
T {IN1} -95 -104 0 0 0.2 0.2 {}
T {IN2} -95 -64 0 0 0.2 0.2 {}
T {IN3} -95 -24 0 0 0.2 0.2 {}
T {OUT} 95 -144 0 1 0.2 0.2 {}
T {SEL1} -95 16 0 0 0.2 0.2 {}
T {SEL0} -95 56 0 0 0.2 0.2 {}
T {EN} -95 96 0 0 0.2 0.2 {}
T {CLK} -95 136 0 0 0.2 0.2 {}
T {PH1} 95 -104 0 1 0.2 0.2 {}
T {PH1B} 95 -64 0 1 0.2 0.2 {}
T {PH2} 95 -24 0 1 0.2 0.2 {}
T {PH2B} 95 16 0 1 0.2 0.2 {}
T {VCM} 95 56 0 1 0.2 0.2 {}
T {VDD} 0 -196 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 184 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -6 0 0 0.2 0.2 {hcenter=true}
