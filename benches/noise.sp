flurx noise: input-referred noise, 10 MHz to 5 GHz
.include fixture.spice

Vcm cm 0 0.8
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50

.control
* gain from the input pins at 100 MHz
ac lin 1 1e8 1e8
let gain = abs((v(outp)-v(outn))/(v(inp)-v(inn)))
set gain_pins = $&gain

* A dec sweep from 10 MHz ends on its last point below 5 GHz (4.79 GHz at
* 50 a decade), so the band is swept linearly in 10 MHz steps instead.
noise v(outp,outn) Vsp lin 500 1e7 5e9
setplot noise2
let vn_in = onoise_total/$gain_pins*1e6
echo "vn_in_uvrms = $&vn_in"
.endc
.end
