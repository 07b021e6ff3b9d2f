* m_two: a finger with a multiplier
.subckt ota_core OUTN CGP XP VSS
X3 OUTN CGP XP VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u m=2 pre_layout=0
.ends
