* apad stand-in as in pad_esd_vss.sp; tchannel stand-in: 10 Ohm from IN to VSS, beside the 1 Ohm at CORE
.subckt apad PAD CORE VDD VSS
R1 PAD VSS 10
XR1 PAD CORE VSS rppd w=2u l=1.1u
R2 CORE VSS 1
.ends
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
R1 IN VSS 10
.ends
