* Cascode test unit, one five-finger device
.subckt unit_cascode D G S B
XM1 D G S B sg13_lv_nmos w=20u l=0.13u ng=5 m=1
.ends
