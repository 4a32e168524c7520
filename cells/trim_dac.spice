* flurx offset trim DAC, six binary bits and the half-unit search cell
.subckt trim_dac d0 d1 d2 d3 d4 d5 search midp midn nbd vsw vdd vss

* Bit k is one device of 2^k fingers, each finger the size of a unit. The
* kit draws the length error once per device, and at L 0.8 um it stays small.

* unit sources
XMu0 x0 nbd vss vss sg13_lv_nmos w=2u l=0.8u ng=2    $ one unit is two 1 um fingers, 1.6 um2, about 2.8 % sigma, L 0.8 um for vdss at fast and hot
XMu1 x1 nbd vss vss sg13_lv_nmos w=4u l=0.8u ng=4    $ 2 units
XMu2 x2 nbd vss vss sg13_lv_nmos w=8u l=0.8u ng=8    $ 4 units
XMu3 x3 nbd vss vss sg13_lv_nmos w=16u l=0.8u ng=16  $ 8 units
XMu4 x4 nbd vss vss sg13_lv_nmos w=32u l=0.8u ng=32  $ 16 units
XMu5 x5 nbd vss vss sg13_lv_nmos w=64u l=0.8u ng=64  $ 32 units
XMuh xh nbd vss vss sg13_lv_nmos w=1u l=0.8u ng=1  $ half unit, one finger of 0.8 um2

* steering pairs, 10 uA/um so the on side stays saturated with its source near 0.3 V
XMsp0 midp b0 x0 vss sg13_lv_nmos w=0.9u l=0.3u ng=1   $ one unit
XMsn0 midn t0 x0 vss sg13_lv_nmos w=0.9u l=0.3u ng=1   $ one unit
XMsp1 midp b1 x1 vss sg13_lv_nmos w=1.8u l=0.3u ng=2    $ 0.9 um fingers as in the vsw replica
XMsn1 midn t1 x1 vss sg13_lv_nmos w=1.8u l=0.3u ng=2    $ 2 units
XMsp2 midp b2 x2 vss sg13_lv_nmos w=3.6u l=0.3u ng=4    $ 4 units
XMsn2 midn t2 x2 vss sg13_lv_nmos w=3.6u l=0.3u ng=4    $ 4 units
XMsp3 midp b3 x3 vss sg13_lv_nmos w=7.2u l=0.3u ng=8    $ 8 units
XMsn3 midn t3 x3 vss sg13_lv_nmos w=7.2u l=0.3u ng=8    $ 8 units
XMsp4 midp b4 x4 vss sg13_lv_nmos w=14.4u l=0.3u ng=16    $ 16 units
XMsn4 midn t4 x4 vss sg13_lv_nmos w=14.4u l=0.3u ng=16    $ 16 units
XMsp5 midp b5 x5 vss sg13_lv_nmos w=28.8u l=0.3u ng=32  $ 32 units
XMsn5 midn t5 x5 vss sg13_lv_nmos w=28.8u l=0.3u ng=32  $ 32 units
* The search cell is wired the other way round: search high sinks from midp.
XMsph midp sh xh vss sg13_lv_nmos w=0.9u l=0.3u ng=1  $ a unit's width at half the current, so the half unit's source sits no lower than a unit's
XMsnh midn sb xh vss sg13_lv_nmos w=0.9u l=0.3u ng=1  $ as XMsph

* switch drivers on vsw
XMna0 b0 d0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpa0 b0 d0 vsw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ static, minimum
XMnb0 t0 b0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpb0 t0 b0 vsw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ static, minimum
XMna1 b1 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpa1 b1 d1 vsw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ static, minimum
XMnb1 t1 b1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpb1 t1 b1 vsw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ static, minimum
XMna2 b2 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpa2 b2 d2 vsw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ static, minimum
XMnb2 t2 b2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpb2 t2 b2 vsw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ static, minimum
XMna3 b3 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpa3 b3 d3 vsw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ static, minimum
XMnb3 t3 b3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpb3 t3 b3 vsw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ static, minimum
XMna4 b4 d4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpa4 b4 d4 vsw vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ four times the minimum, so the two largest bits' steering gates and tracks reach vsw within the power-up settling at ss and -20 C
XMnb4 t4 b4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpb4 t4 b4 vsw vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ as XMpa4
XMna5 b5 d5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpa5 b5 d5 vsw vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ as XMpa4
XMnb5 t5 b5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpb5 t5 b5 vsw vdd sg13_lv_pmos w=1.2u l=0.13u ng=1   $ as XMpa4
XMnah sb search vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1  $ static, minimum
XMpah sb search vsw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ static, minimum
XMnbh sh sb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1      $ static, minimum
XMpbh sh sb vsw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1       $ static, minimum
.ends trim_dac
