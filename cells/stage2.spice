* flurx second gain stage
.subckt stage2 midp midn outp outn nb2 vpw hr vdd vss

* The pair and its replica sit in an isolated p-well on vpw. Its forward
* bias at slow and cold lowers their gate-source voltage and lifts the tails.

* input pair
XMinp outn midp tailp vpw sg13_lv_nmos w=130u l=0.15u ng=20 $ 6.5 um fingers; at 170 um the drawn pair's overlap and wiring on midp and the outputs cost the bandwidth at slow
XMinn outp midn tailn vpw sg13_lv_nmos w=130u l=0.15u ng=20 $ as XMinp

* split tails
XMtailp tailp tailgate vss vss sg13_lv_nmos w=600u l=0.3u ng=120 $ 2 mA a side at typical, 3.3 uA/um keeps vdss near 0.11 V
XMtailn tailn tailgate vss vss sg13_lv_nmos w=600u l=0.3u ng=120 $ as XMtailp

* tail gate from a replica at one tenth, as in stage1
XMreplicap nb2 midp hr vpw sg13_lv_nmos w=6.5u l=0.15u ng=1 $ a tenth of a pair side, split over both gates
XMreplican nb2 midn hr vpw sg13_lv_nmos w=6.5u l=0.15u ng=1 $ as XMreplicap
XMreplicatail hr tailgate vss vss sg13_lv_nmos w=60u l=0.3u ng=12 $ a tenth of a tail
XRshift nb2 tailgate vss rppd w=1u l=18.5u $ about 4.9 kohm, 0.38 V at 80 uA, the replica pair needs more at fast than stage1's
XMdiode tailgate tailgate vss vss sg13_lv_nmos w=20u l=0.3u ng=4 $ a third of the replica tail, for the tail gate's charging current
XMstart nb2 tailgate tailgate vdd sg13_lv_pmos w=12u l=0.13u ng=3 $ on only while nb2 is far above the tail gate at power-up

* degeneration
* five pieces in parallel, about 1 ohm, because the narrower pair leaves no gain to spare at fast
XRdeg1 tailp tailn vss rppd w=40u l=0.5u $ 40 um, the width of the tail rows
XRdeg2 tailp tailn vss rppd w=40u l=0.5u
XRdeg3 tailp tailn vss rppd w=40u l=0.5u
XRdeg4 tailp tailn vss rppd w=40u l=0.5u
XRdeg5 tailp tailn vss rppd w=40u l=0.5u

* neutralisation
XCneutp midp outp cap_cmim w=6.5u l=6.5u $ about 70 fF, above the pair's 55 fF of Cgd, so that it takes the Miller term and some of the gate off midp
XCneutn midn outn cap_cmim w=6.5u l=6.5u $ as XCneutp

* loads
XRloadp outp vdd vss rppd w=4u l=2.85u $ about 200 ohm, sized at fast for gain and at ff with wcs passives for THD, where the drop is largest
XRloadn outn vdd vss rppd w=4u l=2.85u $ as XRloadp
.ends stage2
