* garbled_device: a transistor with three nets
.subckt ota_core OUTN CGP VSS
X3 OUTN CGP VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
.ends
