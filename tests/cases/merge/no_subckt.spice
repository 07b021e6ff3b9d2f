* no_subckt: a finger outside any subcircuit
X7 tg TAIL VDD VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
