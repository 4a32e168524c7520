flurx thd: 1 GHz, 150 mVppd at the input pins
.include fixture.spice

* Each source swings about 75 mV in antiphase, which the 50 ohm sources and the
* termination halve to about 150 mVppd at the pins. The termination moves
* with the corner, so the amplitude is set from a 1 GHz ac run below.
Vsp sp 0 dc 0.8 ac 0.5 sin(0.8 75m 1g)
Vsn sn 0 dc 0.8 ac -0.5 sin(0.8 -75m 1g)
Rsp sp inp 50
Rsn sn inn 50

* KLU takes about a fifth off the run with every block extracted
.option klu

.control
ac lin 1 1g 1g
let ratio = abs(v(inp)-v(inn))
let amplitude = 0.0375/ratio
echo "pin_ratio = $&ratio"
alter @vsp[sin] = [ 0.8 $&amplitude 1e9 ]
let negative = -amplitude
alter @vsn[sin] = [ 0.8 $&negative 1e9 ]

save v(outp) v(outn) v(inp) v(inn) v(xdut.xstage2.tailp) v(xdut.xstage2.tailn)
* Steps of 4 ps move thd_db by 0.005 dB against 2 ps, at about half the CPU.
* 5 ns to settle, then the 4 periods that flurx.post reads; THD over them moved
* by 0.003 dB against the last 8 periods of a 13 ns run at fast_wcs and 1.14 V.
tran 4p 9n 0 4p
let pins = v(inp)-v(inn)
meas tran pin_max max pins from=5n to=9n
meas tran pin_min min pins from=5n to=9n
let pin_mvpp = (pin_max-pin_min)*1e3
echo "pin_mvpp = $&pin_mvpp"

* stage2 pair's smallest drain-source voltage over the last 4 periods, from
* its nodes, because the extracted stage2 renumbers its devices
let vdsp = v(outn) - v(xdut.xstage2.tailp)
let vdsn = v(outp) - v(xdut.xstage2.tailn)
meas tran low_p min vdsp from=5n to=9n
meas tran low_n min vdsn from=5n to=9n
let pair_vds_mv = min(low_p, low_n)*1e3
echo "pair_vds_mv = $&pair_vds_mv"
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(outp) v(outn)
.endc
.end
