* tchannel stand-in: as tchannel_inj_fixed.sp, with cinj from the nmos gate to OUT
.param cinj=1f
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
EGO go VSS S VSS 1
EGOB gob VSS SB VSS 1
EGI gi VSS S VSS 1
EGIB gib VSS SB VSS 1
EGS gs VSS H VSS 1
EGSB gsb VSS HB VSS 1
S1 IN OUT go VSS stub_switch
.model stub_switch sw vt=1.07 vh=0 ron=100 roff=1e12
CINJ go OUT {cinj}
.ends
