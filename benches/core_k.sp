OTA core with its network, k = Gm Zf at 2 GHz
.param vctrl=0.3
.csparam vctrl_now={vctrl}
.include $ROOT/build/ota_net.spice
.include $ROOT/build/bias.spice
.include $ROOT/cells/ota.spice

* supply, reference and control
vdd vdd 0 {vdd}
ibias vdd ibias 50u
vctl ctl 0 {vctrl}
rctl ctl vctrl 10k
xbias ibias vctrl itail itf icas icm icg ics icmb vdd 0 bias

* balun and combiner bias outputs into their diode loads
xdg icg icg 0 0 sg13_lv_nmos w=8u l=0.13u ng=1
xds ics ics 0 0 sg13_lv_nmos w=3.6u l=0.13u ng=1
xdc icmb icmb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* differential drive through 50 ohm, as from the balun
vsp src_p 0 dc 0 ac 0.5
vsn src_n 0 dc 0 ac -0.5
rsp src_p bp 50
rsn src_n bn 50

xota bp bn otap otan itail itf icas icm vdd 0 inp inn cms inp inn cms otapc otanc ota_open

* core outputs held at AC ground through sense sources, DC point unchanged
vop otapc otap 0
von otanc otan 0
cshp otap 0 1n
cshn otan 0 1n

* a separate feedback network, driven at OUTN with INP shorted, gives Zf
xzf 0 0 zin 0 0 zout 0 0 0 0 0 0 0 0 ota_net
vzo zout 0 dc 0 ac 1
vzi zin 0 0

.control
save v(inp) v(inn) i(vop) i(von) i(vzi)
ac lin 1 2e9 2e9
let gmc = (i(vop) - i(von))/(v(inp) - v(inn))
let kc = gmc/i(vzi)
let gm_ms = 1000*mag(gmc)
let gm_lag_deg = -180/pi*ph(gmc)
let k_real = real(kc)
print vctrl_now gm_ms gm_lag_deg k_real
.endc
.end
