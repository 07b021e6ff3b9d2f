* suffix: one finger written with milli, micro, nano and femto suffixes
.subckt ota_core a g b VSS
X0 a g b VSS sg13_lv_nmos ad=1360f pd=0.00868m as=1.36e-9m ps=8.68U w=0.004m l=0.00013m pre_layout=0
.ends
