* ng_two: a device that is already merged
.subckt ota_core OUTN CGP XP VSS
X3 OUTN CGP XP VSS sg13_lv_nmos ad=1.52p pd=8.76u as=1.52p ps=8.76u w=8u l=0.13u ng=2 pre_layout=0
.ends
