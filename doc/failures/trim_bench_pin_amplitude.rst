Trim bench's THD input short of 150 mVppd at slow_bcs
=====================================================

What failed
-----------

When signoff's trim bench took over the THD at the trimmed code (flurx.thd_trim_bench), it ran at every corner for the dac_span row, slow_bcs included, where the THD at the trimmed code had run only at typical, slow and fast before. ``make check`` at commit ef2cfdb failed at slow_bcs: the bench stopped with "input pins swing 142.3 mVppd, 150 mVppd wanted", so dac_span had no value there and ``signoff run signoff/flurx.toml`` ended SIGNOFF FAIL.

Cause
-----

The bench drove a fixed 75 mV from each 50 ohm source and allowed the pins 5 percent. The rppd termination moves with the passive corner, so the divider to the pins is not one half: with bcs passives at ss it gave 142.3 mVppd. The thd deck had been mended for the same cause (the note "THD input short of 150 mVppd at fast"), and the trim bench had kept the fixed source.

Fix
---

The trim circuit's input sources carry ac magnitudes of 0.5 and -0.5. After the trim, at the trimmed code, the bench runs a 1 GHz ac point, takes the ratio from the sources to the pins, and sets each source to 37.5 mV divided by that ratio, as the thd deck does. The pins of the transient must then agree within 2 percent. The worst THD at the trimmed code moved from -30.8 to -31.4 dB at slow and from -36.4 to -35.5 dB at fast (``make check`` at commit 56da814 against ``bash .ci/run`` at commit bb01ad1), as the fixed source had given the pins more than 150 mVppd with wcs passives and less with bcs passives; the thd deck's note measured 156 and 143 mVppd for the same source. Tests check the amplitude against a known ratio, a fake whose termination lowers the ratio, a fake whose transient misses the ac run's promise, and an ac run that gives no data row.

Runs
----

``signoff sim signoff/flurx.toml trim --corner slow_bcs --samples 0 -j 1``, with stage1, stage2 and the DAC extracted, on the tree committed as bb01ad1 (whose only later change before the commit was the wording of a comment line in the bench's output), gave 149.9 mVppd at the pins, THD -31.97 dB at code 31, and dac_span 31.97 mV.
