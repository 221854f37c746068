* nonoverlap stand-in: 1-to-2 gaps 0.42, 0.5 and 0.48 ns, 2-to-1 gaps 0.4, 0.45 and 0.305 ns in the window
.subckt nonoverlap CLK EN PH1 PH1B PH2 PH2B VDD VSS
VPH1 PH1 VSS pwl(0 0
+ 5.78n 0 5.88n {vdd}
+ 15.5n {vdd} 15.6n 0
+ 25.98n 0 26.08n {vdd}
+ 35.5n {vdd} 35.6n 0
+ 46.03n 0 46.13n {vdd}
+ 55.5n {vdd} 55.6n 0
+ 65.885n 0 65.985n {vdd}
+ 75.5n {vdd} 75.6n 0)
VPH1B PH1B VSS pwl(0 {vdd}
+ 5.83n {vdd} 5.93n 0
+ 15.55n 0 15.65n {vdd}
+ 26.03n {vdd} 26.13n 0
+ 35.55n 0 35.65n {vdd}
+ 46.08n {vdd} 46.18n 0
+ 55.55n 0 55.65n {vdd}
+ 65.935n {vdd} 66.035n 0
+ 75.55n 0 75.65n {vdd})
VPH2 PH2 VSS pwl(0 {vdd}
+ 5.5n {vdd} 5.6n 0
+ 15.88n 0 15.98n {vdd}
+ 25.5n {vdd} 25.6n 0
+ 36.1n 0 36.2n {vdd}
+ 45.5n {vdd} 45.6n 0
+ 56.18n 0 56.28n {vdd}
+ 65.5n {vdd} 65.6n 0
+ 76.16n 0 76.26n {vdd})
VPH2B PH2B VSS pwl(0 0
+ 5.45n 0 5.55n {vdd}
+ 15.83n {vdd} 15.93n 0
+ 25.45n 0 25.55n {vdd}
+ 36.05n {vdd} 36.15n 0
+ 45.45n 0 45.55n {vdd}
+ 56.13n {vdd} 56.23n 0
+ 65.45n 0 65.55n {vdd}
+ 76.11n {vdd} 76.21n 0)
.ends
