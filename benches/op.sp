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
* saturation exclude: n.xdut.xbias.xmsense*  well sense devices, off in the cold and switches held on when hot
* saturation exclude: n.xdut.xbias.xmclamp.*  p-well clamp, off once the sense device holds vpw low
* saturation exclude: n.xdut.xbias.xmwell.*  well bias diode, pushed into triode at fast and hot to drop vnw's forward bias

.control
set altshow
op
show all : ids vds vdss vgs > op_cm075.txt
alter vcm dc=0.85
op
show all : ids vds vdss vgs > op_cm085.txt
.endc

* Tail currents at both common modes, scaled to the 50 uA reference of 27 C.
* The extracted core's devices are renumbered, so stage1's tails are found
* from the supply current less every named consumer, and its well current
* as the current of its diode less the two sinks below it. vpw's current is
* its pull-up's less the clamp's and the sense device's, which is what the
* stage2 pair's forward-biased junctions take.
.control
foreach level 0.75 0.85
  alter vcm dc=$level
  op
  let reference = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
  let scale = 50u/reference
  let stage2 = @n.xdut.xstage2.xmtailp.nsg13_lv_nmos[ids] + @n.xdut.xstage2.xmtailn.nsg13_lv_nmos[ids]
  let lines = reference
  foreach device xmpm xmp1 xmp2 xmpd xmpw xmdp xmwell
    let lines = lines + abs(@n.xdut.xbias.{$device}.nsg13_lv_pmos[ids])
  end
  let dac = 0
  foreach device xmu0 xmu1 xmu2 xmu3 xmu4 xmu5 xmuh
    let dac = dac + @n.xdut.xdac.{$device}.nsg13_lv_nmos[ids]
  end
  let stage1 = -i(vdd) - lines - stage2 - dac
  let tail = stage1/2*scale*1e3
  echo "stage1_tail_ma = $&tail"
  let tail = stage2/2*scale*1e3
  echo "stage2_tail_ma = $&tail"
  let well = (abs(@n.xdut.xbias.xmwell.nsg13_lv_pmos[ids]) - @n.xdut.xbias.xmsinkw.nsg13_lv_nmos[ids] - @n.xdut.xbias.xmsensew.nsg13_lv_nmos[ids])*1e9
  echo "well_current_na = $&well"
  let well = (abs(@n.xdut.xbias.xmpwu.nsg13_lv_pmos[ids]) - @n.xdut.xbias.xmclamp.nsg13_lv_nmos[ids] - @n.xdut.xbias.xmsense.nsg13_lv_nmos[ids])*1e6
  echo "vpw_current_ua = $&well"
end
.endc
.end
