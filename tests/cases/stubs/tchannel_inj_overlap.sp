* tchannel stand-in: the shunt gates follow S instead of H, so the shunt closes before the series pair is off
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
EGO go VSS S VSS 1
EGOB gob VSS SB VSS 1
EGI gi VSS S VSS 1
EGIB gib VSS SB VSS 1
EGS gs VSS SB VSS 1
EGSB gsb VSS S VSS 1
S1 IN OUT go VSS stub_switch
.model stub_switch sw vt=1.07 vh=0 ron=100 roff=1e12
.ends
