VGA supply power and OTA headroom
.param vctrl=0.9
.csparam vctrl_now={vctrl}
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 {vctrl}
rctl ctl vctrl 10k

* quiet 50 ohm ports
rs rfin 0 50
cpin rfin 0 100f
rl rfout 0 50
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 vga

* replicas of the OTA devices at the core's node voltages
.include $ROOT/build/ota_replicas.inc

.control
* Take the idle current from a transient, because a failed operating point
* would silently become a transient one and could leave a wrong state.
save v(vdd) i(vdd) v(xvga.otap) v(xvga.otan)
tran 1n 2u
meas tran idd_avg avg i(vdd) from=1.5u to=2u
let pdc_mw = -1000*idd_avg*v(vdd)[0]
meas tran vcm_out avg v(xvga.otap) from=1.5u to=2u
meas tran vcm_outn avg v(xvga.otan) from=1.5u to=2u
let ota_vcm = (vcm_out + vcm_outn)/2
print vctrl_now pdc_mw ota_vcm

* OTA device margins, V_DS - V_dsat, at the operating point, read off
* replicas of the OTA devices (the drawn core is simulated finger by finger
* under other names); M39 is the compensation capacitor and M40 its series
* resistor, which works in triode on purpose
op
let margin_min = 1
foreach device m1 m2 m3 m4 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m19 m20 m23 m24 m25 m26 m29 m32 m37 m38
  let margin = abs(@n.xrep_{$device}.nsg13_lv_nmos[vds]) - abs(@n.xrep_{$device}.nsg13_lv_nmos[vdss])
  echo "margin_$device = $&margin"
  if margin < margin_min
    let margin_min = margin
  end
end
foreach device m5 m6 m17 m18 m21 m22 m27 m28 m30 m31 m33 m34 m35 m36
  let margin = abs(@n.xrep_{$device}.nsg13_lv_pmos[vds]) - abs(@n.xrep_{$device}.nsg13_lv_pmos[vdss])
  echo "margin_$device = $&margin"
  if margin < margin_min
    let margin_min = margin
  end
end
print margin_min
.endc
.end
