flurx midp capacitance by device at the operating point
.include ../fixture.spice

* The stage1 devices are probed by name, which the extracted core does not
* keep, so this deck runs with --schematic.

* 0.75 V input common mode, where the slow bandwidth is smallest
Vcm cm 0 0.75
Rsp cm inp 50
Rsn cm inn 50

.control
op
set unit = _ff

* drains on midp: junction, gate overlap and intrinsic drain capacitance
let total = 0
let drain = (@n.xdut.xstage1.xmpairn.nsg13_lv_nmos[cjd] + @n.xdut.xstage1.xmpairn.nsg13_lv_nmos[cgdol] + abs(@n.xdut.xstage1.xmpairn.nsg13_lv_nmos[cdd]))*1e15
echo "pair_drain_ff = $&drain"
let total = total + drain
foreach device xmindp xmbleedp
  let drain = (@n.xdut.xstage1.{$device}.nsg13_lv_pmos[cjd] + @n.xdut.xstage1.{$device}.nsg13_lv_pmos[cgdol] + abs(@n.xdut.xstage1.{$device}.nsg13_lv_pmos[cdd]))*1e15
  echo "drain_$device$unit = $&drain"
  let total = total + drain
end

* DAC steering switches on midp
let dac = 0
foreach device xmsp0 xmsp1 xmsp2 xmsp3 xmsp4 xmsp5 xmsph
  let dac = dac + (@n.xdut.xdac.{$device}.nsg13_lv_nmos[cjd] + @n.xdut.xdac.{$device}.nsg13_lv_nmos[cgdol] + abs(@n.xdut.xdac.{$device}.nsg13_lv_nmos[cdd]))*1e15
end
echo "dac_switches_ff = $&dac"
let total = total + dac

* stage2 gate, without the Miller part of its overlap
let gate = (@n.xdut.xstage2.xminp.nsg13_lv_nmos[cgg] + @n.xdut.xstage2.xminp.nsg13_lv_nmos[cgsol])*1e15
let miller = @n.xdut.xstage2.xminp.nsg13_lv_nmos[cgdol]*1e15
echo "stage2_gate_ff = $&gate"
echo "stage2_overlap_cgd_ff = $&miller"
let total = total + gate

* route estimate, read from preamp.spice; the core's own wiring is only in the extraction
let wires = @c.xdut.cw_route_midp[capacitance]*1e15
echo "wires_ff = $&wires"
let total = total + wires
echo "static_total_ff = $&total"
let level = v(xdut.midp)
echo "midp_v = $&level"
.endc
.end
