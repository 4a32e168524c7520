flurx pam4: 5 GBaud PRBS7 eye at the output
.include fixture.spice
.include pam4_stimulus.spice

* generated PAM4 source through 50 ohm a side
Xsource sp sn pam4_source
Rsp sp inp 50
Rsn sn inn 50

* KLU takes about a fifth off the run with every block extracted
.option klu

.control
save v(outp) v(outn)
* ngspice caps its step at the print step. 5 ps still gives the eye 40 points a
* symbol and moves eye_mv by about 0.1 mV against 1 ps, at under a third of the CPU.
tran 5p 28n
set wr_singlescale
set wr_vecnames
wrdata pam4.dat v(outp) v(outn)
.endc
.end
