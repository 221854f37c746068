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
L 4 -100 -340 100 -340 {}
L 4 100 -340 100 340 {}
L 4 100 340 -100 340 {}
L 4 -100 340 -100 -340 {}
L 4 -120 -300 -100 -300 {}
B 5 -122.5 -302.5 -117.5 -297.5 {name=SEL1 dir=in}
L 4 -120 -260 -100 -260 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=SEL0 dir=in}
L 4 -120 -220 -100 -220 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=EN dir=in}
L 4 -120 -180 -100 -180 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=PH1 dir=in}
L 4 -120 -140 -100 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=PH2 dir=in}
L 4 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=PH2B dir=in}
L 4 100 -300 120 -300 {}
B 5 117.5 -302.5 122.5 -297.5 {name=S0 dir=out}
L 4 100 -260 120 -260 {}
B 5 117.5 -262.5 122.5 -257.5 {name=SB0 dir=out}
L 4 100 -220 120 -220 {}
B 5 117.5 -222.5 122.5 -217.5 {name=H0 dir=out}
L 4 100 -180 120 -180 {}
B 5 117.5 -182.5 122.5 -177.5 {name=HB0 dir=out}
L 4 100 -140 120 -140 {}
B 5 117.5 -142.5 122.5 -137.5 {name=S1 dir=out}
L 4 100 -100 120 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=SB1 dir=out}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=H1 dir=out}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=HB1 dir=out}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=S2 dir=out}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=SB2 dir=out}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=H2 dir=out}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=HB2 dir=out}
L 4 100 180 120 180 {}
B 5 117.5 177.5 122.5 182.5 {name=S3 dir=out}
L 4 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=SB3 dir=out}
L 4 100 260 120 260 {}
B 5 117.5 257.5 122.5 262.5 {name=H3 dir=out}
L 4 100 300 120 300 {}
B 5 117.5 297.5 122.5 302.5 {name=HB3 dir=out}
L 4 0 -360 0 -340 {}
B 5 -2.5 -362.5 2.5 -357.5 {name=VDD dir=inout}
L 4 0 360 0 340 {}
B 5 -2.5 357.5 2.5 362.5 {name=VSS dir=inout}
T {SEL1} -95 -304 0 0 0.2 0.2 {}
T {SEL0} -95 -264 0 0 0.2 0.2 {}
T {EN} -95 -224 0 0 0.2 0.2 {}
T {PH1} -95 -184 0 0 0.2 0.2 {}
T {PH2} -95 -144 0 0 0.2 0.2 {}
T {PH2B} -95 -104 0 0 0.2 0.2 {}
T {S0} 95 -304 0 1 0.2 0.2 {}
T {SB0} 95 -264 0 1 0.2 0.2 {}
T {H0} 95 -224 0 1 0.2 0.2 {}
T {HB0} 95 -184 0 1 0.2 0.2 {}
T {S1} 95 -144 0 1 0.2 0.2 {}
T {SB1} 95 -104 0 1 0.2 0.2 {}
T {H1} 95 -64 0 1 0.2 0.2 {}
T {HB1} 95 -24 0 1 0.2 0.2 {}
T {S2} 95 16 0 1 0.2 0.2 {}
T {SB2} 95 56 0 1 0.2 0.2 {}
T {H2} 95 96 0 1 0.2 0.2 {}
T {HB2} 95 136 0 1 0.2 0.2 {}
T {S3} 95 176 0 1 0.2 0.2 {}
T {SB3} 95 216 0 1 0.2 0.2 {}
T {H3} 95 256 0 1 0.2 0.2 {}
T {HB3} 95 296 0 1 0.2 0.2 {}
T {VDD} 0 -356 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 344 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -6 0 0 0.2 0.2 {hcenter=true}
