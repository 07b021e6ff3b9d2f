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
OTA_MARGINS
.endc
.end
