flurx code step: output settling when the trim code crosses the MSB
.include ../../cells/preamp.spice
.include ../slicer_load.spice

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
* reference proportional to absolute temperature, 50 uA at 27 C
Bref vdd iref i=50u*(temper+273.15)/300.15
* power-down held low
Vpd pd 0 0

* inputs tied to the common mode through the sources, as in the trim
Vcm cm 0 0.8
Rsp cm inp 50
Rsn cm inn 50

* code 31 to 32 at 5 ns and back at 25 ns, 100 ps edges
Vd5 d5 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
Vd4 d4 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})
Vd3 d3 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})
Vd2 d2 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})
Vd1 d1 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})
Vd0 d0 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})
Vsearch search 0 0

Xdut inp inn outp outn d0 d1 d2 d3 d4 d5 search pd iref vdd 0 preamp
Xload outp outn vload 0 slicer_load

.control
set wr_singlescale
set wr_vecnames
tran 5p 45n
wrdata code_step.dat v(outp) v(outn)
.endc
.end
