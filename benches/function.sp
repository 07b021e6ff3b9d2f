VGA gain step up and down on a 2 GHz tone
* edge and stop times
* The first level is held 100 ns only, because the run starts from the
* operating point and only the tone's own start-up has to die out.
.param t_up=100n t_down=250n t_stop=400n
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_stop={t_stop}
.include $ROOT/cells/ota.spice
.include $ROOT/cells/vga.spice

* supply and reference
vdd vdd 0 {vdd}
ibias vdd ibias 50u

* control steps to maximum gain and back, 1 ns edges
vctl ctl 0 pwl(0 0.3 {t_up} 0.3 {t_up + 1e-9} 0.9 {t_down} 0.9 {t_down + 1e-9} 0.3)
rctl ctl vctrl 10k

* -30 dBm available from 50 ohm: 20 mV EMF amplitude
vs src 0 dc 0 sin(0 20m 2e9)
rs src rfin 50
cpin rfin 0 100f
rl rfout 0 50
cpout rfout 0 100f

xvga rfin rfout vctrl ibias vdd 0 vga

* OTA output common mode
bcm cm 0 v=(v(xvga.otap) + v(xvga.otan))/2

.include $ROOT/benches/envelope.inc

.control
* gain at each control end, 10 mV at the matched input
let gain_low_db = 20*log10(amp_low/10e-3)
let gain_high_db = 20*log10(amp_high/10e-3)
print gain_low_db gain_high_db
.endc
.end
