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
* saturation exclude: n.xdut.xbias.xmc[dh].*  headroom comparator pair, steered to one side where hr is far from its target
* saturation exclude: n.xdut.xbias.xmdn.*  comparator diode, nearly off where hr is far below its target
* saturation exclude: n.xdut.xbias.xmmir.*  comparator output, in triode where hr is far above its target
* saturation exclude: n.xdut.xbias.xmsrc.*  comparator output, in triode where hr is far below its target
* saturation exclude: n.xdut.xbias.xmf.*  p-well follower, off where vpw is held at vss
* saturation exclude: n.xdut.xbias.xmoff.*  p-well pull-down, in triode at vss
* saturation exclude: n.xdut.xbias.xmfs.*  follower bias, in triode where vpw is held at vss
* saturation exclude: n.xdut.xbias.xmclamp.*  p-well clamp, off below its level
* saturation exclude: n.xdut.xbias.xmwn.*  n-well sink, off where stage2 has headroom
* saturation exclude: n.xdut.xbias.xmwell.*  n-well clamp, off below its level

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
* supply current is its sink's, because the pull-up, the clamp and the
* wells' junctions all end there. Each well's current is what its line
* leaves for the junctions of the devices in that well.
.control
foreach level 0.75 0.85
  alter vcm dc=$level
  op
  let reference = @n.xdut.xbias.xmref.nsg13_lv_nmos[ids]
  let scale = 50u/reference
  let stage2 = @n.xdut.xstage2.xmtailp.nsg13_lv_nmos[ids] + @n.xdut.xstage2.xmtailn.nsg13_lv_nmos[ids]
  let lines = reference + @n.xdut.xbias.xmf.nsg13_lv_nmos[ids] + @n.xdut.xbias.xmwn.nsg13_lv_nmos[ids]
  foreach device xmpm xmp1 xmp2 xmpd xmpw xmdp xmpt xmct xmsrc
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
  let well = (@n.xdut.xbias.xmwn.nsg13_lv_nmos[ids] - pullup - abs(@n.xdut.xbias.xmwell.nsg13_lv_pmos[ids]))*1e6
  echo "vnw_current_ua = $&well"
  let well = (@n.xdut.xbias.xmf.nsg13_lv_nmos[ids] - @n.xdut.xbias.xmoff.nsg13_lv_nmos[ids] - @n.xdut.xbias.xmfs.nsg13_lv_nmos[ids] - @n.xdut.xbias.xmclamp.nsg13_lv_nmos[ids])*1e6
  echo "vpw_current_ua = $&well"
end
.endc
.end
