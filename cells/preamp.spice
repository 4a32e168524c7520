* flurx top level: the five blocks and the estimated routes between them
.subckt preamp inp inn outp outn d0 d1 d2 d3 d4 d5 search pd iref vdd vss

Xtermination inp inn vss termination
Xbias iref pd nb1 pb1 nb2 nbd vsw vnw vpw hr vdd vss bias
Xstage1 inp inn midp midn nb1 nbd pb1 vnw vdd vss stage1
Xdac d0 d1 d2 d3 d4 d5 search midp midn nbd vsw vdd vss trim_dac
Xstage2 midp midn outp outn nb2 vpw hr vdd vss stage2

* Magic extracts no diode for stage2's isolated p-well, so its junctions to
* the n-well ring and the buried layer stay here, beside the extracted block.
Xwell_stage2 vpw vdd vss isolbox w=14.8u l=36.9u $ the outside of the drawn ring around the pair and replica

* routes outside the core, kept after extraction
* midp/midn run from the core to stage2 and the DAC; their runs inside the DAC are extracted
Cw_route_inp inp vss 20f
Cw_route_inn inn vss 20f
Cw_route_midp midp vss 20f
Cw_route_midn midn vss 20f
Cw_route_outp outp vss 20f
Cw_route_outn outn vss 20f
Cw_route_nb1 nb1 vss 20f
Cw_route_pb1 pb1 vss 20f
Cw_route_nbd nbd vss 20f
Cw_route_nb2 nb2 vss 20f
Cw_route_vpw vpw vss 20f


.ends preamp
