flurx ac: gain, bandwidth and peaking
.include fixture.spice

* 1 mV differential from 50 ohm a side at 0.80 V common mode
* A row can move the common mode with at = {vcm = [...]}. signoff writes its
* own .param lines after the deck, and ngspice keeps the last one.
.param vcm = 0.8
Vcm cm 0 {vcm}
Vsp sp cm dc 0 ac 0.5m
Vsn sn cm dc 0 ac -0.5m
Rsp sp inp 50
Rsn sn inn 50

.control
ac dec 100 1e7 2e10

* gain from the input pins
let pins = db((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac gain_100m find pins at=1e8

* response from the sources, normalised at 100 MHz
let source = db((v(outp)-v(outn))/(v(sp)-v(sn)))
meas ac source_100m find source at=1e8
let relative = source - source_100m
meas ac peak max relative
meas ac bw when relative=-3 fall=last

let bw_g = bw/1e9
echo "gain_db = $&gain_100m"
echo "bw_ghz = $&bw_g"
echo "peaking_db = $&peak"
.endc
.end
