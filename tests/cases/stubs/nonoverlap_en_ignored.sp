* nonoverlap stand-in: EN low does not end phase 1, the phases only follow CLK
.subckt nonoverlap CLK EN PH1 PH1B PH2 PH2B VDD VSS
VPH1 PH1 VSS pwl(0 0
+ 55.93n 0 56.03n {vdd}
+ 65.5n {vdd} 65.6n 0
+ 75.93n 0 76.03n {vdd}
+ 85.5n {vdd} 85.6n 0
+ 95.93n 0 96.03n {vdd}
+ 122.5n {vdd} 122.6n 0
+ 132.93n 0 133.03n {vdd}
+ 142.5n {vdd} 142.6n 0
+ 152.93n 0 153.03n {vdd}
+ 170.5n {vdd} 170.6n 0)
VPH1B PH1B VSS pwl(0 0 40n {vdd}
+ 55.98n {vdd} 56.08n 0
+ 65.55n 0 65.65n {vdd}
+ 75.98n {vdd} 76.08n 0
+ 85.55n 0 85.65n {vdd}
+ 95.98n {vdd} 96.08n 0
+ 122.55n 0 122.65n {vdd}
+ 132.98n {vdd} 133.08n 0
+ 142.55n 0 142.65n {vdd}
+ 152.98n {vdd} 153.08n 0
+ 170.55n 0 170.65n {vdd})
VPH2 PH2 VSS pwl(0 0 40n {vdd}
+ 55.5n {vdd} 55.6n 0
+ 66.03n 0 66.13n {vdd}
+ 75.5n {vdd} 75.6n 0
+ 86.03n 0 86.13n {vdd}
+ 95.5n {vdd} 95.6n 0
+ 123.03n 0 123.13n {vdd}
+ 132.5n {vdd} 132.6n 0
+ 143.03n 0 143.13n {vdd}
+ 152.5n {vdd} 152.6n 0
+ 171.03n 0 171.13n {vdd})
VPH2B PH2B VSS pwl(0 0
+ 55.45n 0 55.55n {vdd}
+ 65.98n {vdd} 66.08n 0
+ 75.45n 0 75.55n {vdd}
+ 85.98n {vdd} 86.08n 0
+ 95.45n 0 95.55n {vdd}
+ 122.98n {vdd} 123.08n 0
+ 132.45n 0 132.55n {vdd}
+ 142.98n {vdd} 143.08n 0
+ 152.45n 0 152.55n {vdd}
+ 170.98n {vdd} 171.08n 0)
.ends
