bias lines into their consumers, operating point and power-up

.include ../../cells/bias.spice
.include ../../cells/trim_dac.spice

* supply and reference ramp together from zero
VDD vdd 0 dc {vdd} pwl(0 0 1n {vdd})
VRAMP ramp 0 dc 1 pwl(0 0 1n 1)
BREF vdd iref i=50u*(temper+273.15)/300.15*v(ramp)

XBIAS iref nb1 pb1 nb2 nbd vsw vnw vdd 0 bias

* Each consumer is the kit device of the planned size at its line's finger
* width, with its drain held near the level it sees in its stage.
XT1P tail1 nb1 0 0 sg13_lv_nmos w=225u l=0.3u ng=45
XT1N tail1 nb1 0 0 sg13_lv_nmos w=225u l=0.3u ng=45
VTAIL1 tail1 0 dc 0.25 pwl(0 0 1n 0.25)

XB1P bleed pb1 vdd vdd sg13_lv_pmos w=180u l=0.13u ng=36
XB1N bleed pb1 vdd vdd sg13_lv_pmos w=180u l=0.13u ng=36
VBLEED bleed 0 dc 0.6 pwl(0 0 1n 0.6)

XT2P tail2 nb2 0 0 sg13_lv_nmos w=400u l=0.3u ng=80
XT2N tail2 nb2 0 0 sg13_lv_nmos w=400u l=0.3u ng=80
VTAIL2 tail2 0 dc 0.12 pwl(0 0 1n 0.12)

* the trim DAC on nbd and vsw at code 32, outputs at stage1's slow level
XDAC zero zero zero zero zero one zero mid mid nbd vsw vdd 0 trim_dac
VZERO zero 0 0
VONE one 0 dc {vdd} pwl(0 0 1n {vdd})
VMID mid 0 dc 0.6 pwl(0 0 1n 0.6)

.control
op

* line and consumer currents
let line = @n.xbias.xmd1.nsg13_lv_nmos[ids]*1e6
echo "nb1_ua = $&line"
let line = @n.xbias.xmdp.nsg13_lv_pmos[ids]*1e6
echo "pb1_ua = $&line"
let line = @n.xbias.xmd2.nsg13_lv_nmos[ids]*1e6
echo "nb2_ua = $&line"
let line = @n.xbias.xmdd.nsg13_lv_nmos[ids]*1e6
echo "nbd_ua = $&line"
let line = @n.xbias.xmrw.nsg13_lv_nmos[ids]*1e6
echo "vsw_ua = $&line"
let level = v(vsw)
echo "vsw_v = $&level"
let level = v(xdac.x5)
echo "dac_source_v = $&level"

* supply of the block, reference included
let supply = 50
foreach dev xmpm xmp1 xmp2 xmpd xmpw xmdp
  let supply = supply + @n.xbias.{$dev}.nsg13_lv_pmos[ids]*1e6
end
echo "supply_ua = $&supply"

* saturation margin of every device in the block
set unit = _mv
set satmin = 1e3
foreach dev xmref xmsinkm xmsinkp xmd1 xmd2 xmdd xmrw
  let margin = (@n.xbias.{$dev}.nsg13_lv_nmos[vds] - @n.xbias.{$dev}.nsg13_lv_nmos[vdss])*1e3
  echo "sat_$dev$unit = $&margin"
  if margin < $satmin
    set satmin = $&margin
  end
end
foreach dev xmpm xmp1 xmp2 xmpd xmpw xmdp
  let margin = (@n.xbias.{$dev}.nsg13_lv_pmos[vds] - @n.xbias.{$dev}.nsg13_lv_pmos[vdss])*1e3
  echo "sat_$dev$unit = $&margin"
  if margin < $satmin
    set satmin = $&margin
  end
end
echo "sat_min_mv = $satmin"

* consumer currents with each drain at its line, where the mirror ratio holds
let level = v(nb1)
alter vtail1 dc = level
let level = v(pb1)
alter vbleed dc = level
let level = v(nb2)
alter vtail2 dc = level
op
let load = @n.xt1p.nsg13_lv_nmos[ids]*1e3
echo "nb1_load_ma = $&load"
let load = @n.xb1p.nsg13_lv_pmos[ids]*1e3
echo "pb1_load_ma = $&load"
let load = @n.xt2p.nsg13_lv_nmos[ids]*1e3
echo "nb2_load_ma = $&load"

* power-up, last exit from a 1 % band around the operating point
tran 10p 40n 0 10p uic
set unit = _settle_ns
let step = vector(length(time))
foreach node nb1 pb1 nb2 nbd vsw
  let trace = v($node)
  let final = op1.$node
  let outside = abs(trace/final - 1) gt 0.01
  let last = vecmax(outside*step)
  let settle = time[last + 1]*1e9
  echo "$node$unit = $&settle"
end
.endc
.end
