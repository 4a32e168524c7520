flurx pd: supply current in power-down, and wake-up after pd falls
.include ../cells/preamp.spice
.include slicer_load.spice

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
* pd high from the start, falling at 2 ns in 100 ps; the op analysis takes its
* dc value, low, for the operating point that every node must come back to
Vpd pd 0 dc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
* the lane's branch of the chip's bias generator, as in fixture.spice: off
* while pd is high and unable to lift iref above vdd
Bref vdd iref i=50u*(temper+273.15)/300.15*max(0, min(1, 1 - v(pd)/{vdd}))*max(0, min(1, (v(vdd) - v(iref))/0.1))
Vcm cm 0 0.8
Rsp cm inp 50
Rsn cm inn 50

* code 32, search low; the code pins keep their levels in power-down
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vsearch search 0 0

Xdut inp inn outp outn d0 d1 d2 d3 d4 d5 search pd iref vdd 0 preamp
* the slicer on its own supply, so that only the amplifier's current is counted
Xload outp outn vload 0 slicer_load

.option klu

.control
save v(pd) v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(xdut.xstage1.srcp) v(xdut.xstage1.srcn) v(xdut.xstage2.tailp) v(xdut.xstage2.tailn) v(xdut.xstage1.tailgate) v(xdut.pb1) v(xdut.xstage2.tailgate) v(xdut.nbd) v(xdut.vsw) v(xdut.vnw) v(xdut.vpw) v(xdut.xbias.pm) i(vdd)
set wr_singlescale
set wr_vecnames
op
wrdata op.dat v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(xdut.xstage1.srcp) v(xdut.xstage1.srcn) v(xdut.xstage2.tailp) v(xdut.xstage2.tailn) v(xdut.xstage1.tailgate) v(xdut.pb1) v(xdut.xstage2.tailgate) v(xdut.nbd) v(xdut.vsw) v(xdut.vnw) v(xdut.vpw) v(xdut.xbias.pm)
tran 20p 32n
wrdata pd.dat v(pd) v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(xdut.xstage1.srcp) v(xdut.xstage1.srcn) v(xdut.xstage2.tailp) v(xdut.xstage2.tailn) v(xdut.xstage1.tailgate) v(xdut.pb1) v(xdut.xstage2.tailgate) v(xdut.nbd) v(xdut.vsw) v(xdut.vnw) v(xdut.vpw) v(xdut.xbias.pm) i(vdd)
.endc
.end
