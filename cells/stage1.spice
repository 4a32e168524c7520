* stage1: degenerated NMOS pair into PMOS active-inductor loads
.subckt stage1 inp inn midp midn nb1 pb1 vnw vdd vss

* input pair, 9 uA/um at typical
XMpairp midn inp srcp vss sg13_lv_nmos w=160u l=0.13u ng=32
XMpairn midp inn srcn vss sg13_lv_nmos w=160u l=0.13u ng=32

* degeneration, about 10 ohm with contacts
XRdeg srcp srcn vss rppd w=32u l=0.5u

* split tails, 1.45 mA a side at typical, 3.6 uA/um for a low vdss
XMtailp srcp tailgate vss vss sg13_lv_nmos w=400u l=0.3u ng=80
XMtailn srcn tailgate vss vss sg13_lv_nmos w=400u l=0.3u ng=80

* The nb1 line current sets the tail gate through a replica at one eighth,
* whose tail sits at the real tail's drain voltage, because L 0.3 um tails
* follow their drain and the tail node moves with the input common mode.
* XRshift lifts the replica's drain above the tail gate, so that the
* replica pair stays saturated at fast, where the tail gate is below the
* tail node. XMdiode carries the shift current.
XMreplicap nb1 inp replica vss sg13_lv_nmos w=10u l=0.13u ng=2
XMreplican nb1 inn replica vss sg13_lv_nmos w=10u l=0.13u ng=2
XMreplicatail replica tailgate vss vss sg13_lv_nmos w=50u l=0.3u ng=10
XRshift nb1 tailgate vss rppd w=1u l=52u                  $ about 13.6 kohm, 0.25 V at 18 uA
XMstart nb1 tailgate tailgate vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ conducts only while nb1 is far above the tail gate at power-up
XMdiode tailgate tailgate vss vss sg13_lv_nmos w=5u l=0.3u ng=1 $ a tenth of the replica tail

* active inductors on the well bias
XMindn midn gaten vdd vnw sg13_lv_pmos w=180u l=0.13u ng=30
XMindp midp gatep vdd vnw sg13_lv_pmos w=180u l=0.13u ng=30

* gate resistors, about 300 ohm, peaking placed against stage2's output pole
XRgaten gaten midn vss rppd w=1u l=1.25u
XRgatep gatep midp vss rppd w=1u l=1.25u

* bleeds, L 0.13 um at 5 uA/um in 4.2 um fingers as the pb1 diode
XMbleedn midn pb1 vdd vnw sg13_lv_pmos w=96.6u l=0.13u ng=23
XMbleedp midp pb1 vdd vnw sg13_lv_pmos w=96.6u l=0.13u ng=23

.ends stage1
