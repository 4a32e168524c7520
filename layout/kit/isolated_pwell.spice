* isolated_pwell: one sg13_lv_nmos in an isolated p-well biased from vpw
.subckt isolated_pwell d g s vpw vdd
XM1 d g s vpw sg13_lv_nmos w=2u l=0.15u ng=2
.ends isolated_pwell
