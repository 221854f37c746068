* nonoverlap stand-in: phase 1 never starts (PH1 low, PH1B high) while phase 2 toggles
.subckt nonoverlap CLK EN PH1 PH1B PH2 PH2B VDD VSS
VPH1 PH1 VSS 0
VPH1B PH1B VSS {vdd}
VPH2 PH2 VSS pwl(0 {vdd}
+ 5.5n {vdd} 5.6n 0
+ 16.08n 0 16.18n {vdd}
+ 25.5n {vdd} 25.6n 0
+ 36.08n 0 36.18n {vdd}
+ 45.5n {vdd} 45.6n 0
+ 56.08n 0 56.18n {vdd}
+ 65.5n {vdd} 65.6n 0
+ 76.08n 0 76.18n {vdd})
VPH2B PH2B VSS pwl(0 0
+ 5.45n 0 5.55n {vdd}
+ 16.03n {vdd} 16.13n 0
+ 25.45n 0 25.55n {vdd}
+ 36.03n {vdd} 36.13n 0
+ 45.45n 0 45.55n {vdd}
+ 56.03n {vdd} 56.13n 0
+ 65.45n 0 65.55n {vdd}
+ 76.03n {vdd} 76.13n 0)
.ends
