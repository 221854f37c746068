* nonoverlap stand-in: phase 1 starts at 65.98 ns and never ends, gaps 0.4 ns
.subckt nonoverlap CLK EN PH1 PH1B PH2 PH2B VDD VSS
VPH1 PH1 VSS pwl(0 0
+ 5.98n 0 6.08n {vdd}
+ 15.5n {vdd} 15.6n 0
+ 25.98n 0 26.08n {vdd}
+ 35.5n {vdd} 35.6n 0
+ 45.98n 0 46.08n {vdd}
+ 55.5n {vdd} 55.6n 0
+ 65.98n 0 66.08n {vdd})
VPH1B PH1B VSS pwl(0 {vdd}
+ 6.03n {vdd} 6.13n 0
+ 15.55n 0 15.65n {vdd}
+ 26.03n {vdd} 26.13n 0
+ 35.55n 0 35.65n {vdd}
+ 46.03n {vdd} 46.13n 0
+ 55.55n 0 55.65n {vdd}
+ 66.03n {vdd} 66.13n 0)
VPH2 PH2 VSS pwl(0 {vdd}
+ 5.5n {vdd} 5.6n 0
+ 16.08n 0 16.18n {vdd}
+ 25.5n {vdd} 25.6n 0
+ 36.08n 0 36.18n {vdd}
+ 45.5n {vdd} 45.6n 0
+ 56.08n 0 56.18n {vdd}
+ 65.5n {vdd} 65.6n 0)
VPH2B PH2B VSS pwl(0 0
+ 5.45n 0 5.55n {vdd}
+ 16.03n {vdd} 16.13n 0
+ 25.45n 0 25.55n {vdd}
+ 36.03n {vdd} 36.13n 0
+ 45.45n 0 45.55n {vdd}
+ 56.03n {vdd} 56.13n 0
+ 65.45n 0 65.55n {vdd})
.ends
