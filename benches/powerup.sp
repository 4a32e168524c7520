flurx powerup: settling after power-up, and supply power
.include ../cells/preamp.spice
.include slicer_load.spice

* supply, reference and source common mode ramp from zero in 1 ns
Vdd vdd 0 dc {vdd} pwl(0 0 1n {vdd})
Vload vload 0 dc {vdd} pwl(0 0 1n {vdd})
Vramp ramp 0 dc 1 pwl(0 0 1n 1)
Bref vdd iref i=50u*(temper+273.15)/300.15*v(ramp)
* power-down held low
Vpd pd 0 0
* A row can move the common mode with at = {vcm = [...]}, as in the ac bench.
.param vcm = 0.8
Vcm cm 0 dc {vcm} pwl(0 0 1n {vcm})
Rsp cm inp 50
Rsn cm inn 50

* code 32, search low, with d5 rising as the supply does
Vd5 d5 0 dc {vdd} pwl(0 0 1n {vdd})
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vsearch search 0 0

Xdut inp inn outp outn d0 d1 d2 d3 d4 d5 search pd iref vdd 0 preamp
Xload outp outn vload 0 slicer_load

* KLU takes about a fifth off the run with every block extracted
.option klu

.control
save v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(xdut.xstage1.srcp) v(xdut.xstage1.srcn) v(xdut.xstage2.tailp) v(xdut.xstage2.tailn) v(xdut.xstage1.tailgate) v(xdut.pb1) v(xdut.xstage2.tailgate) v(xdut.nbd) v(xdut.vsw) v(xdut.vnw) v(xdut.vpw) i(vdd)
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(xdut.xstage1.srcp) v(xdut.xstage1.srcn) v(xdut.xstage2.tailp) v(xdut.xstage2.tailn) v(xdut.xstage1.tailgate) v(xdut.pb1) v(xdut.xstage2.tailgate) v(xdut.nbd) v(xdut.vsw) v(xdut.vnw) v(xdut.vpw)
* Steps of 20 ps move settle_ns by under 2 ps against 5 ps, at about a third of the CPU.
tran 20p 40n
wrdata powerup.dat v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(xdut.xstage1.srcp) v(xdut.xstage1.srcn) v(xdut.xstage2.tailp) v(xdut.xstage2.tailn) v(xdut.xstage1.tailgate) v(xdut.pb1) v(xdut.xstage2.tailgate) v(xdut.nbd) v(xdut.vsw) v(xdut.vnw) v(xdut.vpw) i(vdd)
.endc
.end
