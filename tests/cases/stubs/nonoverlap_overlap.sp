* nonoverlap stand-in: phase 1 starts 0.1 ns before phase 2 is off after the CLK edge at 21 ns, and phase 2 starts 0.08 ns before phase 1 is off after the edge at 29 ns, runt gap 0.45 ns (typed out by phasegap_stubs.py)
.subckt nonoverlap CLK EN PH1 PH1B PH2 PH2B VDD VSS
Vdecide decide_at VSS pwl(0 1 5.8n 1 5.801n 0)
Sdecide EN decide decide_at VSS sample
Cdecide decide VSS 1p
Vcut cut_at VSS pwl(0 1 6.3n 1 6.301n 0)
Scut EN cut cut_at VSS sample
Ccut cut VSS 1p
.model sample sw vt=0.5 vh=0.1 ron=1 roff=1e12
VPH1_run PH1_run VSS pwl(0 0
+ 5.98n 0 6.08n {vdd}
+ 13.5n {vdd} 13.6n 0
+ 21.48n 0 21.58n {vdd}
+ 29.5n {vdd} 29.6n 0
+ 37.98n 0 38.08n {vdd}
+ 45.5n {vdd} 45.6n 0
+ 53.98n 0 54.08n {vdd}
+ 54.44n {vdd} 54.54n 0
+ 61.98n 0 62.08n {vdd}
+ 62.5733n {vdd} 62.6733n 0
+ 69.98n 0 70.08n {vdd}
+ 70.7067n {vdd} 70.8067n 0
+ 77.98n 0 78.08n {vdd}
+ 78.84n {vdd} 78.94n 0)
VPH1_runt PH1_runt VSS pwl(0 0
+ 5.98n 0 6.08n {vdd}
+ 6.5n {vdd} 6.6n 0)
VPH1_none PH1_none VSS 0
BPH1 PH1 VSS V = V(decide) > 0.5 * V(VDD) ? (V(cut) > 0.5 * V(VDD) ? V(PH1_run) : V(PH1_runt)) : V(PH1_none)
VPH1B_run PH1B_run VSS pwl(0 {vdd}
+ 6.03n {vdd} 6.13n 0
+ 13.55n 0 13.65n {vdd}
+ 21.53n {vdd} 21.63n 0
+ 29.55n 0 29.65n {vdd}
+ 38.03n {vdd} 38.13n 0
+ 45.55n 0 45.65n {vdd}
+ 54.03n {vdd} 54.13n 0
+ 54.49n 0 54.59n {vdd}
+ 62.03n {vdd} 62.13n 0
+ 62.6233n 0 62.7233n {vdd}
+ 70.03n {vdd} 70.13n 0
+ 70.7567n 0 70.8567n {vdd}
+ 78.03n {vdd} 78.13n 0
+ 78.89n 0 78.99n {vdd})
VPH1B_runt PH1B_runt VSS pwl(0 {vdd}
+ 6.03n {vdd} 6.13n 0
+ 6.55n 0 6.65n {vdd})
VPH1B_none PH1B_none VSS {vdd}
BPH1B PH1B VSS V = V(decide) > 0.5 * V(VDD) ? (V(cut) > 0.5 * V(VDD) ? V(PH1B_run) : V(PH1B_runt)) : V(PH1B_none)
VPH2_run PH2_run VSS pwl(0 {vdd}
+ 5.5n {vdd} 5.6n 0
+ 14.08n 0 14.18n {vdd}
+ 21.5n {vdd} 21.6n 0
+ 29.6n 0 29.7n {vdd}
+ 37.5n {vdd} 37.6n 0
+ 46.08n 0 46.18n {vdd}
+ 53.5n {vdd} 53.6n 0
+ 55.07n 0 55.17n {vdd}
+ 61.5n {vdd} 61.6n 0
+ 63.2033n 0 63.3033n {vdd}
+ 69.5n {vdd} 69.6n 0
+ 71.3367n 0 71.4367n {vdd}
+ 77.5n {vdd} 77.6n 0
+ 79.47n 0 79.57n {vdd})
VPH2_runt PH2_runt VSS pwl(0 {vdd}
+ 5.5n {vdd} 5.6n 0
+ 7.13n 0 7.23n {vdd})
VPH2_none PH2_none VSS pwl(0 {vdd}
+ 5.5n {vdd} 5.6n 0
+ 6.45n 0 6.55n {vdd})
BPH2 PH2 VSS V = V(decide) > 0.5 * V(VDD) ? (V(cut) > 0.5 * V(VDD) ? V(PH2_run) : V(PH2_runt)) : V(PH2_none)
VPH2B_run PH2B_run VSS pwl(0 0
+ 5.45n 0 5.55n {vdd}
+ 14.03n {vdd} 14.13n 0
+ 21.45n 0 21.55n {vdd}
+ 29.55n {vdd} 29.65n 0
+ 37.45n 0 37.55n {vdd}
+ 46.03n {vdd} 46.13n 0
+ 53.45n 0 53.55n {vdd}
+ 55.02n {vdd} 55.12n 0
+ 61.45n 0 61.55n {vdd}
+ 63.1533n {vdd} 63.2533n 0
+ 69.45n 0 69.55n {vdd}
+ 71.2867n {vdd} 71.3867n 0
+ 77.45n 0 77.55n {vdd}
+ 79.42n {vdd} 79.52n 0)
VPH2B_runt PH2B_runt VSS pwl(0 0
+ 5.45n 0 5.55n {vdd}
+ 7.08n {vdd} 7.18n 0)
VPH2B_none PH2B_none VSS pwl(0 0
+ 5.45n 0 5.55n {vdd}
+ 6.5n {vdd} 6.6n 0)
BPH2B PH2B VSS V = V(decide) > 0.5 * V(VDD) ? (V(cut) > 0.5 * V(VDD) ? V(PH2B_run) : V(PH2B_runt)) : V(PH2B_none)
.ends
