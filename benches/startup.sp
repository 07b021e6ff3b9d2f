VGA bias start-up
.param vctrl=0.9
.param ramp=100n
.csparam vctrl_now={vctrl}
.csparam ramp_s={ramp}
.csparam tstop={ramp + 2u}
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply and reference ramp together from zero
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
ibias vdd ibias dc 50u pwl(0 0 {ramp} 50u)
vctl ctl 0 {vctrl}
rctl ctl vctrl 10k

* quiet 50 ohm ports
rs rfin 0 50
cpin rfin 0 100f
rl rfout 0 50
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 vga

.control
* conducting state with the supply already up; the OTA tail is 10 times
* ITF (floor) plus about 27 times ITAIL (steered part)
op
let itail_op = 10*abs(@n.xvga.xopen.xbias.xmf11.nsg13_lv_pmos[ids]) + 26.7*abs(@n.xvga.xopen.xbias.xms2.nsg13_lv_pmos[ids])

* start from zero on every node
save v(vdd) @n.xvga.xopen.xbias.xms2.nsg13_lv_pmos[ids] @n.xvga.xopen.xbias.xmf11.nsg13_lv_pmos[ids]
tran 1n $&tstop 0 1n uic
let itail = 10*abs(@n.xvga.xopen.xbias.xmf11.nsg13_lv_pmos[ids]) + 26.7*abs(@n.xvga.xopen.xbias.xms2.nsg13_lv_pmos[ids])
let itail_final = itail[length(itail) - 1]
let vdd_90 = 0.9*v(vdd)[length(itail) - 1]
meas tran t_supply when v(vdd)=$&vdd_90 rise=1
let itail_error = abs(itail/itail_final - 1)
meas tran t_settle when itail_error=0.02 cross=last
let settle_ns = 1e9*(t_settle - t_supply)
let op_error_pct = 100*abs(itail_final/op1.itail_op - 1)
let itail_ua = 1e6*itail_final
print vctrl_now ramp_s itail_ua settle_ns op_error_pct
.endc
.end
