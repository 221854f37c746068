* select stand-in for the EN sequence: PWL channel pins, inputs ignored
.param h0back=85.5e-9 s1on=100e-9 s2end=1e-12
.subckt select SEL1 SEL0 EN PH1 PH2 PH2B S0 SB0 H0 HB0 S1 SB1 H1 HB1 S2 SB2 H2 HB2 S3 SB3 H3 HB3 VDD VSS
VSB0 SB0 VSS 0
VHB0 HB0 VSS 0
VSB1 SB1 VSS 0
VHB1 HB1 VSS 0
VSB2 SB2 VSS 0
VHB2 HB2 VSS 0
VSB3 SB3 VSS 0
VHB3 HB3 VSS 0
VS0 S0 VSS pwl({0} 0 {80e-9} 0 {80.02e-9} {vdd} {85e-9} {vdd} {85.02e-9} 0)
VH0 H0 VSS pwl({0} {vdd} {79.5e-9} {vdd} {79.52e-9} 0 {h0back} 0 {h0back + 20e-12} {vdd})
VS1 S1 VSS pwl({0} 0 {s1on} 0 {s1on + 20e-12} {vdd} {s1on + 5e-9} {vdd} {s1on + 5.02e-9} 0)
VH1 H1 VSS pwl({0} {vdd} {s1on - 0.5e-9} {vdd} {s1on - 0.48e-9} 0 {s1on + 5.5e-9} 0 {s1on + 5.52e-9} {vdd})
VS2 S2 VSS pwl({0} {vdd} {s2end} {vdd} {s2end + 20e-12} 0)
VH2 H2 VSS {vdd}
VS3 S3 VSS 0
VH3 H3 VSS {vdd}
.ends
