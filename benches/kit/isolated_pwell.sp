kit check: gate-source voltage of the isolated p-well device with its well forward biased
Vdd vdd 0 {vdd}

* diode-connected at 10 uA/um, as the second stage's pair at slow
Iref vdd dref 20u
Xref dref dref 0 0 vdd isolated_pwell
Ifwd vdd dfwd 20u
Xfwd dfwd dfwd 0 pwfwd vdd isolated_pwell
Vpw pwfwd 0 0.3

.control
op
let vgs = v(dref)*1000
let vgs_fwd = v(dfwd)*1000
let shift = vgs - vgs_fwd
let well = -i(Vpw)*1e9
echo "vgs_mv = $&vgs"
echo "vgs_fwd_mv = $&vgs_fwd"
echo "shift_mv = $&shift"
echo "well_na = $&well"
.endc
.end
