* Trim bench around the preamplifier, its pins moved by alter between operating points
Vdd vdd 0 dc {vdd}
* The reference is the lane's branch of the chip's bias generator, as in
* fixture.spice: 50 uA at 27 C and proportional to absolute temperature, off
* while pd is high, and unable to lift iref above vdd.
Bref vdd iref i=50u*(temper+273.15)/300.15*max(0, min(1, 1 - v(pd)/{vdd}))*max(0, min(1, (v(vdd) - v(iref))/0.1))
* power-down low; the pd cycle bench gives this source a pwl
Vpd pd 0 dc 0

* both inputs at the common mode, half of the gain step on each side; the ac
* magnitudes give the source to pin ratio at 1 GHz for the THD at the trimmed code
Vcm cm 0 dc 0.8
Vstepp srcp cm dc 0 ac 0.5
Vstepn srcn cm dc 0 ac -0.5
Rsourcep srcp inp 50
Rsourcen srcn inn 50

* code and search pins
Vd0 d0 0 dc 0
Vd1 d1 0 dc 0
Vd2 d2 0 dc 0
Vd3 d3 0 dc 0
Vd4 d4 0 dc 0
Vd5 d5 0 dc 0
Vsearch search 0 dc 0

Xdut inp inn outp outn d0 d1 d2 d3 d4 d5 search pd iref vdd 0 preamp

* The path is found through sourcepath, which the trim bench sets to the project root.
.include benches/slicer_load.spice
Xload outp outn vdd 0 slicer_load

.option reltol=1e-4 method=gear klu
