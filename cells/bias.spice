* flurx bias lines, all mirrored from the 50 uA reference
.subckt bias iref nb1 pb1 nb2 nbd vsw vnw vpw vdd vss

* Every mirror is built from equal fingers, because an NMOS finger's current
* per um changes by tens of percent with its width in this kit. A consumer
* must use the same L and finger width as its line's diode, and scales ng.

* reference and sinks, 1 um fingers at 10 uA/um, L 2 um so that the line currents follow the reference within 2 %
XMref iref iref vss vss sg13_lv_nmos w=5u l=2u ng=5   $ 50 uA at 27 C
XMsinkm pm iref vss vss sg13_lv_nmos w=6u l=2u ng=6   $ 60 uA into the pmos master
XMsinkp pb1 iref vss vss sg13_lv_nmos w=8u l=2u ng=8  $ 80 uA, sets the bleeds' density and the pb1 charge rate
XMsinkw wg iref vss vss sg13_lv_nmos w=5u l=2u ng=5   $ 50 uA through the well bias, which pulls vnw down after the supply ramp

* pmos master, 1.43 um fingers at 7 uA/um, 60 uA so that pm settles fast
XMpm pm pm vdd vdd sg13_lv_pmos w=8.58u l=0.3u ng=6   $ 60 uA, low vsg leaves room above vsw
* The master gate is decoupled to vss, not to vdd. Otherwise pm rides up with
* the supply at power-up and every line starts about 1.5 ns late.
XCpm pm vss cap_cmim w=8u l=8u                        $ about 96 fF, near the point where pm holds its level

* line sources, about 10 uA a finger
XMp1 nb1 pm vdd vdd sg13_lv_pmos w=31.46u l=0.3u ng=22 $ 220 uA, one eighth of a tail into the replica and its shift current
XMp2 nb2 pm vdd vdd sg13_lv_pmos w=40.04u l=0.3u ng=28 $ 280 uA, one tenth of a tail into the replica and its shift current
XMpd nbd pm vdd vdd sg13_lv_pmos w=18.56u l=0.3u ng=13 $ 130 uA nominal, sets the DAC unit and charges its 126 unit fingers
XMpw vsw pm vdd vdd sg13_lv_pmos w=11.44u l=0.3u ng=8  $ 80 uA nominal, charges the on switches' gates

* line diodes, sized for their density at the typical current
XMdp pb1 pb1 vdd vnw sg13_lv_pmos w=4.2u l=0.13u ng=1 $ 80 uA in one 4.2 um finger, on the bleeds' well bias
XMdd nbd nbd vss vss sg13_lv_nmos w=22u l=0.8u ng=22  $ 1 um fingers as the DAC, about 6 uA a finger and 12 uA a unit at typical

* switch level: a replica of the DAC switch standing on about 0.3 V
XMrw vsw vsw swr vss sg13_lv_nmos w=7.2u l=0.3u ng=8  $ switch finger width, near the switch density
XRw swr vss vss rppd w=2u l=24.75u                     $ 3.2 kohm, puts the DAC sources 0.25 V above vss and leaves XMpw saturated at slow and hot

* well bias of stage1's pmos loads: one source-gate voltage below vdd, less
* the drop across XRwell. The diode sits in its own well at vdd, so the
* forward bias follows its threshold and falls towards fast and hot.
XMwell vnw wg vdd vdd sg13_lv_pmos w=21u l=0.13u ng=5  $ 2 uA/um at slow, near the inductors' density
XRwell vnw wg vss rppd w=1u l=8.8u                     $ about 2.4 kohm, 0.1 V at slow leaves 0.45 V of forward bias

* The sense gate follows the reference through rppd, so it turns on once the
* NMOS threshold has fallen at fast or hot. It then pulls vpw towards vss and
* adds well current, which takes vnw's forward bias to nearly zero, because
* there the stage2 pair needs its margin at the signal peak, not headroom.
XMps sense pm vdd vdd sg13_lv_pmos w=5.72u l=0.3u ng=4 $ 40 uA, so that the sense gate settles within a few ns
XRsense sense vss vss rppd w=0.5u l=22u                $ about 12 kohm, 0.42 V at slow and cold, 0.54 V at fast and hot
XMsensew wg sense vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ short, so that its halo threshold holds it off in the cold, and at fast and hot it drives XMwell into triode

* p-well bias of stage2's pair: the clamp holds vpw near 0.62 V at slow and
* cold, about 0.48 V of forward bias on the pair's sources. The pair's
* junctions couple the well up by 0.2 to 0.3 V at power-up, so the pull-up and
* clamp carry 80 uA to bring it back within the settling time.
XMpwu vpw pm vdd vdd sg13_lv_pmos w=11.44u l=0.3u ng=8 $ 80 uA, eight master fingers
XMclamp vpw vpw vss vss sg13_lv_nmos w=8u l=3u ng=4    $ long, so that its threshold sets the level
XMsense vpw sense vss vss sg13_lv_nmos w=12u l=0.13u ng=4 $ off at slow and cold, holds vpw near 0.04 V at fast and hot
.ends bias
