* flurx bias lines, all mirrored from the 50 uA reference
.subckt bias iref pd nb1 pb1 nb2 nbd vsw vnw vpw hr vdd vss

* Every mirror is built from equal fingers, because an NMOS finger's current
* per um changes by tens of percent with its width in this kit. A consumer
* must use the same L and finger width as its line's diode, and scales ng.

* reference and sinks, 1 um fingers at 10 uA/um, L 2 um so that the line currents follow the reference within 2 %
XMref iref iref vss vss sg13_lv_nmos w=5u l=2u ng=5   $ 50 uA at 27 C
XMsinkm pm iref vss vss sg13_lv_nmos w=6u l=2u ng=6   $ 60 uA into the pmos master
XMsinkp pb1 iref vss vss sg13_lv_nmos w=8u l=2u ng=8  $ 80 uA, sets the bleeds' density and the pb1 charge rate

* pmos master, 2.86 um fingers at 3.5 uA/um. The low density keeps XMpw
* saturated above vsw at slow and hot, and 60 uA lets pm settle fast.
XMpm pm pm vdd vdd sg13_lv_pmos w=17.16u l=0.3u ng=6   $ 60 uA, low vsg leaves room above vsw
* The master gate is decoupled to vss, not to vdd. Otherwise pm rides up with
* the supply at power-up and every line starts about 1.5 ns late.
XCpm pm pdd cap_cmim w=8u l=8u                        $ about 96 fF, near the point where pm holds its level; on pdd, which sits at vss while pd is low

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
XRw swr vss vss rppd w=2u l=25.75u                     $ about 3.3 kohm, puts the DAC sources 0.25 V above vss and leaves XMpw saturated at slow and hot

* Headroom servo. hr is stage2's replica tail node, which sits at the real
* tail node. The comparator sets both well lines from hr against a PTAT
* target near the tails' vdss plus 40 mV: full forward bias wherever stage2
* lacks headroom, none where it has plenty. It is one amplifying stage with
* its pole on ctrl, and vpw is driven by a follower, so the loop has no
* second slow node. The target's PTAT current follows the tails' vdss, which
* grows by a factor of about 1.5 from -20 to 105 C.

* target
XMpt target pm vdd vdd sg13_lv_pmos w=2.86u l=0.3u ng=1 $ 10 uA, one master finger
XRt target vss vss rppd w=0.5u l=38u                  $ about 19 kohm, 0.19 V at slow and cold, 0.16 V with bcs passives

* comparator
XMct ctail pm vdd vdd sg13_lv_pmos w=22.88u l=0.3u ng=8 $ 80 uA
XMcd down target ctail vdd sg13_lv_pmos w=19.2u l=0.2u ng=8 $ weak inversion, so that about 60 mV steers the tail; small, because its gate capacitance slows target and the loop
XMch vss hr ctail vdd sg13_lv_pmos w=19.2u l=0.2u ng=8 $ as XMcd
XMdn down down vss vss sg13_lv_nmos w=4u l=0.5u ng=4  $ target side's current
XMmir ctrl down vss vss sg13_lv_nmos w=16u l=0.5u ng=16 $ four times XMdn, so ctrl balances with the tail split evenly
XMsrc ctrl pm vdd vdd sg13_lv_pmos w=45.76u l=0.3u ng=16 $ 160 uA, slews ctrl within 2 ns once hr is valid at power-up

* p-well line
XMf vdd ctrl vpw vpw sg13_lv_nmos w=96u l=0.3u ng=24  $ follower in an isolated p-well of its own, so vpw reaches 0.6 V from ctrl
Xfwell vpw vdd vss isolbox w=12u l=22u                $ the follower's well
XMfs vpw iref vss vss sg13_lv_nmos w=4u l=0.5u ng=4   $ short fingers, 65 uA at typical and 150 uA hot, keep the follower's output fast
XMoff vpw down vss vss sg13_lv_nmos w=8u l=0.5u ng=8  $ twice the target side's current, pulls vpw to vss where stage2 has headroom
XMclamp vpw vpw vss vss sg13_lv_nmos w=4u l=1u ng=2   $ holds the forward bias near 0.5 V at slow and hot

* n-well line of stage1's loads
XRwell vdd vnw vss rppd w=2u l=19u                    $ about 2.5 kohm, so vnw settles within 2 ns
XMwell vnw vnw vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 $ clamp, 0.45 to 0.5 V of forward bias at slow
XMwn vnw ctrl ws vss sg13_lv_nmos w=16u l=0.3u ng=4   $ sink from ctrl, about 210 uA at slow and none at fast
XRws ws vss vss rppd w=2u l=15u                       $ about 2 kohm, keeps the sink in proportion to ctrl

* Power-down. pd high collapses every line: the reference diode and the pmos
* master are cut, nb1, nb2, nbd, vsw and ctrl go to vss and pb1 to vdd. The
* switches sit on bias lines only and carry no current once the lines have
* collapsed, so small devices hold them.
* Wake-up would otherwise start with pm at vdd and iref at vss, and the
* reference alone would need about 4 ns to recharge iref's gates before any
* line moved. As pd falls, XCpm's bottom plate falls with pdd and drops pm to
* about where the supply ramp leaves it at power-up, and XCkref lifts iref.
XMpdi pdb pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ pd's inverter, a static CMOS input; wide to lift iref through XCkref
XMpdn pdb pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ as XMpdi
XMpddp pdd pdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ XCpm's bottom plate, about 60 ps into 96 fF
XMpddn pdd pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ holds XCpm's plate at vss while pd is low
XCkref iref pdb cap_cmim w=15u l=15u                  $ about 0.34 pF against iref's 0.4 pF of gates, lands iref near 0.6 V
XMxref iref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ reference diode cut, whatever the generator leaves
XMxpm pm pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ master and every line source cut
XMxp1 pb1 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ bleeds off
XMxn1 nb1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage1's tails off
XMxn2 nb2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ stage2's tails off
XMxnd nbd pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ DAC units off
XMxsw vsw pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch drivers' level off
XMxct ctrl pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ servo held: the follower and the n-well sink off
XMxpw vpw pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ p-well at vss, not at the clamp
.ends bias
