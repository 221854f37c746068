* tchannel stand-in: 100 fF on MID, switched to IN while S is high and to VCM while H is high
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
S1 IN MID S VSS stub_switch
S2 MID VCM H VSS stub_switch
.model stub_switch sw vt=0.54 vh=0 ron=100 roff=1e12
CMID MID VSS 100f
ROUT OUT VSS 1e12
.ends
