bias lines into their consumers, operating point and power-up

.include ../../cells/bias.spice
.include ../../cells/stage1.spice
.include ../../cells/stage2.spice
.include ../../cells/trim_dac.spice

* supply, reference and input common mode ramp together from zero
VDD vdd 0 dc {vdd} pwl(0 0 1n {vdd})
VRAMP ramp 0 dc 1 pwl(0 0 1n 1)
BREF vdd iref i=50u*(temper+273.15)/300.15*v(ramp)
* power-down held low
Vpd pd 0 0
VCM cm 0 dc 0.8 pwl(0 0 1n 0.8)

* The zero-volt sources give the block's own supply, each stage's ground
* current and the well current of stage1's loads.
VBIAS vddb vdd 0
VSS1 ss1 0 0
VSS2 ss2 0 0
VDAC ssd 0 0
VWELL vnw well 0

* bias and the blocks that consume its lines
XBIAS iref pd nb1 pb1 nb2 nbd vsw vnw vpw hr vddb 0 bias
XSTAGE1 cm cm midp midn nb1 nbd pb1 well vdd ss1 stage1
XSTAGE2 midp midn outp outn nb2 vpw hr vdd ss2 stage2
XWELL_STAGE2 vpw vdd ss2 isolbox w=14.8u l=36.9u

* the trim DAC at code 32, search low
XDAC zero zero zero zero zero one zero midp midn nbd vsw vdd ssd trim_dac
VZERO zero 0 0
VONE one 0 dc {vdd} pwl(0 0 1n {vdd})

* The extracted core renumbers its devices, so the bleed current is read
* from a twin of one bleed. Its gate and well follow pb1 and vnw through
* buffers, so that it loads neither line, and its drain is set to midp.
EGATE twingate 0 pb1 0 1
EWELL twinwell 0 vnw 0 1
XTWIN twindrain twingate vdd twinwell sg13_lv_pmos w=50.4u l=0.13u ng=12
VTWIN twindrain 0 0.6

.control
op

* line currents
let line = abs(@n.xbias.xmp1.nsg13_lv_pmos[ids])*1e6
echo "nb1_ua = $&line"
let line = @n.xbias.xmsinkp.nsg13_lv_nmos[ids]*1e6
echo "pb1_ua = $&line"
let line = abs(@n.xbias.xmp2.nsg13_lv_pmos[ids])*1e6
echo "nb2_ua = $&line"
let line = abs(@n.xbias.xmpd.nsg13_lv_pmos[ids])*1e6
echo "nbd_ua = $&line"
let line = abs(@n.xbias.xmpw.nsg13_lv_pmos[ids])*1e6
echo "vsw_ua = $&line"
let line = @n.xbias.xmwn.nsg13_lv_nmos[ids]*1e6
echo "vnw_ua = $&line"
let line = @n.xbias.xmf.nsg13_lv_nmos[ids]*1e6
echo "vpw_ua = $&line"
let line = (abs(@n.xbias.xmct.nsg13_lv_pmos[ids]) + abs(@n.xbias.xmsrc.nsg13_lv_pmos[ids]) + abs(@n.xbias.xmpt.nsg13_lv_pmos[ids]))*1e6
echo "servo_ua = $&line"
let supply = (-i(vbias) + @n.xbias.xmref.nsg13_lv_nmos[ids])*1e6
echo "supply_ua = $&supply"

* line levels
let level = v(nb1)
echo "nb1_v = $&level"
let level = v(nb2)
echo "nb2_v = $&level"
let level = v(vnw)
echo "vnw_v = $&level"
let level = v(vpw)
echo "vpw_v = $&level"
let level = v(hr)
echo "hr_v = $&level"
let level = v(xbias.target)
echo "target_v = $&level"
let level = v(vsw)
echo "vsw_v = $&level"
let level = v(xdac.x5)
echo "dac_source_v = $&level"

* consumer currents, each stage's ground current less its line into the replica
let load = (i(vss1) - abs(@n.xbias.xmp1.nsg13_lv_pmos[ids]))/2*1e3
echo "stage1_tail_ma = $&load"
let load = (i(vss2) - abs(@n.xbias.xmp2.nsg13_lv_pmos[ids]))/2*1e3
echo "stage2_tail_ma = $&load"
let load = i(vdac)*1e3
echo "dac_ma = $&load"
let load = -i(vwell)*1e9
echo "well_out_na = $&load"

* saturation margin of every mirror and line device of the block; the
* servo's comparator and well drivers sit at a rail at one end of the corners
set unit = _mv
set satmin = 1e3
foreach device xmref xmsinkm xmsinkp xmdd xmrw
  let margin = (abs(@n.xbias.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xbias.{$device}.nsg13_lv_nmos[vdss]))*1e3
  echo "sat_$device$unit = $&margin"
  if margin < $satmin
    set satmin = $&margin
  end
end
foreach device xmpm xmp1 xmp2 xmpd xmpw xmdp xmpt xmct
  let margin = (abs(@n.xbias.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xbias.{$device}.nsg13_lv_pmos[vdss]))*1e3
  echo "sat_$device$unit = $&margin"
  if margin < $satmin
    set satmin = $&margin
  end
end
echo "sat_min_mv = $satmin"

* bleed current with the twin's drain at midp
let level = v(midp)
alter vtwin dc = level
op
let load = abs(@n.xtwin.nsg13_lv_pmos[ids])*1e3
echo "bleed_ma = $&load"

* power-up, last exit from a 1 % band around the operating point
tran 20p 40n 0 20p uic
set unit = _settle_ns
let step = vector(length(time))
foreach node nb1 pb1 nb2 nbd vsw vnw vpw
  let trace = v($node)
  let final = op1.$node
  let outside = abs(trace/final - 1) gt 0.01
  let last = vecmax(outside*step)
  let settle = time[last + 1]*1e9
  echo "$node$unit = $&settle"
end
.endc
.end
