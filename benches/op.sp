flurx op: saturation margin at 0.75 and 0.85 V input common mode
.include fixture.spice

Vcm cm 0 0.75
Rsp cm inp 50
Rsn cm inn 50

* The extracted core's shorted dummies are left out without an exclusion,
* because their drain, gate and source share vss (vgs is dumped for that).
* saturation exclude: n.xdut.xdac.xmsn[0-4].*  off steering switches at code 32, no current
* saturation exclude: n.xdut.xdac.xmsp5.*  off steering switch at code 32, no current
* saturation exclude: n.xdut.xdac.xmsph.*  search cell switch, off while search is low
* saturation exclude: n.xdut.xstage2.xmstart.*  start-up device, off once the tail gates have settled
* saturation exclude: n.xdut.xdac.xm[np][ab]*  static CMOS switch drivers, no bias current
* saturation exclude: n.xload.*  the slicer load belongs to the bench, and its clock tail is a switch held on

.control
set altshow
op
show all : ids vds vdss vgs > op_cm075.txt
alter vcm dc=0.85
op
show all : ids vds vdss vgs > op_cm085.txt
.endc

* Tail currents at both common modes, scaled to the 50 uA reference of 27 C.
* flurx.post adds up every device of the subcircuit on the tail's drain, gate
* and source nets, because the extracted core has no device named XMtailp.
* tail current: stage1_tail_ma xdut.xstage1 stage1 srcp tailgate vss
* tail current: stage2_tail_ma xdut.xstage2 stage2 tailp tailgate vss
* tail reference: xdut.xbias.xmref 50e-6
.end
