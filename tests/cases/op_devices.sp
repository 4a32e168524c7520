Three kit devices dumped with show for the saturation tests
* run with the kit's OSDI models loaded by .spiceinit
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
* saturation exclude: n.xmoff.*  switch held off on purpose
Vdd vdd 0 1.2
Vcm cm 0 0.75
XMamp drain cm 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XRload vdd drain 0 rppd w=1u l=10u
XMdiode pdiode pdiode vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Ipdiode pdiode 0 20u
XMoff vdd 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
set altshow
op
show all : ids vds vdss vgs > op_cm075.txt
alter vcm dc=0.85
op
show all : ids vds vdss vgs > op_cm085.txt
.endc
.end
