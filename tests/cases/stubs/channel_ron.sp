* tchannel stand-in: rdrawn Ohm for current from IN to OUT and rdriven back, plus a Gaussian peak of bump Ohm at centre V, 20 mV wide
.param rdrawn=1000 rdriven=1000 bump=0 centre=0.55
.subckt tchannel IN OUT MID VCM S SB H HB VDD VSS
B1 IN OUT I = v(IN, OUT) / ((v(IN, OUT) > 0 ? rdrawn : rdriven) + bump * exp(-((v(IN, VSS) - centre) / 0.02) ** 2))
.ends
