* flurx bias lines, all mirrored from the 50 uA reference
.subckt bias iref nb1 pb1 nb2 nbd vsw vnw vpw vdd vss

* Every mirror is built from equal fingers, because an NMOS finger's current
* per um changes by tens of percent with its width in this kit. A consumer
* must use the same L and finger width as its line's diode, and scales ng.

* reference and sinks, 1 um fingers at 10 uA/um, L 2 um so that the line currents follow the reference within 2 %
XMref iref iref vss vss sg13_lv_nmos w=5u l=2u ng=5   $ 50 uA at 27 C
XMsinkm pm iref vss vss sg13_lv_nmos w=6u l=2u ng=6   $ 60 uA into the pmos master
XMsinkp pb1 iref vss vss sg13_lv_nmos w=8u l=2u ng=8  $ 80 uA, sets the bleeds' density and the pb1 charge rate
XMsinkw wg iref vss vss sg13_lv_nmos w=2u l=2u ng=2   $ 20 uA through the well bias

* pmos master, 1.43 um fingers at 7 uA/um, 60 uA so that pm settles fast
XMpm pm pm vdd vdd sg13_lv_pmos w=8.58u l=0.3u ng=6   $ 60 uA, low vsg leaves room above vsw
* The master gate is decoupled to vss, not to vdd. Otherwise pm rides up with
* the supply at power-up and every line starts about 1.5 ns late.
XCpm pm vss cap_cmim w=8u l=8u                        $ about 96 fF, near the point where pm holds its level

* line sources, about 10 uA a finger
XMp1 nb1 pm vdd vdd sg13_lv_pmos w=28.6u l=0.3u ng=20 $ 200 uA, one eighth of a tail into the replica and its shift current
XMp2 nb2 pm vdd vdd sg13_lv_pmos w=34.3u l=0.3u ng=24 $ 240 uA, one tenth of a tail into the replica and its shift current
XMpd nbd pm vdd vdd sg13_lv_pmos w=18.56u l=0.3u ng=13 $ 130 uA nominal, sets the DAC unit and charges its 126 unit fingers
XMpw vsw pm vdd vdd sg13_lv_pmos w=8.58u l=0.3u ng=6  $ 60 uA nominal, charges the on switches' gates within 10 ns

* line diodes, sized for their density at the typical current
XMdp pb1 pb1 vdd vnw sg13_lv_pmos w=4.2u l=0.13u ng=1 $ 80 uA in one 4.2 um finger, on the bleeds' well bias
XMdd nbd nbd vss vss sg13_lv_nmos w=22u l=0.8u ng=22  $ 1 um fingers as the DAC, about 6 uA a finger and 12 uA a unit at typical

* switch level: a replica of the DAC switch standing on about 0.3 V
XMrw vsw vsw swr vss sg13_lv_nmos w=5.4u l=0.3u ng=6  $ switch finger width, near the switch density
XRw swr vss vss rppd w=2u l=33u                       $ 4.3 kohm, puts the DAC sources 0.25 V above vss and leaves XMpw saturated at slow and hot

* well bias of stage1's pmos loads: one source-gate voltage below vdd, less
* the drop across XRwell. The diode sits in its own well at vdd, so the
* forward bias follows its threshold and falls towards fast and hot.
XMwell vnw wg vdd vdd sg13_lv_pmos w=8.4u l=0.13u ng=2 $ 2 uA/um at slow, near the inductors' density
XRwell vnw wg vss rppd w=1u l=22u                      $ about 5.9 kohm, 0.1 V at slow leaves 0.45 V of forward bias

* The sense gate follows the reference through rppd, so it turns on once the
* NMOS threshold has fallen at fast or hot. It then pulls vpw towards vss and
* adds well current, which takes vnw's forward bias to nearly zero, because
* there the stage2 pair needs its margin at the signal peak, not headroom.
XMps sense pm vdd vdd sg13_lv_pmos w=5.72u l=0.3u ng=4 $ 40 uA, four master fingers, so that the sense gate settles within 2 ns
XRsense sense vss vss rppd w=0.5u l=17u                $ about 9.5 kohm, 0.32 V at slow and cold, 0.40 V at fast and hot
XMsensew wg sense vss vss sg13_lv_nmos w=2u l=1u ng=1  $ extra well current at fast and hot, XMwell then in triode

* p-well bias of stage2's pair: the clamp holds vpw near 0.59 V at slow and
* cold, about 0.45 V of forward bias on the pair's sources
XMpwu vpw pm vdd vdd sg13_lv_pmos w=2.86u l=0.3u ng=2  $ 20 uA, two master fingers
XMclamp vpw vpw vss vss sg13_lv_nmos w=2u l=3u ng=1    $ long, so that its threshold sets the level
XMsense vpw sense vss vss sg13_lv_nmos w=12u l=1u ng=3 $ off at slow and cold, pulls vpw to about 0.05 V at fast and hot within 15 ns of power-up
.ends bias
