stage2 ac response, node capacitance and operating point

* The stage2 devices are probed by name, which the extracted stage2 does not
* keep, so this deck runs with --schematic.
.include ../../cells/bias.spice
.include ../../cells/stage2.spice
.include ../slicer_load.spice

* input common mode that stage1 delivers at each corner, from stage1_ac on the extracted core
.param vcm = {vdd < 1.17 ? 0.63 : vdd < 1.23 ? 0.75 : 0.87}

* supplies
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vddb vddb 0 {vdd}

* nb2 from the bias block on the reference, 50 uA at 27 C
* Only nb2 is loaded, and nb1 rises to vddb with no consumer on it.
Bref vddb iref i=50u*(temper+273.15)/300.15
* power-down held low
Vpd pd 0 0
Xbias iref pd nb1 pb1 nb2 nbd vsw vnw vpw hr vddb 0 bias

* stage1 stand-in, 125 ohm a side
Vcm cm 0 {vcm}
Vinp drivep cm dc 0 ac 0.5
Vinn driven cm dc 0 ac -0.5
XRsourcep drivep sensep 0 rppd w=4u l=1.656u
XRsourcen driven sensen 0 rppd w=4u l=1.656u
Vsensep sensep midp 0
Vsensen sensen midn 0

Xdut midp midn outp outn nb2 vpw hr vdd 0 stage2
Xwell vpw vdd 0 isolbox w=14.8u l=36.9u
Xload outp outn vdds 0 slicer_load

* test current into the outputs, off until the output capacitance is taken
Itestp 0 outp dc 0 ac 0
Itestn 0 outn dc 0 ac 0

.save v(cm) v(midp) v(midn) v(outp) v(outn) i(Vsensep) i(Vdd)
.save @n.xdut.xminp.nsg13_lv_nmos[vds] @n.xdut.xminp.nsg13_lv_nmos[vdss]
.save @n.xdut.xminn.nsg13_lv_nmos[vds] @n.xdut.xminn.nsg13_lv_nmos[vdss]
.save @n.xdut.xmtailp.nsg13_lv_nmos[vds] @n.xdut.xmtailp.nsg13_lv_nmos[vdss]
.save @n.xdut.xmtailn.nsg13_lv_nmos[vds] @n.xdut.xmtailn.nsg13_lv_nmos[vdss]

.control
op
let idd = -i(Vdd)*1e3
let vin = v(cm)
let vout = (v(outp)+v(outn))/2
echo "idd_ma = $&idd"
echo "vin_cm_v = $&vin"
echo "vout_cm_v = $&vout"

* saturation margins at the corner's input common mode
let sat_inp = (@n.xdut.xminp.nsg13_lv_nmos[vds]-@n.xdut.xminp.nsg13_lv_nmos[vdss])*1e3
let sat_inn = (@n.xdut.xminn.nsg13_lv_nmos[vds]-@n.xdut.xminn.nsg13_lv_nmos[vdss])*1e3
let sat_tailp = (@n.xdut.xmtailp.nsg13_lv_nmos[vds]-@n.xdut.xmtailp.nsg13_lv_nmos[vdss])*1e3
let sat_tailn = (@n.xdut.xmtailn.nsg13_lv_nmos[vds]-@n.xdut.xmtailn.nsg13_lv_nmos[vdss])*1e3
echo "sat_inp_mv = $&sat_inp"
echo "sat_inn_mv = $&sat_inn"
echo "sat_tailp_mv = $&sat_tailp"
echo "sat_tailn_mv = $&sat_tailn"

* smallest margin over the common-mode span, 20 mV either side
let low = v(cm)-0.02
let high = v(cm)+0.02
dc Vcm $&low $&high 0.01
let margin_inp = @n.xdut.xminp.nsg13_lv_nmos[vds]-@n.xdut.xminp.nsg13_lv_nmos[vdss]
let margin_inn = @n.xdut.xminn.nsg13_lv_nmos[vds]-@n.xdut.xminn.nsg13_lv_nmos[vdss]
let margin_tailp = @n.xdut.xmtailp.nsg13_lv_nmos[vds]-@n.xdut.xmtailp.nsg13_lv_nmos[vdss]
let margin_tailn = @n.xdut.xmtailn.nsg13_lv_nmos[vds]-@n.xdut.xmtailn.nsg13_lv_nmos[vdss]
let margins = vector(4)
let margins[0] = minimum(margin_inp)
let margins[1] = minimum(margin_inn)
let margins[2] = minimum(margin_tailp)
let margins[3] = minimum(margin_tailn)
let worst = minimum(margins)*1e3
echo "sat_span_min_mv = $&worst"

ac dec 40 10meg 30g
let gain = db(v(outp)-v(outn))
let gate = db((v(outp)-v(outn))/(v(midp)-v(midn)))
meas ac gain_db find gain at=100meg
meas ac gate_db find gate at=100meg
meas ac gain_max_db max gain
let corner = gain_db-3
let gate_corner = gate_db-3
meas ac bw_hz when gain=corner fall=1
meas ac bw_gate_hz when gate=gate_corner fall=1
let cin = imag(i(Vsensep)/v(midp))/(2*pi*frequency)*1e15
meas ac cin_ff find cin at=1g
let peaking = gain_max_db-gain_db
let bw_ghz = bw_hz/1e9
let bw_gate_ghz = bw_gate_hz/1e9
echo "bw_ghz = $&bw_ghz"
echo "bw_gate_ghz = $&bw_gate_ghz"
echo "peaking_db = $&peaking"

* output node capacitance, gates held at AC ground through the 125 ohm stand-in
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0
alter @Itestp[acmag] = 0.5
alter @Itestn[acmag] = -0.5
ac lin 1 1g 1g
let cout = imag(0.5/v(outp))/(2*pi*frequency)*1e15
echo "cout_ff = $&cout"
.endc
.end
