A small core with a shorted dummy and a bias device outside it, dumped with show for the saturation tests
* run with the kit's OSDI models loaded by .spiceinit
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
* saturation cell: n.xcore.*  the drawn core
* saturation exclude: n.xbias.*  bias outside the core

.subckt core in out vdd vss
XMamp out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRload vdd out vss rppd w=1u l=10u
XMdummy vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends core

.subckt diode bias vdd
XMdiode bias bias vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends diode

Vdd vdd 0 1.2
Vcm cm 0 0.75
Xcore cm drain vdd 0 core
Xbias pdiode vdd diode
Ipdiode pdiode 0 20u

.control
set altshow
op
show all : ids vds vdss vgs > op_cell_cm075.txt
alter vcm dc=0.85
op
show all : ids vds vdss vgs > op_cell_cm085.txt
.endc
.end
