Noise band short of 5 GHz
=========================

What failed
-----------

The noise bench swept .noise from 10 MHz to 5 GHz by decades, 50 points a decade. ngspice stops a decade sweep on its last point at or below the stop frequency, which from 10 MHz is 4.79 GHz, so the integrated noise left out the band from 4.79 to 5 GHz. On a 1 kohm resistor the same sweep gave 281.4 uVrms against 287.6 uVrms for the whole band.

Cause
-----

5 GHz is not a whole number of steps of 1/50 decade above 10 MHz. The stop frequency of a decade sweep is only an upper bound.

Fix
---

The bench sweeps linearly in 10 MHz steps (500 points), which puts a point on both ends of the band. The figures rose by about half a percent, from 194.25 and 218.42 uVrms (the CI run at commit 36cca66) to 195.34 and 219.78 uVrms at 27 and 105 C (``signoff sim signoff/flurx.toml noise --corner typical`` on the fixed deck), and the run takes about 2 s of CPU.
