* Behavioural preamplifier for the pd cycle tests: gain 4, offset +3.1 mV, LSB 1.14 mV, 2 mV more while the reference is away, lines that follow the reference
.subckt preamp inp inn outp outn d0 d1 d2 d3 d4 d5 search pd iref vdd vss
Rref iref vss 10k
Cref iref vss 0.4p
Bdac units 0 V = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5)) / v(vdd) - 31.5
Blost lost 0 V = 2m*(1 - v(iref)/0.5)
Bp outp vss V = 0.6 + 2*(v(inp) - v(inn) + 3.1m + v(lost) + 1.14m*v(units) - 0.57m*v(search)/v(vdd))
Bn outn vss V = 0.6 - 2*(v(inp) - v(inn) + 3.1m + v(lost) + 1.14m*v(units) - 0.57m*v(search)/v(vdd))
Bnb1 nb1 vss V = v(iref)
Bnb2 nb2 vss V = v(iref)
Bnbd nbd vss V = v(iref)
Bvsw vsw vss V = v(iref)
Bpb1 pb1 vss V = v(vdd) - v(iref)
.ends preamp
