* flurx second gain stage
.subckt stage2 midp midn outp outn nb2 vdd vss

* input pair, L 0.2 um at 8 uA/um or more at slow
XMinp outn midp tailp vss sg13_lv_nmos w=170u l=0.15u ng=20
XMinn outp midn tailn vss sg13_lv_nmos w=170u l=0.15u ng=20

* split tails, 2 mA a side at typical, 3.3 uA/um for a low vdss
XMtailp tailp tailgate vss vss sg13_lv_nmos w=600u l=0.3u ng=120
XMtailn tailn tailgate vss vss sg13_lv_nmos w=600u l=0.3u ng=120

* tail gate from a replica at one tenth, as in stage1
XMreplicap nb2 midp replica vss sg13_lv_nmos w=8.5u l=0.15u ng=1
XMreplican nb2 midn replica vss sg13_lv_nmos w=8.5u l=0.15u ng=1
XMreplicatail replica tailgate vss vss sg13_lv_nmos w=60u l=0.3u ng=12
XRshift nb2 tailgate vss rppd w=1u l=37u                  $ about 9.6 kohm, 0.38 V at 40 uA
XMstart nb2 tailgate tailgate vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ as in stage1
XMdiode tailgate tailgate vss vss sg13_lv_nmos w=10u l=0.3u ng=2 $ a sixth of the replica tail

* degeneration
XRdeg tailp tailn vss rppd w=40u l=0.5u $ about 5 ohm, kept small because the stage has no gain to spare

* neutralisation
XCneutp midp outp cap_cmim w=6u l=6u $ 54 fF, about 60 % of the pair's Cgd, more only adds peaking
XCneutn midn outn cap_cmim w=6u l=6u $ as XCneutp

* loads
XRloadp outp vdd vss rsil w=2u l=52u $ 265 ohm
XRloadn outn vdd vss rsil w=2u l=52u $ as XRloadp
.ends stage2
