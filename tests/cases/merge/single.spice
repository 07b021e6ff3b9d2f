* single: a unit of one finger beside a resistor and a MIM capacitor
.subckt ota_core TAIL VDD VSS
X93 tg VSS VSS rppd l=20u w=1u
X7 tg TAIL VDD VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X479 vocm VSS cap_cmim l=10u w=10u
.ends
