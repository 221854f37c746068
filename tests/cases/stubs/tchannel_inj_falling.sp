* tchannel stand-in: gates copied from the inputs, a switch that opens as GO passes 1.07 V, and a gate-to-OUT coupling that falls with the input (2, 1.55 and 1.1 fF)
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
EGO go VSS S VSS 1
EGOB gob VSS SB VSS 1
EGI gi VSS S VSS 1
EGIB gib VSS SB VSS 1
EGS gs VSS H VSS 1
EGSB gsb VSS HB VSS 1
S1 IN OUT go VSS stub_switch
.model stub_switch sw vt=1.07 vh=0 ron=100 roff=1e12
CINJ go OUT C='1f * (2.1 - v(IN))'
.ends
