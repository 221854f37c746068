* nonoverlap stand-in: gaps of 0.42 ns and more, runt gap 0.295 ns (typed out by phasegap_stubs.py)
.subckt nonoverlap CLK EN PH1 PH1B PH2 PH2B VDD VSS
Vdecide decide_at VSS pwl(0 1 5.8n 1 5.801n 0)
Sdecide EN decide decide_at VSS sample
Cdecide decide VSS 1p
Vcut cut_at VSS pwl(0 1 6.3n 1 6.301n 0)
Scut EN cut cut_at VSS sample
Ccut cut VSS 1p
.model sample sw vt=0.5 vh=0.1 ron=1 roff=1e12
VPH1_run PH1_run VSS pwl(0 0
+ 6.03n 0 6.13n {vdd}
+ 13.5n {vdd} 13.6n 0
+ 22n 0 22.1n {vdd}
+ 29.5n {vdd} 29.6n 0
+ 38.03n 0 38.13n {vdd}
+ 45.5n {vdd} 45.6n 0
+ 54.03n 0 54.13n {vdd}
+ 54.49n {vdd} 54.59n 0
+ 62.03n 0 62.13n {vdd}
+ 62.64n {vdd} 62.74n 0
+ 70.03n 0 70.13n {vdd}
+ 70.79n {vdd} 70.89n 0
+ 78.03n 0 78.13n {vdd}
+ 78.94n {vdd} 79.04n 0)
VPH1_runt PH1_runt VSS pwl(0 0
+ 6.03n 0 6.13n {vdd}
+ 6.5n {vdd} 6.6n 0)
VPH1_none PH1_none VSS 0
BPH1 PH1 VSS V = V(decide) > 0.5 * V(VDD) ? (V(cut) > 0.5 * V(VDD) ? V(PH1_run) : V(PH1_runt)) : V(PH1_none)
VPH1B_run PH1B_run VSS pwl(0 {vdd}
+ 6.08n {vdd} 6.18n 0
+ 13.55n 0 13.65n {vdd}
+ 22.05n {vdd} 22.15n 0
+ 29.55n 0 29.65n {vdd}
+ 38.08n {vdd} 38.18n 0
+ 45.55n 0 45.65n {vdd}
+ 54.08n {vdd} 54.18n 0
+ 54.54n 0 54.64n {vdd}
+ 62.08n {vdd} 62.18n 0
+ 62.69n 0 62.79n {vdd}
+ 70.08n {vdd} 70.18n 0
+ 70.84n 0 70.94n {vdd}
+ 78.08n {vdd} 78.18n 0
+ 78.99n 0 79.09n {vdd})
VPH1B_runt PH1B_runt VSS pwl(0 {vdd}
+ 6.08n {vdd} 6.18n 0
+ 6.55n 0 6.65n {vdd})
VPH1B_none PH1B_none VSS {vdd}
BPH1B PH1B VSS V = V(decide) > 0.5 * V(VDD) ? (V(cut) > 0.5 * V(VDD) ? V(PH1B_run) : V(PH1B_runt)) : V(PH1B_none)
VPH2_run PH2_run VSS pwl(0 {vdd}
+ 5.5n {vdd} 5.6n 0
+ 13.88n 0 13.98n {vdd}
+ 21.5n {vdd} 21.6n 0
+ 30.1n 0 30.2n {vdd}
+ 37.5n {vdd} 37.6n 0
+ 46.18n 0 46.28n {vdd}
+ 53.5n {vdd} 53.6n 0
+ 55.12n 0 55.22n {vdd}
+ 61.5n {vdd} 61.6n 0
+ 63.27n 0 63.37n {vdd}
+ 69.5n {vdd} 69.6n 0
+ 71.42n 0 71.52n {vdd}
+ 77.5n {vdd} 77.6n 0
+ 79.57n 0 79.67n {vdd})
VPH2_runt PH2_runt VSS pwl(0 {vdd}
+ 5.5n {vdd} 5.6n 0
+ 6.975n 0 7.075n {vdd})
VPH2_none PH2_none VSS pwl(0 {vdd}
+ 5.5n {vdd} 5.6n 0
+ 6.45n 0 6.55n {vdd})
BPH2 PH2 VSS V = V(decide) > 0.5 * V(VDD) ? (V(cut) > 0.5 * V(VDD) ? V(PH2_run) : V(PH2_runt)) : V(PH2_none)
VPH2B_run PH2B_run VSS pwl(0 0
+ 5.45n 0 5.55n {vdd}
+ 13.83n {vdd} 13.93n 0
+ 21.45n 0 21.55n {vdd}
+ 30.05n {vdd} 30.15n 0
+ 37.45n 0 37.55n {vdd}
+ 46.13n {vdd} 46.23n 0
+ 53.45n 0 53.55n {vdd}
+ 55.07n {vdd} 55.17n 0
+ 61.45n 0 61.55n {vdd}
+ 63.22n {vdd} 63.32n 0
+ 69.45n 0 69.55n {vdd}
+ 71.37n {vdd} 71.47n 0
+ 77.45n 0 77.55n {vdd}
+ 79.52n {vdd} 79.62n 0)
VPH2B_runt PH2B_runt VSS pwl(0 0
+ 5.45n 0 5.55n {vdd}
+ 6.925n {vdd} 7.025n 0)
VPH2B_none PH2B_none VSS pwl(0 0
+ 5.45n 0 5.55n {vdd}
+ 6.5n {vdd} 6.6n 0)
BPH2B PH2B VSS V = V(decide) > 0.5 * V(VDD) ? (V(cut) > 0.5 * V(VDD) ? V(PH2B_run) : V(PH2B_runt)) : V(PH2B_none)
.ends
