flurx stage2_op: saturation of the drawn second stage with its bias, first stage and load, at 0.75 and 0.85 V input common mode
.include ../cells/bias.spice
.include ../cells/stage1.spice
.include ../cells/trim_dac.spice
.include slicer_load.spice

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
* reference proportional to absolute temperature, 50 uA at 27 C
Bref vdd iref i=50u*(temper+273.15)/300.15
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

Vcm cm 0 0.75
Rsp cm inp 50
Rsn cm inn 50

Xbias iref pd nb1 pb1 nb2 nbd vsw vnw vpw hr vdd 0 bias
Xstage1 inp inn midp midn nb1 nbd pb1 vnw vdd 0 stage1
Xdac d0 d1 d2 d3 d4 d5 search midp midn nbd vsw vdd 0 trim_dac
Xstage2 midp midn outp outn nb2 vpw hr vdd 0 stage2
* the p-well's junctions, which the extraction leaves out
Xwell_stage2 vpw vdd 0 isolbox w=14.8u l=36.9u
Xload outp outn vload 0 slicer_load

* The margin is taken over stage2 alone, one extracted finger at a time
* (n.xstage2.x12.nsg13_lv_nmos). The start-up device is the block's only
* pmos and is off once the tail gate has settled.
* saturation cell: n.xstage2.*  the drawn second stage
* saturation exclude: n.xstage2.*.nsg13_lv_pmos  start-up device, off once the tail gate has settled
* saturation exclude: n.xbias.*  bias block, outside stage2; the whole-amplifier op bench holds it
* saturation exclude: n.xstage1.*  first stage, outside stage2; signoff/core.toml holds it
* saturation exclude: n.xdac.*  trim DAC, outside stage2; the whole-amplifier op bench holds it
* saturation exclude: n.xload.*  the slicer load belongs to the bench, and its clock tail is a switch held on

.control
set altshow
op
show all : ids vds vdss vgs > op_cm075.txt
alter vcm dc=0.85
op
show all : ids vds vdss vgs > op_cm085.txt
.endc
.end
