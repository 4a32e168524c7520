Power-up settling with the DAC extracted
========================================

What failed
-----------

With the trim DAC drawn and extracted, ``signoff run signoff/flurx.toml`` at commit 5f6fac5 missed the settling row at slow_bcs and -20 C: 23.4 ns against 20 ns, with vsw the last node into its 5 mV band. Slow at -20 C gave 20.6 ns. The same corner had 19.1 ns with the DAC on its schematic.

Cause
-----

The powerup bench holds code 32, so d5 rises with the supply and bit 5's second inverter must lift t5, the gate of XMsn5's 32 fingers and its track across the steering band, to vsw. The inverters were all of minimum size, with a 0.3 um pmos. At ss and -20 C that pmos has about 0.2 V of overdrive from vsw, and as t5 nears vsw it enters triode, so t5 crept up with a time constant of several nanoseconds: it was still 153 mV low at 20 ns. Its charging current comes from vsw, which sits on about 4 kohm (XMrw and XRw), so vsw sagged with it, and midn and the outputs followed through bit 5's steering source. The extracted gate track and the per-finger gates added to t5's load, which the schematic had underestimated.

Fix
---

The pmos of bit 4's and bit 5's inverters went to 1.2 um (four times the minimum). On the netlist of the failing run, edited and rerun in ngspice, twice the minimum settled vsw at about 18 ns and four times at about 17 ns. The drawing raises the drivers' vsw bar and n-well by the extra width, and the DAC still signs off in ``signoff run signoff/trim_dac.toml``. ``signoff sim signoff/flurx.toml powerup --corner slow_bcs`` at commit 56da814 gives 17.1 ns at -20 C and 16.2 ns at 105 C.
