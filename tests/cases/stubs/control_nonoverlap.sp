* nonoverlap stand-in: PH1 rises at 5 ns and falls at 200 ns, the other phases held; the select stand-ins ignore them
.subckt nonoverlap CLK EN PH1 PH1B PH2 PH2B VDD VSS
VPH1 PH1 VSS pwl(0 0 5n 0 5.02n {vdd} 200n {vdd} 200.02n 0)
RPH1B PH1B VSS 1k
RPH2 PH2 VSS 1k
RPH2B PH2B VSS 1k
.ends
