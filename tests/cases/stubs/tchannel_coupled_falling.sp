* tchannel stand-in: IN-to-OUT coupling that falls with the DC level (11, 6.5 and 2 fF)
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
C1 IN OUT C='1f * (1 + 10 * (1.1 - v(IN)))'
R1 OUT VSS 1e12
.ends
