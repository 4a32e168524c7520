* flurx bias lines, all mirrored from the 50 uA reference
.subckt bias iref nb1 pb1 nb2 nbd vsw vnw vpw hr vdd vss

* Every mirror is built from equal fingers, because an NMOS finger's current
* per um changes by tens of percent with its width in this kit. A consumer
* must use the same L and finger width as its line's diode, and scales ng.

* reference and sinks, 1 um fingers at 10 uA/um, L 2 um so that the line currents follow the reference within 2 %
XMref iref iref vss vss sg13_lv_nmos w=5u l=2u ng=5   $ 50 uA at 27 C
XMsinkm pm iref vss vss sg13_lv_nmos w=6u l=2u ng=6   $ 60 uA into the pmos master
XMsinkp pb1 iref vss vss sg13_lv_nmos w=8u l=2u ng=8  $ 80 uA, sets the bleeds' density and the pb1 charge rate

* pmos master, 1.43 um fingers at 7 uA/um, 60 uA so that pm settles fast
XMpm pm pm vdd vdd sg13_lv_pmos w=17.16u l=0.3u ng=6   $ 60 uA, low vsg leaves room above vsw
* The master gate is decoupled to vss, not to vdd. Otherwise pm rides up with
* the supply at power-up and every line starts about 1.5 ns late.
XCpm pm vss cap_cmim w=8u l=8u                        $ about 96 fF, near the point where pm holds its level

* line sources, about 10 uA a finger
XMp1 nb1 pm vdd vdd sg13_lv_pmos w=62.92u l=0.3u ng=22 $ 220 uA, one eighth of a tail into the replica and its shift current
XMp2 nb2 pm vdd vdd sg13_lv_pmos w=80.08u l=0.3u ng=28 $ 280 uA, one tenth of a tail into the replica and its shift current
XMpd nbd pm vdd vdd sg13_lv_pmos w=37.12u l=0.3u ng=13 $ 130 uA nominal, sets the DAC unit and charges its 126 unit fingers
XMpw vsw pm vdd vdd sg13_lv_pmos w=22.88u l=0.3u ng=8  $ 80 uA nominal, charges the on switches' gates

* line diodes, sized for their density at the typical current
XMdp pb1 pb1 vdd vnw sg13_lv_pmos w=4.2u l=0.13u ng=1 $ 80 uA in one 4.2 um finger, on the bleeds' well bias
XMdd nbd nbd vss vss sg13_lv_nmos w=22u l=0.8u ng=22  $ 1 um fingers as the DAC, about 6 uA a finger and 12 uA a unit at typical

* switch level: a replica of the DAC switch standing on about 0.3 V
XMrw vsw vsw swr vss sg13_lv_nmos w=7.2u l=0.3u ng=8  $ switch finger width, near the switch density
XRw swr vss vss rppd w=2u l=25.75u                     $ 3.2 kohm, puts the DAC sources 0.25 V above vss and leaves XMpw saturated at slow and hot

* headroom target, a PTAT current through rppd
XMpt target pm vdd vdd sg13_lv_pmos w=2.86u l=0.3u ng=1 $ 10 uA
XRt target vss vss rppd w=0.5u l=38u                  $ TUNE

* headroom comparator
XMct ctail pm vdd vdd sg13_lv_pmos w=22.88u l=0.3u ng=8 $ 80 uA
XMcd down target ctail vdd sg13_lv_pmos w=48u l=0.5u ng=12 $ target side
XMch vss hr ctail vdd sg13_lv_pmos w=48u l=0.5u ng=12   $ headroom side
XMdn down down vss vss sg13_lv_nmos w=4u l=0.5u ng=4 $ diode
XMmir ctrl down vss vss sg13_lv_nmos w=16u l=0.5u ng=16 $ 4x
XMsrc ctrl pm vdd vdd sg13_lv_pmos w=45.76u l=0.3u ng=16 $ 160 uA

* p-well follower
XMf vdd ctrl vpw vpw sg13_lv_nmos w=96u l=0.3u ng=24 $ TUNE follower in its own p-well
XMfs vpw iref vss vss sg13_lv_nmos w=4u l=0.5u ng=4 $ TUNE follower bias
XMoff vpw down vss vss sg13_lv_nmos w=8u l=0.5u ng=8 $ 2x target side
XMclamp vpw vpw vss vss sg13_lv_nmos w=4u l=1u ng=2    $ TUNE clamp

* well bias of stage1's pmos loads
XRwell vdd vnw vss rppd w=2u l=19u $ TUNE 2.5k
XMwell vnw vnw vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 $ TUNE clamp
XMwn vnw ctrl ws vss sg13_lv_nmos w=16u l=0.3u ng=4 $ TUNE follows ctrl
XRws ws vss vss rppd w=2u l=15u $ TUNE 2k
.ends bias
