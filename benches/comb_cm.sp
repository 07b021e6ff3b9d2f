VGA combiner common-mode rejection
.param vctrl=0.9
.csparam vctrl_now={vctrl}
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 {vctrl}
rctl ctl vctrl 10k

* quiet 50 ohm ports with pad capacitance
rs rfin 0 50
cpin rfin 0 100f
rl rfout 0 50
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 inp inn cms inp inn cms otap otan otap otan vga_open

* test currents into the OTA outputs
iop 0 otap dc 0 ac 1m
ion 0 otan dc 0 ac 1m

.control
save v(otap) v(otan) v(rfout)

* common-mode drive
ac lin 31 1e9 2.5e9
let p1 = v(otap)
let n1 = v(otan)
let out1 = v(rfout)

* differential drive
alter @ion[acphase]=180
ac lin 31 1e9 2.5e9
let p2 = v(otap)
let n2 = v(otan)
let out2 = v(rfout)

* Solve out = a v(otap) + b v(otan) from the two runs. The test currents
* also move the OTA loop, which does not matter because only the combiner
* lies between these nodes and RFOUT.
let det = ac1.p1*n2 - p2*ac1.n1
let path_p = (ac1.out1*n2 - out2*ac1.n1)/det
let path_n = (ac1.p1*out2 - p2*ac1.out1)/det
let cm_gain_f = mag(path_p + path_n)
let dm_gain_f = mag(path_p - path_n)/2
let cm_to_dm_db_f = db(cm_gain_f/dm_gain_f)
let path_ratio_db_f = db(path_n/path_p)
let path_phase_deg_f = 180/pi*cph(-path_n/path_p)

* figures at 2 GHz and the worst of the band
meas ac cm_gain find cm_gain_f at=2e9
meas ac dm_gain find dm_gain_f at=2e9
meas ac cm_to_dm_db find cm_to_dm_db_f at=2e9
meas ac path_ratio_db find path_ratio_db_f at=2e9
meas ac path_phase_deg find path_phase_deg_f at=2e9
let cm_to_dm_band_db = vecmax(cm_to_dm_db_f)
print vctrl_now cm_gain dm_gain cm_to_dm_db cm_to_dm_band_db path_ratio_db path_phase_deg

* combiner drain currents, gm and V_DS - V_dsat at the operating point
op
let comb_margin_min = 1
foreach device m1 m2 m4 m5 m6 m7 m11
  let current = 1000*abs(@n.xvga.xcomb.x{$device}.nsg13_lv_nmos[ids])
  let transconductance = 1000*@n.xvga.xcomb.x{$device}.nsg13_lv_nmos[gm]
  let margin = abs(@n.xvga.xcomb.x{$device}.nsg13_lv_nmos[vds]) - abs(@n.xvga.xcomb.x{$device}.nsg13_lv_nmos[vdss])
  echo "comb_ma_$device = $&current"
  echo "comb_gm_ms_$device = $&transconductance"
  echo "comb_margin_$device = $&margin"
  if margin < comb_margin_min
    let comb_margin_min = margin
  end
end
foreach device m3 m8 m9 m10
  let current = 1000*abs(@n.xvga.xcomb.x{$device}.nsg13_lv_pmos[ids])
  let transconductance = 1000*@n.xvga.xcomb.x{$device}.nsg13_lv_pmos[gm]
  let margin = abs(@n.xvga.xcomb.x{$device}.nsg13_lv_pmos[vds]) - abs(@n.xvga.xcomb.x{$device}.nsg13_lv_pmos[vdss])
  echo "comb_ma_$device = $&current"
  echo "comb_gm_ms_$device = $&transconductance"
  echo "comb_margin_$device = $&margin"
  if margin < comb_margin_min
    let comb_margin_min = margin
  end
end
print comb_margin_min
.endc
.end
