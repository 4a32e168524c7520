* stage1: degenerated NMOS pair into PMOS active-inductor loads
.subckt stage1 inp inn midp midn nb1 nbd pb1 vnw vdd vss

* input pair
XMpairp midn inp srcp vss sg13_lv_nmos w=160u l=0.13u ng=32 $ 9 uA/um at typical, 5 um fingers as the replica
XMpairn midp inn srcn vss sg13_lv_nmos w=160u l=0.13u ng=32 $ as XMpairp

* degeneration
XRdeg srcp srcn vss rppd w=40u l=0.5u $ about 4 ohm, stage1 near +2.5 dB, the gain that stage2 cannot give at fast

* split tails
XMtailp srcp tailgate vss vss sg13_lv_nmos w=400u l=0.3u ng=80 $ 1.45 mA a side at typical, 3.6 uA/um keeps vdss near 0.12 V
XMtailn srcn tailgate vss vss sg13_lv_nmos w=400u l=0.3u ng=80 $ as XMtailp

* The nb1 line current sets the tail gate through a replica at one eighth,
* whose tail sits at the real tail's drain voltage, because L 0.3 um tails
* follow their drain and the tail node moves with the input common mode.
* XRshift lifts the replica's drain above the tail gate, so that the
* replica pair stays saturated at fast, where the tail gate is below the
* tail node. The shift current is sunk from the DAC's nbd line and not by a
* diode on the tail gate. The tail gate falls by about 2 mV for 50 mV more
* input common mode, a diode would then take less, and the difference would
* reach the replica and, eight times over, the tails.
XMreplicap nb1 inp replica vss sg13_lv_nmos w=10u l=0.13u ng=2 $ an eighth of a pair side, split over both inputs
XMreplican nb1 inn replica vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as XMreplicap
XMreplicatail replica tailgate vss vss sg13_lv_nmos w=50u l=0.3u ng=10 $ an eighth of a tail
XRshift nb1 tailgate vss rppd w=1u l=26u $ about 6.8 kohm, 0.25 V at 36 uA, low so that the tail gate charges within 10 ns at -20 C
XMshift tailgate nbd vss vss sg13_lv_nmos w=5u l=0.65u ng=1 $ 41 uA at typical; sized to the current of the diode it replaced, so the tails stay within 0.4 % at every corner, in a 5 um finger of the tail rows
XMstart nb1 tailgate tailgate vnw sg13_lv_pmos w=4.2u l=0.3u ng=1 $ charges the tail gate while XMshift already sinks at power-up and wake-up, off once the shift is below its threshold; a bleed finger, L 0.3 um for less leakage at fast

* active inductors on the well bias
XMindn midn gaten vdd vnw sg13_lv_pmos w=180u l=0.13u ng=30 $ 3.2 uA/um at slow, fT against midp's load
XMindp midp gatep vdd vnw sg13_lv_pmos w=180u l=0.13u ng=30 $ as XMindn

* gate resistors
XRgaten gaten midn vss rppd w=1u l=1.2u $ about 340 ohm, peaking placed against stage2's output pole on the extracted core, under 0.8 dB at ff with wcs passives
XRgatep gatep midp vss rppd w=1u l=1.2u $ as XRgaten

* bleeds
XMbleedn midn pb1 vdd vnw sg13_lv_pmos w=50.4u l=0.13u ng=12 $ 0.96 mA at typical, 4.2 um fingers at 19 uA/um as the pb1 diode, dense to keep midp's load small
XMbleedp midp pb1 vdd vnw sg13_lv_pmos w=50.4u l=0.13u ng=12 $ as XMbleedn

.ends stage1
