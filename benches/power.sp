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

.control
* Take the idle current from a transient, because a failed operating point
* would silently become a transient one and could leave a wrong state.
save v(vdd) i(vdd) v(xvga.xopen.otap) v(xvga.xopen.otan)
tran 1n 2u
meas tran idd_avg avg i(vdd) from=1.5u to=2u
let pdc_mw = -1000*idd_avg*v(vdd)[0]
meas tran vcm_out avg v(xvga.xopen.otap) from=1.5u to=2u
meas tran vcm_outn avg v(xvga.xopen.otan) from=1.5u to=2u
let ota_vcm = (vcm_out + vcm_outn)/2
print vctrl_now pdc_mw ota_vcm

* OTA device margins, V_DS - V_dsat, at the operating point
op
* every OTA signal and bias device; M27 is the compensation capacitor and
* M28 its series resistor, which works in triode on purpose
let margin_m1 = abs(@n.xvga.xopen.xota.xcore.xm1.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm1.nsg13_lv_nmos[vdss])
let margin_m2 = abs(@n.xvga.xopen.xota.xcore.xm2.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm2.nsg13_lv_nmos[vdss])
let margin_m3 = abs(@n.xvga.xopen.xota.xcore.xm3.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm3.nsg13_lv_nmos[vdss])
let margin_m4 = abs(@n.xvga.xopen.xota.xcore.xm4.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm4.nsg13_lv_nmos[vdss])
let margin_m5 = abs(@n.xvga.xopen.xota.xcore.xm5.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm5.nsg13_lv_nmos[vdss])
let margin_m6 = abs(@n.xvga.xopen.xota.xcore.xm6.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm6.nsg13_lv_nmos[vdss])
let margin_m7 = abs(@n.xvga.xopen.xota.xcore.xm7.nsg13_lv_pmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm7.nsg13_lv_pmos[vdss])
let margin_m8 = abs(@n.xvga.xopen.xota.xcore.xm8.nsg13_lv_pmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm8.nsg13_lv_pmos[vdss])
let margin_m9 = abs(@n.xvga.xopen.xota.xcore.xm9.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm9.nsg13_lv_nmos[vdss])
let margin_m10 = abs(@n.xvga.xopen.xota.xcore.xm10.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm10.nsg13_lv_nmos[vdss])
let margin_m11 = abs(@n.xvga.xopen.xota.xcore.xm11.nsg13_lv_pmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm11.nsg13_lv_pmos[vdss])
let margin_m12 = abs(@n.xvga.xopen.xota.xcore.xm12.nsg13_lv_pmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm12.nsg13_lv_pmos[vdss])
let margin_m13 = abs(@n.xvga.xopen.xota.xcore.xm13.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm13.nsg13_lv_nmos[vdss])
let margin_m14 = abs(@n.xvga.xopen.xota.xcore.xm14.nsg13_lv_pmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm14.nsg13_lv_pmos[vdss])
let margin_m15 = abs(@n.xvga.xopen.xota.xcore.xm15.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm15.nsg13_lv_nmos[vdss])
let margin_m16 = abs(@n.xvga.xopen.xota.xcore.xm16.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm16.nsg13_lv_nmos[vdss])
let margin_m17 = abs(@n.xvga.xopen.xota.xcore.xm17.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm17.nsg13_lv_nmos[vdss])
let margin_m18 = abs(@n.xvga.xopen.xota.xcore.xm18.nsg13_lv_pmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm18.nsg13_lv_pmos[vdss])
let margin_m19 = abs(@n.xvga.xopen.xota.xcore.xm19.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm19.nsg13_lv_nmos[vdss])
let margin_m20 = abs(@n.xvga.xopen.xota.xcore.xm20.nsg13_lv_pmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm20.nsg13_lv_pmos[vdss])
let margin_m21 = abs(@n.xvga.xopen.xota.xcore.xm21.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm21.nsg13_lv_nmos[vdss])
let margin_m22 = abs(@n.xvga.xopen.xota.xcore.xm22.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm22.nsg13_lv_nmos[vdss])
let margin_m23 = abs(@n.xvga.xopen.xota.xcore.xm23.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm23.nsg13_lv_nmos[vdss])
let margin_m24 = abs(@n.xvga.xopen.xota.xcore.xm24.nsg13_lv_nmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm24.nsg13_lv_nmos[vdss])
let margin_m25 = abs(@n.xvga.xopen.xota.xcore.xm25.nsg13_lv_pmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm25.nsg13_lv_pmos[vdss])
let margin_m26 = abs(@n.xvga.xopen.xota.xcore.xm26.nsg13_lv_pmos[vds]) - abs(@n.xvga.xopen.xota.xcore.xm26.nsg13_lv_pmos[vdss])
print margin_m1 margin_m2 margin_m3 margin_m4 margin_m5 margin_m6 margin_m7
print margin_m8 margin_m9 margin_m10 margin_m11 margin_m12 margin_m13 margin_m14
print margin_m15 margin_m16 margin_m17 margin_m18 margin_m19 margin_m20 margin_m21
print margin_m22 margin_m23 margin_m24 margin_m25 margin_m26

* smallest margin, for the headroom row; compose reads a negative value as a
* subtraction from the one before it, so take the minimum one device at a time
let margin_min = margin_m1
if margin_m2 < margin_min
  let margin_min = margin_m2
end
if margin_m3 < margin_min
  let margin_min = margin_m3
end
if margin_m4 < margin_min
  let margin_min = margin_m4
end
if margin_m5 < margin_min
  let margin_min = margin_m5
end
if margin_m6 < margin_min
  let margin_min = margin_m6
end
if margin_m7 < margin_min
  let margin_min = margin_m7
end
if margin_m8 < margin_min
  let margin_min = margin_m8
end
if margin_m9 < margin_min
  let margin_min = margin_m9
end
if margin_m10 < margin_min
  let margin_min = margin_m10
end
if margin_m11 < margin_min
  let margin_min = margin_m11
end
if margin_m12 < margin_min
  let margin_min = margin_m12
end
if margin_m13 < margin_min
  let margin_min = margin_m13
end
if margin_m14 < margin_min
  let margin_min = margin_m14
end
if margin_m15 < margin_min
  let margin_min = margin_m15
end
if margin_m16 < margin_min
  let margin_min = margin_m16
end
if margin_m17 < margin_min
  let margin_min = margin_m17
end
if margin_m18 < margin_min
  let margin_min = margin_m18
end
if margin_m19 < margin_min
  let margin_min = margin_m19
end
if margin_m20 < margin_min
  let margin_min = margin_m20
end
if margin_m21 < margin_min
  let margin_min = margin_m21
end
if margin_m22 < margin_min
  let margin_min = margin_m22
end
if margin_m23 < margin_min
  let margin_min = margin_m23
end
if margin_m24 < margin_min
  let margin_min = margin_m24
end
if margin_m25 < margin_min
  let margin_min = margin_m25
end
if margin_m26 < margin_min
  let margin_min = margin_m26
end
print margin_min
.endc
.end
