* bulk: two one-finger loads that differ only in bulk
.subckt ota_core OUTN load VDD nwell2
X0 VDD load OUTN VDD sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0
X1 VDD load OUTN nwell2 sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.3u pre_layout=0
.ends
