* vcm_ref stand-in: 100 kOhm from each rail to VCM and 20 pF to VSS
.subckt vcm_ref VCM VDD VSS
R1 VDD VCM 100k
R2 VCM VSS 100k
C1 VCM VSS 20p
.ends
