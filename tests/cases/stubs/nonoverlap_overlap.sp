* nonoverlap stand-in: phase 2 starts 0.08 ns before phase 1 is off after the CLK edge at 35 ns, and phase 1 starts 0.1 ns before phase 2 is off after the edge at 45 ns
.subckt nonoverlap CLK EN PH1 PH1B PH2 PH2B VDD VSS
VPH1 PH1 VSS pwl(0 0
+ 5.98n 0 6.08n {vdd}
+ 15.5n {vdd} 15.6n 0
+ 25.98n 0 26.08n {vdd}
+ 35.5n {vdd} 35.6n 0
+ 45.48n 0 45.58n {vdd}
+ 55.5n {vdd} 55.6n 0
+ 65.98n 0 66.08n {vdd}
+ 75.5n {vdd} 75.6n 0)
VPH1B PH1B VSS pwl(0 {vdd}
+ 6.03n {vdd} 6.13n 0
+ 15.55n 0 15.65n {vdd}
+ 26.03n {vdd} 26.13n 0
+ 35.55n 0 35.65n {vdd}
+ 45.53n {vdd} 45.63n 0
+ 55.55n 0 55.65n {vdd}
+ 66.03n {vdd} 66.13n 0
+ 75.55n 0 75.65n {vdd})
VPH2 PH2 VSS pwl(0 {vdd}
+ 5.5n {vdd} 5.6n 0
+ 16.08n 0 16.18n {vdd}
+ 25.5n {vdd} 25.6n 0
+ 35.6n 0 35.7n {vdd}
+ 45.5n {vdd} 45.6n 0
+ 56.08n 0 56.18n {vdd}
+ 65.5n {vdd} 65.6n 0
+ 76.08n 0 76.18n {vdd})
VPH2B PH2B VSS pwl(0 0
+ 5.45n 0 5.55n {vdd}
+ 16.03n {vdd} 16.13n 0
+ 25.45n 0 25.55n {vdd}
+ 35.55n {vdd} 35.65n 0
+ 45.45n 0 45.55n {vdd}
+ 56.03n {vdd} 56.13n 0
+ 65.45n 0 65.55n {vdd}
+ 76.03n {vdd} 76.13n 0)
.ends
