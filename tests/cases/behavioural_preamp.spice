* Behavioural preamplifier for the trim bench tests: gain 4, offset +3.1 mV, LSB 1.14 mV
.subckt preamp inp inn outp outn d0 d1 d2 d3 d4 d5 search pd iref vdd vss
Rref iref vss 10k
Bdac units 0 V = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)) / v(vdd) - 31.5
Bp outp vss V = 0.6 + 2*(v(inp) - v(inn) + 3.1m + 1.14m*v(units) - 0.57m*v(search)/v(vdd))
Bn outn vss V = 0.6 - 2*(v(inp) - v(inn) + 3.1m + 1.14m*v(units) - 0.57m*v(search)/v(vdd))
.ends preamp
