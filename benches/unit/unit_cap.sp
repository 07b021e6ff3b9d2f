Cascode unit, gate and drain capacitance at 2 GHz in five netlist forms
* Run with ngspice -b from build/unit, which holds unit_forms.spice (written by
* benches/unit/unit_forms.tcl) and a .spiceinit that loads the kit's OSDI
* models and puts its model folder on the source path.

.lib cornerMOSlv.lib mos_tt
.include ../../benches/unit/unit_cascode.spice
.include unit_forms.spice
.temp 27
.option method=gear reltol=1e-4

* Operating point of the cascode
.param vgs=0.55 vds=0.35

* Forms a to e, each twice: gate driven with drain and source AC-grounded,
* and drain driven with gate and source AC-grounded. Source and bulk are at 0.

vg_ga ga_g 0 dc {vgs} ac 1
vd_ga ga_d 0 dc {vds}
xga ga_d ga_g 0 0 unit_cascode
vg_da da_g 0 dc {vgs}
vd_da da_d 0 dc {vds} ac 1
xda da_d da_g 0 0 unit_cascode

vg_gb gb_g 0 dc {vgs} ac 1
vd_gb gb_d 0 dc {vds}
xgb gb_d gb_g 0 0 sg13_lv_nmos w=20u l=0.13u ng=5 pre_layout=0
vg_db db_g 0 dc {vgs}
vd_db db_d 0 dc {vds} ac 1
xdb db_d db_g 0 0 sg13_lv_nmos w=20u l=0.13u ng=5 pre_layout=0

vg_gc gc_g 0 dc {vgs} ac 1
vd_gc gc_d 0 dc {vds}
xgc gc_d gc_g 0 0 unit_c
vg_dc dc_g 0 dc {vgs}
vd_dc dc_d 0 dc {vds} ac 1
xdc dc_d dc_g 0 0 unit_c

vg_gd gd_g 0 dc {vgs} ac 1
vd_gd gd_d 0 dc {vds}
xgd gd_d gd_g 0 0 unit_d
vg_dd dd_g 0 dc {vgs}
vd_dd dd_d 0 dc {vds} ac 1
xdd dd_d dd_g 0 0 unit_d

vg_gec gec_g 0 dc {vgs} ac 1
vd_gec gec_d 0 dc {vds}
xgec gec_d gec_g 0 0 unit_ec
vg_dec dec_g 0 dc {vgs}
vd_dec dec_d 0 dc {vds} ac 1
xdec dec_d dec_g 0 0 unit_ec

vg_ged ged_g 0 dc {vgs} ac 1
vd_ged ged_d 0 dc {vds}
xged ged_d ged_g 0 0 unit_ed
vg_ded ded_g 0 dc {vgs}
vd_ded ded_d 0 dc {vds} ac 1
xded ded_d ded_g 0 0 unit_ed

.control
set num_threads=1
echo "unit_cap: AC at 2 GHz, tt, 27 C, V_GS 0.55 V, V_DS 0.35 V"
ac lin 1 2e9 2e9
let omega = 2 * pi * 2e9
define fF(x) floor(x * 1e18 + 0.5) / 1000

* Terminal capacitances
echo
echo "form  Cgg_fF  Cgd_fF  Cdd_fF"
foreach form a b c d ec ed
  let cgg = fF(-imag(i(vg_g$form)) / omega)
  let cgd = fF(imag(i(vd_g$form)) / omega)
  let cdd = fF(-imag(i(vd_d$form)) / omega)
  echo "$form     $&cgg  $&cgd  $&cdd"
end

