* supplies, reference current, mid-scale code and slicer load shared by the benches
.include ../cells/preamp.spice
.include slicer_load.spice

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
* The reference is the lane's branch of the chip's bias generator: proportional
* to absolute temperature, 50 uA at 27 C, switched off while pd is high, and
* unable to lift iref above vdd (its last 100 mV cut it to zero).
Bref vdd iref i=50u*(temper+273.15)/300.15*max(0, min(1, 1 - v(pd)/{vdd}))*max(0, min(1, (v(vdd) - v(iref))/0.1))
* power-down held low
Vpd pd 0 0

* code 32, search low
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0
Vsearch search 0 0

Xdut inp inn outp outn d0 d1 d2 d3 d4 d5 search pd iref vdd 0 preamp

* slicer on its own supply so that its current stays out of the power figure
Xload outp outn vload 0 slicer_load
