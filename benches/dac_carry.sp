flurx dac_carry: differential output current of the trim DAC at the codes around its six carries
.include ../cells/bias.spice
.include ../cells/trim_dac.spice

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

* midp and midn at 0.63 V, where the whole amplifier's op bench puts them at slow
VMIDP midp 0 0.63
VMIDN midn 0 0.63

* Each line is "code_current CODE AMPERES", the current that the DAC draws
* from midn less the current it draws from midp, for flurx.carry to read from
* run.log. Every op plot is destroyed after its line, because a failed op would
* otherwise leave the last code's current in place to be printed again.
.control
op
let top = v(vdd)
set high = $&top
foreach code 0 1 2 3 4 7 8 15 16 31 32 63
  let rest = $code
  foreach k 0 1 2 3 4 5
    let half = floor(rest/2)
    let bit = (rest - 2*half)*$high
    alter vd$k dc = bit
    let rest = half
  end
  op
  let idiff = i(vmidp) - i(vmidn)
  echo "code_current $code $&idiff"
  destroy all
end
.endc
.end
