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
* saturation exclude: n.xdut.xbias.xmc[dh].*  headroom comparator pair, steered to one side wherever hr is far from its target
* saturation exclude: n.xdut.xbias.xm[ug][gp].*  comparator output stage, at a rail wherever hr is far from its target
* saturation exclude: n.xdut.xbias.xmi[bp].*  comparator output's inverter, at a rail
* saturation exclude: n.xdut.xbias.xmsense.*  p-well pull-down, a switch held on or off
* saturation exclude: n.xdut.xbias.xmen.*  p-well pull-down enable, on once stage2's line is up
* saturation exclude: n.xdut.xbias.xmclamp.*  p-well clamp, off once the pull-down holds vpw low
* saturation exclude: n.xdut.xbias.xmws.*  n-well switch, held on or off
* saturation exclude: n.xdut.xbias.xmsinkw.*  n-well line sink, cut by its switch where stage2 has headroom
* saturation exclude: n.xdut.xbias.xmwell.*  n-well clamp, off below 0.45 V of forward bias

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
* from the supply current less every named consumer. The n-well line's
* supply current is its sink's, because the clamp, the pull-up and the
* wells' junctions all end there. The well currents are the junctions'
* forward currents, from each line's balance at its node.
.control
foreach level 0.75 0.85
  alter vcm dc=$level
  op
  let reference = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
  let scale = 50u/reference
  let stage2 = @n.xdut.xstage2.xmtailp.nsg13_lv_nmos[ids] + @n.xdut.xstage2.xmtailn.nsg13_lv_nmos[ids]
  let lines = reference + @n.xdut.xbias.xmsinkw.nsg13_lv_nmos[ids]
  foreach device xmpm xmp1 xmp2 xmpd xmpw xmdp xmpt xmct xmgp xmip xmpwu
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
  let pullup = (v(vdd) - v(xdut.vnw))/@n.xdut.xbias.xrwell.nr1[r_dc]
  let well = (@n.xdut.xbias.xmsinkw.nsg13_lv_nmos[ids] - pullup - abs(@n.xdut.xbias.xmwell.nsg13_lv_pmos[ids]))*1e6
  echo "vnw_current_ua = $&well"
  let well = (abs(@n.xdut.xbias.xmpwu.nsg13_lv_pmos[ids]) - @n.xdut.xbias.xmclamp.nsg13_lv_nmos[ids] - @n.xdut.xbias.xmen.nsg13_lv_nmos[ids])*1e6
  echo "vpw_current_ua = $&well"
end
.endc
.end