* Parts of the device capacitance from the model's operating point; the
* forms d and ed hold the same device, and every finger of c is alike
let fingers = 5
echo
echo "device part, fF (model op)         a       b       d       c"
let part_a = fF(@n.xga.xm1.nsg13_lv_nmos[cgg])
let part_b = fF(@n.xgb.nsg13_lv_nmos[cgg])
let part_d = fF(@n.xged.xm1.nsg13_lv_nmos[cgg])
let part_c = fF(fingers * @n.xgec.xf1.nsg13_lv_nmos[cgg])
echo "intrinsic gate (cgg)               $&part_a  $&part_b  $&part_d  $&part_c"
let part_a = fF(@n.xga.xm1.nsg13_lv_nmos[cgsol] + @n.xga.xm1.nsg13_lv_nmos[cgdol])
let part_b = fF(@n.xgb.nsg13_lv_nmos[cgsol] + @n.xgb.nsg13_lv_nmos[cgdol])
let part_d = fF(@n.xged.xm1.nsg13_lv_nmos[cgsol] + @n.xged.xm1.nsg13_lv_nmos[cgdol])
let part_c = fF(fingers * (@n.xgec.xf1.nsg13_lv_nmos[cgsol] + @n.xgec.xf1.nsg13_lv_nmos[cgdol]))
echo "overlap and fringe, both sides     $&part_a  $&part_b  $&part_d  $&part_c"
let fringe_a = 2 * fingers * @n.xga.xm1.nsg13_lv_nmos[lp_cfr]
let fringe_b = 2 * fingers * @n.xgb.nsg13_lv_nmos[lp_cfr]
let fringe_d = 2 * fingers * @n.xged.xm1.nsg13_lv_nmos[lp_cfr]
let fringe_c = 2 * fingers * @n.xgec.xf1.nsg13_lv_nmos[lp_cfr]
let part_a = fF(fringe_a)
let part_b = fF(fringe_b)
let part_d = fF(fringe_d)
let part_c = fF(fringe_c)
echo "outer fringe, 2 ng CFR             $&part_a  $&part_b  $&part_d  $&part_c"
let part_a = fF(2 * fingers * @n.xga.xm1.nsg13_lv_nmos[lp_cgov])
let part_b = fF(2 * fingers * @n.xgb.nsg13_lv_nmos[lp_cgov])
let part_d = fF(2 * fingers * @n.xged.xm1.nsg13_lv_nmos[lp_cgov])
let part_c = fF(2 * fingers * @n.xgec.xf1.nsg13_lv_nmos[lp_cgov])
echo "overlap oxide, 2 ng CGOV           $&part_a  $&part_b  $&part_d  $&part_c"
let part_a = fF(fingers * @n.xga.xm1.nsg13_lv_nmos[lp_cox])
let part_b = fF(fingers * @n.xgb.nsg13_lv_nmos[lp_cox])
let part_d = fF(fingers * @n.xged.xm1.nsg13_lv_nmos[lp_cox])
let part_c = fF(fingers * @n.xgec.xf1.nsg13_lv_nmos[lp_cox])
echo "channel oxide, ng COX              $&part_a  $&part_b  $&part_d  $&part_c"
let part_a = fF(@n.xga.xm1.nsg13_lv_nmos[cjd])
let part_b = fF(@n.xgb.nsg13_lv_nmos[cjd])
let part_d = fF(@n.xged.xm1.nsg13_lv_nmos[cjd])
echo "drain junction (cjd)               $&part_a  $&part_b  $&part_d"
let gm_rg = @n.xged.xm1.nsg13_lv_nmos[gm] * @n.xged.xm1.nsg13_lv_nmos[rg]
let part_d = floor(gm_rg * 1e5 + 0.5) / 1e5
echo "gm rg, d (no unit)                 $&part_d"

* Separate fingers against the merged device, both without wiring. The gate
* resistance turns gm into a drain current in quadrature, so Cgd and Cdd
* also move by gm rg times the change in gate capacitance.
echo
let term = fF(fringe_c - fringe_d)
let delta = fF((imag(i(vg_ged)) - imag(i(vg_gec))) / omega)
echo "c - d, Cgg: $&delta fF; cfrw term 2 ng (CFR(ng=1) - CFR(ng=5)) $&term fF"
let term = fF((fringe_c - fringe_d) / 2)
let extra = fF(gm_rg * (fringe_c - fringe_d))
let delta = fF((imag(i(vd_gec)) - imag(i(vd_ged))) / omega)
echo "c - d, Cgd: $&delta fF; cfrw term ng (CFR(ng=1) - CFR(ng=5)) $&term fF, gm rg times the Cgg change $&extra fF"
let extra = fF(gm_rg * (fringe_c - fringe_d) / 2)
let delta = fF((imag(i(vd_ded)) - imag(i(vd_dec))) / omega)
echo "c - d, Cdd: $&delta fF; cfrw term $&term fF, gm rg times the Cgd change $&extra fF"
.endc

.end
