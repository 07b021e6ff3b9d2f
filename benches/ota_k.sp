VGA OTA transconductance at 2 GHz
.param vctrl=0.9
.csparam vctrl_now={vctrl}
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 {vctrl}
rctl ctl vctrl 10k

* 50 ohm ports with pad capacitance
vs src 0 dc 0 ac 1
rs src rfin 50
cpin rfin 0 100f
rl rfout 0 50
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 inp inn cms inp inn cms otap otan otapc otanc vga_open

* core outputs held at AC ground through sense sources, DC point unchanged
vsp otapc otap 0
vsn otanc otan 0
cshp otap 0 1n
cshn otan 0 1n

* a separate feedback network, driven at OUTN with INP shorted, gives Zf
xzf 0 0 zin 0 0 zout 0 0 0 0 0 0 0 0 ota_net
vzo zout 0 dc 0 ac 1
vzi zin 0 0

.control
save v(inp) v(inn) i(vsp) i(vsn) i(vzi)

* transconductance well below the X-node poles, then at 2 GHz
ac lin 1 100e6 100e6
let gm_low = mag((i(vsp) - i(vsn))/(v(inp) - v(inn)))
ac lin 1 2e9 2e9
let gmc = (i(vsp) - i(vsn))/(v(inp) - v(inn))
let kc = gmc/i(vzi)
let gm_ms = 1000*mag(gmc)
let gm_lag_deg = -180/pi*ph(gmc)
let gm_ratio = mag(gmc)/ac1.gm_low
let zf_ohm = mag(1/i(vzi))
let k_mag = mag(kc)
let k_deg = 180/pi*ph(kc)
let k_real = real(kc)
print vctrl_now gm_ms gm_lag_deg gm_ratio zf_ohm k_mag k_deg k_real
.endc
.end
