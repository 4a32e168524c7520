stage2 distortion at 1 GHz, 150 mVppd at the gates
.include ../../cells/bias.spice
.include ../../cells/stage2.spice
.include ../slicer_load.spice

* input common mode that stage1 delivers at each corner, from stage1_ac on the extracted core
.param vcm = {vdd < 1.17 ? 0.63 : vdd < 1.23 ? 0.75 : 0.87}

* supplies
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vddb vddb 0 {vdd}

* nb2 and vpw from the bias block on the reference, 50 uA at 27 C
Bref vddb iref i=50u*(temper+273.15)/300.15
* power-down held low
Vpd pd 0 0
Xbias iref pd nb1 pb1 nb2 nbd vsw vnw vpw hr vddb 0 bias

* stage1 stand-in, 125 ohm a side
Vcm cm 0 {vcm}
Vinp drivep cm dc 0 ac 0.5 sin(0 37.5m 1g)
Vinn driven cm dc 0 ac -0.5 sin(0 -37.5m 1g)
XRsourcep drivep midp 0 rppd w=4u l=1.656u
XRsourcen driven midn 0 rppd w=4u l=1.656u

Xdut midp midn outp outn nb2 vpw hr vdd 0 stage2
Xwell vpw vdd 0 isolbox w=14.8u l=36.9u
Xload outp outn vdds 0 slicer_load

.save v(midp) v(midn) v(outp) v(outn) v(drivep) v(driven)

.control
* scale the drive so that the gates see 150 mVppd at 1 GHz
ac lin 1 1g 1g
let loss = abs((v(midp)-v(midn))/(v(drivep)-v(driven)))
let amplitude = 0.0375/loss
let negative = -amplitude
alter @Vinp[sin] = [ 0 $&amplitude 1g ]
alter @Vinn[sin] = [ 0 $&negative 1g ]

* 5 ns to settle, then 8 periods
tran 1p 13n 5n 1p
linearize v(outp) v(outn) v(midp) v(midn)
let last = length(time)-2
let t = time[0,last]
let out = v(outp)[0,last]-v(outn)[0,last]
let gate = v(midp)[0,last]-v(midn)[0,last]

* harmonics 1 to 9 over the whole record
let harmonic = vector(10)
let k = 1
while k < 10
let in_phase = mean(out*cos(2*pi*1g*k*t))
let quadrature = mean(out*sin(2*pi*1g*k*t))
let harmonic[k] = 2*sqrt(in_phase^2+quadrature^2)
let k = k+1
end
let power = 0
let k = 2
while k < 10
let power = power+harmonic[k]^2
let k = k+1
end
let thd = 20*log10(sqrt(power)/harmonic[1])
let hd3 = 20*log10(harmonic[3]/harmonic[1])
let gate_pp = (maximum(gate)-minimum(gate))*1e3
let out_pp = (maximum(out)-minimum(out))*1e3
echo "thd_db = $&thd"
echo "hd3_db = $&hd3"
echo "gate_mvppd = $&gate_pp"
echo "out_mvppd = $&out_pp"
.endc
.end
