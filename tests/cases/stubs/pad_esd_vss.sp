* apad stand-in: 10 Ohm from PAD to VSS, the kit rppd from PAD to CORE, 1 Ohm from CORE to VSS, nothing to VDD;
* tchannel stand-in: 1 MOhm from IN to VSS
.subckt apad PAD CORE VDD VSS
R1 PAD VSS 10
XR1 PAD CORE VSS rppd w=2u l=1.1u
R2 CORE VSS 1
.ends
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
R1 IN VSS 1meg
.ends
