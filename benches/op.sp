flurx op: saturation margin at 0.75 and 0.85 V input common mode
.include fixture.spice

Vcm cm 0 0.75
Rsp cm inp 50
Rsn cm inn 50

* The extracted blocks' shorted dummies are left out without an exclusion,
* because their drain, gate and source share vss (vgs is dumped for that).
* The extracted DAC renumbers its devices, so its off switches and static
* drivers are left out while they carry no current, and every unit and on
* switch is still checked.
* saturation idle: n.xdut.xdac.*  off steering switches at code 32, the search cell with search low and the static switch drivers
* saturation idle: n.xdut.xstage1.*.nsg13_lv_pmos  the tail gate's start-up device, off once the tail gate has settled; the loads and bleeds carry current and are checked
* saturation exclude: n.xdut.xstage2.*.nsg13_lv_pmos  start-up device, stage2's only pmos, off once the tail gates have settled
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
* saturation idle: n.xdut.xbias.xmx*  power-down switches, off while pd is low
* saturation idle: n.xdut.xbias.xmpd[in].*  pd's static inverter
* saturation idle: n.xdut.xbias.xmpdd[np].*  the buffer on XCpm's bottom plate, static

.control
set altshow
op
show all : ids vds vdss vgs > op_cm075.txt
alter vcm dc=0.85
op
show all : ids vds vdss vgs > op_cm085.txt
.endc

* Well currents at both common modes. The n-well line's supply current is
* its sink's, because the pull-up, the clamp and the wells' junctions all
* end there. Each well's current is what its line leaves for the junctions
* of the devices in that well.
.control
foreach level 0.75 0.85
  alter vcm dc=$level
  op
  let pullup = (v(vdd) - v(xdut.vnw))/@n.xdut.xbias.xrwell.nr1[r_dc]
  let well = (@n.xdut.xbias.xmwn.nsg13_lv_nmos[ids] - pullup - abs(@n.xdut.xbias.xmwell.nsg13_lv_pmos[ids]))*1e6
  echo "vnw_current_ua = $&well"
  let well = (@n.xdut.xbias.xmf.nsg13_lv_nmos[ids] - @n.xdut.xbias.xmoff.nsg13_lv_nmos[ids] - @n.xdut.xbias.xmfs.nsg13_lv_nmos[ids] - @n.xdut.xbias.xmclamp.nsg13_lv_nmos[ids])*1e6
  echo "vpw_current_ua = $&well"
end
.endc
.end
