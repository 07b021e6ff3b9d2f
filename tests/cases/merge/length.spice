* length: two one-finger devices that differ only in length
.subckt ota_core s tg VSS
X0 s tg VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 s tg VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.26u pre_layout=0
.ends
