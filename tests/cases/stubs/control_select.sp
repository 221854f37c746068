* select stand-in: PWL pairs with set skews, 20 ps edges, inputs ignored
.param os0=0 cs0=0 ho0=0 hc0=0 os1=0 cs1=0 ho1=0 hc1=0 os2=0 cs2=0 ho2=0 hc2=0 os3=0 cs3=0 ho3=0 hc3=0
.subckt select SEL1 SEL0 EN PH1 PH2 PH2B S0 SB0 H0 HB0 S1 SB1 H1 HB1 S2 SB2 H2 HB2 S3 SB3 H3 HB3 VDD VSS
VS0 S0 VSS pwl({0} 0 {1.5e-9} 0 {1.5e-9 + 20e-12} {vdd} {5.5e-9} {vdd} {5.5e-9 + 20e-12} 0)
VSB0 SB0 VSS pwl({0} {vdd} {1.5e-9 + cs0 * 1e-12} {vdd} {1.5e-9 + cs0 * 1e-12 + 20e-12} 0 {5.5e-9 + os0 * 1e-12} 0 {5.5e-9 + os0 * 1e-12 + 20e-12} {vdd})
VH0 H0 VSS pwl({0} {vdd} {1.2e-9} {vdd} {1.2e-9 + 20e-12} 0 {5.8e-9} 0 {5.8e-9 + 20e-12} {vdd})
VHB0 HB0 VSS pwl({0} 0 {1.2e-9 + ho0 * 1e-12} 0 {1.2e-9 + ho0 * 1e-12 + 20e-12} {vdd} {5.8e-9 + hc0 * 1e-12} {vdd} {5.8e-9 + hc0 * 1e-12 + 20e-12} 0)
VS1 S1 VSS pwl({0} 0 {11.5e-9} 0 {11.5e-9 + 20e-12} {vdd} {15.5e-9} {vdd} {15.5e-9 + 20e-12} 0)
VSB1 SB1 VSS pwl({0} {vdd} {11.5e-9 + cs1 * 1e-12} {vdd} {11.5e-9 + cs1 * 1e-12 + 20e-12} 0 {15.5e-9 + os1 * 1e-12} 0 {15.5e-9 + os1 * 1e-12 + 20e-12} {vdd})
VH1 H1 VSS pwl({0} {vdd} {11.2e-9} {vdd} {11.2e-9 + 20e-12} 0 {15.8e-9} 0 {15.8e-9 + 20e-12} {vdd})
VHB1 HB1 VSS pwl({0} 0 {11.2e-9 + ho1 * 1e-12} 0 {11.2e-9 + ho1 * 1e-12 + 20e-12} {vdd} {15.8e-9 + hc1 * 1e-12} {vdd} {15.8e-9 + hc1 * 1e-12 + 20e-12} 0)
VS2 S2 VSS pwl({0} 0 {21.5e-9} 0 {21.5e-9 + 20e-12} {vdd} {25.5e-9} {vdd} {25.5e-9 + 20e-12} 0)
VSB2 SB2 VSS pwl({0} {vdd} {21.5e-9 + cs2 * 1e-12} {vdd} {21.5e-9 + cs2 * 1e-12 + 20e-12} 0 {25.5e-9 + os2 * 1e-12} 0 {25.5e-9 + os2 * 1e-12 + 20e-12} {vdd})
VH2 H2 VSS pwl({0} {vdd} {21.2e-9} {vdd} {21.2e-9 + 20e-12} 0 {25.8e-9} 0 {25.8e-9 + 20e-12} {vdd})
VHB2 HB2 VSS pwl({0} 0 {21.2e-9 + ho2 * 1e-12} 0 {21.2e-9 + ho2 * 1e-12 + 20e-12} {vdd} {25.8e-9 + hc2 * 1e-12} {vdd} {25.8e-9 + hc2 * 1e-12 + 20e-12} 0)
VS3 S3 VSS pwl({0} 0 {31.5e-9} 0 {31.5e-9 + 20e-12} {vdd} {35.5e-9} {vdd} {35.5e-9 + 20e-12} 0)
VSB3 SB3 VSS pwl({0} {vdd} {31.5e-9 + cs3 * 1e-12} {vdd} {31.5e-9 + cs3 * 1e-12 + 20e-12} 0 {35.5e-9 + os3 * 1e-12} 0 {35.5e-9 + os3 * 1e-12 + 20e-12} {vdd})
VH3 H3 VSS pwl({0} {vdd} {31.2e-9} {vdd} {31.2e-9 + 20e-12} 0 {35.8e-9} 0 {35.8e-9 + 20e-12} {vdd})
VHB3 HB3 VSS pwl({0} 0 {31.2e-9 + ho3 * 1e-12} 0 {31.2e-9 + ho3 * 1e-12 + 20e-12} {vdd} {35.8e-9 + hc3 * 1e-12} {vdd} {35.8e-9 + hc3 * 1e-12 + 20e-12} 0)
.ends
