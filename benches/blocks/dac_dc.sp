trim DAC output currents against code, midp and midn held

* The DAC devices are probed by name, which the extracted DAC does not keep,
* so this deck runs with --schematic.

.include ../../cells/bias.spice
.include ../../cells/trim_dac.spice

VDD vdd 0 {vdd}
BREF vdd iref i=50u*(temper+273.15)/300.15
* power-down held low
Vpd pd 0 0
XBIAS iref pd nb1 pb1 nb2 nbd vsw vnw vpw hr vdd 0 bias
* headroom input held high, so the well lines sit off; the DAC does not use them
VHR hr 0 0.35

VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
VSEARCH search 0 0
XDAC d0 d1 d2 d3 d4 d5 search midp midn nbd vsw vdd 0 trim_dac
VMIDP midp 0 dc 0.58 ac 0
VMIDN midn 0 dc 0.58 ac 0

.control
op
let top = v(vdd)
set high = $&top

* figures end in lo at 0.58 V and in hi at 0.93 V
set tag = lo
foreach level 0.58 0.93
  let mid = $level
  set satmin = 1e3
  alter vmidp dc = mid
  alter vmidn dc = mid

  * codes that bracket the six carry steps, search low
  foreach code 0 1 2 3 4 7 8 15 16 31 32 63
    let rest = $code
    foreach k 0 1 2 3 4 5
      let half = floor(rest/2)
      let bit = (rest - 2*half)*$high
      alter vd$k dc = bit
      let rest = half
    end
    op
    let idiff = (i(vmidp) - i(vmidn))*1e6
    set idiff_$code = $&idiff

    * unit sources and both sides of every steering pair
    foreach dev xmu0 xmu1 xmu2 xmu3 xmu4 xmu5 xmuh xmsp0 xmsn0 xmsp1 xmsn1 xmsp2 xmsn2 xmsp3 xmsn3 xmsp4 xmsn4 xmsp5 xmsn5 xmsph xmsnh
      let margin = (@n.xdac.{$dev}.nsg13_lv_nmos[vds] - @n.xdac.{$dev}.nsg13_lv_nmos[vdss])*1e3
      if margin < $satmin
        set satmin = $&margin
        set satdev = $dev
      end
    end
  end

  * search cell at code 32
  foreach k 0 1 2 3 4
    alter vd$k dc = 0
  end
  let on = $high
  alter vsearch dc = on
  op
  let idiff = (i(vmidp) - i(vmidn))*1e6
  set idiff_search = $&idiff
  alter vsearch dc = 0

  * one code step moves one unit from midp to midn, so an LSB is two units
  let unit = ($idiff_63 - $idiff_0)/126
  let lsb = 2*unit
  echo "unit_ua_$tag = $&unit"
  echo "full_scale_high_ua_$tag = $idiff_63"
  echo "full_scale_low_ua_$tag = $idiff_0"
  let step = $idiff_1 - $idiff_0
  let dnl = step/lsb - 1
  echo "carry1_ua_$tag = $&step"
  echo "carry1_dnl_lsb_$tag = $&dnl"
  let step = $idiff_2 - $idiff_1
  let dnl = step/lsb - 1
  echo "carry2_ua_$tag = $&step"
  echo "carry2_dnl_lsb_$tag = $&dnl"
  let step = $idiff_4 - $idiff_3
  let dnl = step/lsb - 1
  echo "carry4_ua_$tag = $&step"
  echo "carry4_dnl_lsb_$tag = $&dnl"
  let step = $idiff_8 - $idiff_7
  let dnl = step/lsb - 1
  echo "carry8_ua_$tag = $&step"
  echo "carry8_dnl_lsb_$tag = $&dnl"
  let step = $idiff_16 - $idiff_15
  let dnl = step/lsb - 1
  echo "carry16_ua_$tag = $&step"
  echo "carry16_dnl_lsb_$tag = $&dnl"
  let step = $idiff_32 - $idiff_31
  let dnl = step/lsb - 1
  echo "carry32_ua_$tag = $&step"
  echo "carry32_dnl_lsb_$tag = $&dnl"
  let step = ($idiff_32 - $idiff_search)/lsb
  echo "search_step_lsb_$tag = $&step"
  echo "sat_min_mv_$tag = $satmin"
  echo "tightest device at $tag $satdev"
  set tag = hi
end

* capacitance that the DAC adds to each node, at 0.58 V and both end codes
alter vmidp dc = 0.58
alter vmidn dc = 0.58
set capmax = 0
foreach code 0 63
  let bit = $high*$code/63
  foreach k 0 1 2 3 4 5
    alter vd$k dc = bit
  end
  foreach node vmidp vmidn
    alter $node ac = 1
    ac lin 1 1g 1g
    let cap = -imag(i($node))/(2*pi*1e9)*1e15
    if cap > $capmax
      set capmax = $&cap
    end
    alter $node ac = 0
  end
end
echo "node_cap_ff = $capmax"
.endc
.end
